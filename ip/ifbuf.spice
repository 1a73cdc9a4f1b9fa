.subckt ifbuf VDD VSS OUTP OUTN IFP IFN IBIF
xbias VDD VSS IBIF NBIAS ifbuf_bias
xp VDD VSS OUTP IFP OUTN SENSEP SENSEP IBIF NBIAS ifbuf_side
xn VDD VSS OUTN IFN OUTP SENSEN SENSEN IBIF NBIAS ifbuf_side
.ends ifbuf

* one side: a flipped voltage follower with a pull-down fed forward from the other input
* SENSE and LOOP are one net in ifbuf and separate ports only so that a testbench can open the local loop there
.subckt ifbuf_side VDD VSS IN OUT CROSS SENSE LOOP PBIAS NBIAS

* input coupling
* rb·cc is 26 ns, and the gate rests at VSS to leave the source 0.39 V at ss_bcs
xcc IN GATE cap_cmim w=45u l=45u
xrb GATE VSS VSS rppd w=0.5u l=16u

* follower
* bulk on source, so there is no body effect; 80 um keeps the input near 57 fF per side
xmf SENSE GATE OUT OUT sg13_lv_pmos w=80u l=0.13u ng=20

* sense resistor
* about 100 ohm, which sets a loop gain near 1 and keeps the sense pole well above the output pole
xrs SENSE VSS VSS rppd w=10u l=3.5u

* source
* 40 times IBIF from the mirror, with the sense signal coupled onto its gate; rb·cc is 24 ns
xcl LOOP SOURCEGATE cap_cmim w=40u l=40u
xrl SOURCEGATE PBIAS VSS rppd w=0.5u l=19u
xms OUT SOURCEGATE VDD VDD sg13_lv_pmos w=120u l=0.13u ng=40

* feed-forward pull-down
* 4 times IBIF and about 2 mS, driven from the other input, so it carries most of the current that the
* 1 kohm load draws and the follower's current stays nearly constant; rb·cc is 16 ns
xcf CROSS FEEDGATE cap_cmim w=20u l=20u
xrf FEEDGATE NBIAS VSS rppd w=0.5u l=50u
xmp OUT FEEDGATE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
.ends ifbuf_side

.subckt ifbuf_bias VDD VSS IBIF NBIAS

* source diode
xmb IBIF IBIF VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xcb IBIF VDD cap_cmim w=20u l=20u

* pull-down diode
xmn NBIAS IBIF VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmnd NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcn NBIAS VSS cap_cmim w=20u l=20u
.ends ifbuf_bias
