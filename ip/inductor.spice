* lumped inductor with a series loss resistor that gives quality factor q at f0
.subckt inductor a b l=1n q=10 f0=4g
l1 a mid {l}
r1 mid b {6.283185307*f0*l/q}
.ends inductor
