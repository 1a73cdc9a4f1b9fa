.subckt ifbuf VDD VSS OUTP OUTN IFP IFN IBIF

* current source bias
xmb IBIF IBIF VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1
xcb IBIF VDD cap_cmim w=20u l=20u

* input coupling
* rb·cc is 19 ns, and the gates sit at VSS so the sources rest near 0.75 V
xccp OUTP GATEP cap_cmim w=36u l=36u
xccn OUTN GATEN cap_cmim w=36u l=36u
xrbp GATEP VSS VSS rppd w=0.5u l=19u
xrbn GATEN VSS VSS rppd w=0.5u l=19u

* followers
* bulk on source, so there is no body effect, and 21 mS against the 500 ohm load
xm1 VSS GATEP IFP IFP sg13_lv_pmos w=100u l=0.13u ng=25
xm2 VSS GATEN IFN IFN sg13_lv_pmos w=100u l=0.13u ng=25

* current sources
* 80 times IBIF, with 0.3 V left across them at 1.14 V
xm3 IFP IBIF VDD VDD sg13_lv_pmos w=240u l=0.3u ng=80
xm4 IFN IBIF VDD VDD sg13_lv_pmos w=240u l=0.3u ng=80
.ends ifbuf
