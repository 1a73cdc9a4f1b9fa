.subckt lobuf VDD VSS LOP LON TANKP TANKN LOQP LOQN IBLO IBQ

* tail mirror and pair bias
* IBLO crosses the shift resistor first, so the pair gates sit 0.2 V above the mirror and the tail keeps its headroom
xm1 MIRROR MIRROR VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1
xrs IBLO MIRROR VSS rppd w=0.5u l=8u
xcm MIRROR VSS cap_cmim w=20u l=20u
xcb IBLO VSS cap_cmim w=10u l=10u

* input coupling
xccp LOP GATEP cap_cmim w=16u l=16u
xccn LON GATEN cap_cmim w=16u l=16u
xrbp GATEP IBLO VSS rppd w=0.5u l=19u
xrbn GATEN IBLO VSS rppd w=0.5u l=19u

* pair and cascode
* the LOP side drains to TANKN, so LOQP is in phase with LOP
* narrower devices let the swing spread more over the corners
xm2 MIDP GATEP TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16
xm3 MIDN GATEN TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16
xm4 TANKN VDD MIDP VSS sg13_lv_nmos w=28u l=0.13u ng=14
xm5 TANKP VDD MIDN VSS sg13_lv_nmos w=28u l=0.13u ng=14

* tail
* 30 times IBLO, which sets the tank swing and so the quad drive of about 0.38 V
xm6 TAIL MIRROR VSS VSS sg13_lv_nmos w=60u l=0.26u ng=30

* output coupling
* cc is about nine times the quad gate load
xcop TANKP LOQP cap_cmim w=22u l=22u
xcon TANKN LOQN cap_cmim w=22u l=22u
xrop LOQP IBQ VSS rppd w=0.5u l=21u
xron LOQN IBQ VSS rppd w=0.5u l=21u

* quad gate replica
* one thirtieth of a quad switch at its current density over 5.3 kohm of rhigh, whose -2300 ppm/K offsets
* the bias current's rise with temperature, holds the quad sources at 0.21 to 0.26 V over the corners, so
* the switches keep their room at the LO peaks when hot at 1.14 V
* IBQ then sits 86 to 97 mV from VDD at the slow corners (LO off), within the 0.19 V that the bias block's
* cascoded output needs, so the replica current falls there and the quad sources drop some tens of mV
xm7 IBQ IBQ REPLICA VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
xrr REPLICA VSS VSS rhigh w=1u l=3.43u
xcr IBQ VSS cap_cmim w=10u l=10u
.ends lobuf
