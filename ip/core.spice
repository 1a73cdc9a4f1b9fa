.subckt core VDD VSS RFP RFN LOQP LOQN OUTP OUTN GP GN LGP LGN VCM WIDE IBGM IBCM IBFB VREF IFP IFN
xgm VSS RFP RFN GMP GMN IBGM gm
xquad VSS GMP GMN LOQP LOQN OUTP OUTN quad
xload VDD VSS OUTP OUTN GP GN LGP LGN VCM WIDE IBCM IBFB VREF IFP IFN afload
.ends core
