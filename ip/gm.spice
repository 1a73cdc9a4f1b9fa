.subckt gm VSS RFP RFN GMP GMN IBGM

* bias replica
* one finger of the pair at its current density, so each side carries 70 times IBGM
xmb IBGM IBGM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcb IBGM VSS cap_cmim w=30u l=30u

* input coupling
* rb·cc is 19 ns, 0.1 dB down at 0.1 GHz
xccp RFP GATEP cap_cmim w=36u l=36u
xccn RFN GATEN cap_cmim w=36u l=36u
xrbp GATEP IBGM VSS rppd w=0.5u l=19u
xrbn GATEN IBGM VSS rppd w=0.5u l=19u

* pseudo-differential pair
* 50 uA/um gives 25 mS per side with fT near 45 GHz, and keeps the pair linear at -12 dBm
xm1 GMP GATEP VSS VSS sg13_lv_nmos w=70u l=0.13u ng=35
xm2 GMN GATEN VSS VSS sg13_lv_nmos w=70u l=0.13u ng=35
.ends gm
