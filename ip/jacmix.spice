.subckt jacmix VDD VSS LOP LON RFP RFN IFP IFN WIDE
xbias VDD VSS IBGM IBLO IBQ IBCM IBFB IBIF VREF bias
xlo VDD VSS LOP LON TANKP TANKN LOQP LOQN IBLO IBQ lobuf
* the load gates join the feedback node here, outside the drawn core, so a loop probe can cut them
xcore VDD VSS RFP RFN LOQP LOQN OUTP OUTN GP GN GP GN VCM WIDE IBGM IBCM IBFB VREF IFP IFN core
xif VDD VSS OUTP OUTN IFP IFN IBIF ifbuf

* tank inductors, centred on 24 GHz with the tank's own capacitance
xltp TANKP VDD inductor l=0.405n q=12 f0=24g
xltn TANKN VDD inductor l=0.405n q=12 f0=24g

* feedback inductors
xlfp GP VCM inductor l=1.1n q=10 f0=4g
xlfn GN VCM inductor l=1.1n q=10 f0=4g

* wire estimates outside the core
cwrp RFP VSS 10f
cwrn RFN VSS 10f
cwtp TANKP VSS 10f
cwtn TANKN VSS 10f
cwlp LOQP VSS 18f
cwln LOQN VSS 18f
cwop OUTP VSS 8f
cwon OUTN VSS 8f
cwgp GP VSS 12f
cwgn GN VSS 12f
cwcm VCM VSS 12f
cwip IFP VSS 15f
cwin IFN VSS 15f
.ends jacmix
