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
xrop LOQP QB VSS rppd w=0.5u l=21u
xron LOQN QB VSS rppd w=0.5u l=21u

* quad gate bias
* the quad gates sit 43 to 413 mV below VDD (LO off), too close for a current source, so IBQ feeds
* the replica's drain and a PMOS follower under the replica's loop drives the gate line QB; the bias
* block's cascoded output then keeps 0.38 V or more
* one thirtieth of a quad switch at about half its current density; the loop sets QB where it sinks
* IBQ less xrd's share, with 0.26 to 0.41 V from drain to source, 49 mV or more above its saturation
* voltage at every corner
xm7 IBQ QB REPLICA VSS sg13_lv_nmos w=0.93u l=0.13u ng=1
* rhigh, whose -2300 ppm/K offsets the bias current's rise with temperature: 11.7 kohm carrying
* 26.5 uA at tt; the quad sources sit at 0.20 to 0.29 V over the corners
xrr REPLICA VSS VSS rhigh w=1u l=7.8u
* about 27 kohm, 23.5 uA at tt: it takes a current that rises with the replica's drain, which sits
* highest at the slow and hot corners, so the quad sources sit lower there and the switches keep
* their room at 1.14 V
xrd IBQ VSS VSS rhigh w=1u l=18u
* follower from the replica's drain to QB, in a well of its own; 80 um keeps 0.27 to 0.48 V from
* gate to source, so the replica keeps its drain voltage
xsh VSS IBQ QB QB sg13_lv_pmos w=80u l=0.13u ng=16
* pull-up of QB, 12 to 150 uA from 43 to 413 mV across it; the follower takes what the gates do not
xrup VDD QB VSS rppd w=1u l=12u
* the loop's dominant pole: QB settles without overshoot, within 2% in 38 ns of a 2.5 uA step of
* IBQ (lobuf block bench)
xcr IBQ VSS cap_cmim w=20u l=20u
.ends lobuf
