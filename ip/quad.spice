.subckt quad VSS GMP GMN LOQP LOQN OUTP OUTN
* 2 um fingers at 125 uA/um when fully on, so the switches keep most of the rf current from the GMP/GMN capacitance
xm1 OUTP LOQP GMP VSS sg13_lv_nmos w=28u l=0.13u ng=14
xm2 OUTN LOQN GMP VSS sg13_lv_nmos w=28u l=0.13u ng=14
xm3 OUTP LOQN GMN VSS sg13_lv_nmos w=28u l=0.13u ng=14
xm4 OUTN LOQP GMN VSS sg13_lv_nmos w=28u l=0.13u ng=14
.ends quad
