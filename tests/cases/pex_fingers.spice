* a small extraction in the form that Magic writes: three fingers of one nmos (one of them with its
* diffusions the other way round), one finger of another nmos on a different gate, a pmos, a wiring
* capacitor and a resistor
.subckt cut A B G H VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 A H B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 A G VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.13u pre_layout=0
X5 A B VSS rppd l=9.5u w=0.5u b=0
C0 A VSS 1.5f
.ends cut
