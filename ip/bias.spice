.subckt bias VDD VSS IBGM IBLO IBQ IBCM IBFB IBIF VREF

* pmos composite diode and mirror
* wide short devices in weak inversion, and 0.13 V across xrc, let a cascoded output
* still source its full current with only 0.19 V from VDD to its drain
xp1 pmid1 pgate VDD VDD sg13_lv_pmos w=240u l=0.35u ng=16
xp2 pgate pcas pmid1 VDD sg13_lv_pmos w=240u l=0.25u ng=16
xrc pgate pcas VSS rppd w=1u l=10u
xp3 pmid2 pgate VDD VDD sg13_lv_pmos w=240u l=0.35u ng=16
xp4 ncas pcas pmid2 VDD sg13_lv_pmos w=240u l=0.25u ng=16

* nmos composite diode
xrn ncas ngate VSS rppd w=1u l=13u
xn1c ngate ncas nmid1 VSS sg13_lv_nmos w=32u l=1u ng=8
xn1 nmid1 ngate VSS VSS sg13_lv_nmos w=16u l=1u ng=4

* degenerated side
* a ratio of 8 rather than 4 lowers the loop gain, which shortens the recovery after the supply ramp
xn2c pcas ncas nmid2 VSS sg13_lv_nmos w=64u l=1u ng=16
xn2 nmid2 ngate ndegen VSS sg13_lv_nmos w=128u l=1u ng=16
xrs ndegen VSS VSS rppd w=1u l=9.05u

* start-up
* xns pulls the cascode gate down until the nmos gate rises, then xpw draws 1 to 2 uA
xpw kick VSS VDD VDD sg13_lv_pmos w=0.15u l=4u
xnd kick ngate VSS VSS sg13_lv_nmos w=4u l=1u
xns pcas kick VSS VSS sg13_lv_nmos w=2u l=0.13u

* sourced outputs
xgm1 mid_gm pgate VDD VDD sg13_lv_pmos w=240u l=0.35u ng=16
xgm2 IBGM pcas mid_gm VDD sg13_lv_pmos w=240u l=0.25u ng=16
xlo1 mid_lo pgate VDD VDD sg13_lv_pmos w=240u l=0.35u ng=16
xlo2 IBLO pcas mid_lo VDD sg13_lv_pmos w=240u l=0.25u ng=16
xq1 mid_q pgate VDD VDD sg13_lv_pmos w=240u l=0.35u ng=16
xq2 IBQ pcas mid_q VDD sg13_lv_pmos w=240u l=0.25u ng=16
xcm1 mid_cm pgate VDD VDD sg13_lv_pmos w=240u l=0.35u ng=16
xcm2 IBCM pcas mid_cm VDD sg13_lv_pmos w=240u l=0.25u ng=16

* sunk outputs
xif1 mid_if ngate VSS VSS sg13_lv_nmos w=16u l=1u ng=4
xif2 IBIF ncas mid_if VSS sg13_lv_nmos w=32u l=1u ng=8
xfb1 mid_fb ngate VSS VSS sg13_lv_nmos w=16u l=1u ng=4
xfb2 IBFB ncas mid_fb VSS sg13_lv_nmos w=32u l=1u ng=8

* output common-mode reference
* twelve equal units with the tap after five give 7/12 of VDD
xr1 VDD tap1 VSS rppd w=0.5u l=19.2u
xr2 tap1 tap2 VSS rppd w=0.5u l=19.2u
xr3 tap2 tap3 VSS rppd w=0.5u l=19.2u
xr4 tap3 tap4 VSS rppd w=0.5u l=19.2u
xr5 tap4 VREF VSS rppd w=0.5u l=19.2u
xr6 VREF tap6 VSS rppd w=0.5u l=19.2u
xr7 tap6 tap7 VSS rppd w=0.5u l=19.2u
xr8 tap7 tap8 VSS rppd w=0.5u l=19.2u
xr9 tap8 tap9 VSS rppd w=0.5u l=19.2u
xr10 tap9 tap10 VSS rppd w=0.5u l=19.2u
xr11 tap10 tap11 VSS rppd w=0.5u l=19.2u
xr12 tap11 VSS VSS rppd w=0.5u l=19.2u
xcref VREF VSS cap_cmim w=41u l=41u

.ends bias
