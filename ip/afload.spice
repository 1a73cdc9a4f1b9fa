.subckt afload VDD VSS OUTP OUTN GP GN LGP LGN VCM WIDE IBCM IBFB VREF IFP IFN

* pmos loads
* the gates are ports of their own so that a loop probe can cut both loops there
* 120 um at 29 uA/um, short for the least drain and gate capacitance
xmlp OUTP LGP VDD VDD sg13_lv_pmos w=120u l=0.13u ng=30
xmln OUTN LGN VDD VDD sg13_lv_pmos w=120u l=0.13u ng=30

* sense resistors
* about 1.07 kohm each, which with the loads' output resistance sets ro
xrsp OUTP SENSE VSS rppd w=2u l=8u
xrsn SENSE OUTN VSS rppd w=2u l=8u

* vcm driver
* the diode carries 30 times IBCM and the loads mirror it, 2.3 times wider
xmcb IBCM IBCM VSS VSS sg13_lv_nmos w=3u l=0.26u ng=1
xmcs VCM IBCM VSS VSS sg13_lv_nmos w=90u l=0.26u ng=30
xmdv VCM VCM VDD VDD sg13_lv_pmos w=52u l=0.13u ng=13

* common-mode error amplifier
* the sense device's current is mirrored 3.5 times into VCM against a reference device 3.5 times
* as wide, so the correction is zero when the common mode equals VREF at any corner, and grounded
* sources leave no tail to run out of headroom at 1.14 V
* the ratio holds the loop gain above unity at ss_cold with the quad switched and 57 degrees at ff
xmes DSENSE SENSE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmer VCM VREF VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7
xmsd DSENSE DSENSE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xmsm VCM DSENSE VDD VDD sg13_lv_pmos w=28u l=0.13u ng=7

* feedback current sink
* the feedback pair's current returns through the inductors into VCM in wide mode, and this sink,
* 50 times IBCM like the tail is 50 times IBFB, takes it so the error amplifier sees no step between modes
xmws VCM SGATE VSS VSS sg13_lv_nmos w=150u l=0.26u ng=50

* feedback pair gate bias
* 0.35 V across the replica resistor keeps the tail in saturation while the common mode rises
xrfr VDD FSRC VSS rppd w=0.5u l=13.3u
xmrp FSRC FBIAS FBIAS VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmrs FBIAS IBCM VSS VSS sg13_lv_nmos w=3u l=0.26u ng=1
xcfb FBIAS VSS cap_cmim w=26u l=26u

* feedback pair inputs
* taken from the buffered outputs, so the pair adds no capacitance to OUTP and OUTN and its
* common mode is that of the followers, rb·cc 20 ns
xcfp IFP FGP cap_cmim w=26u l=26u
xcfn IFN FGN cap_cmim w=26u l=26u
xrfp FGP FBIAS VSS rppd w=0.5u l=38u
xrfn FGN FBIAS VSS rppd w=0.5u l=38u

* feedback pair and tail
* drains on the same side's gate node, which turns the loop positive and cancels part of the output capacitance
* pmos, so a falling common mode only widens the tail's headroom, 25 times the replica at 1.25 mA each
xmfp GP FGP FTAIL VDD sg13_lv_pmos w=75u l=0.13u ng=25
xmfn GN FGN FTAIL VDD sg13_lv_pmos w=75u l=0.13u ng=25
xmtb IBFB IBFB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmft FTAIL TGATE VDD VDD sg13_lv_pmos w=200u l=0.5u ng=50

* miller neutralization
* the opposite buffered output cancels the load's gate-drain charge at the gate node, which keeps
* the feedback inductor's resonance with that node above the band
xcnp IFN GP cap_cmim w=8u l=8u
xcnn IFP GN cap_cmim w=8u l=8u

* damping across the feedback inductors
xrdp GP VCM VSS rppd w=6u l=8u
xrdn GN VCM VSS rppd w=6u l=8u

* mode decode
* WIDE passes IBFB to the tail and IBCM to the sink, and its inverse pulls both gates off
xmip WIDEB WIDE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmin WIDEB WIDE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmtn IBFB WIDE TGATE VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmtp IBFB WIDEB TGATE VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmto TGATE WIDE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmsn IBCM WIDE SGATE VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmsp IBCM WIDEB SGATE VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmso SGATE WIDEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends afload
