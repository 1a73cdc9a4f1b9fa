jacmix model: the load gates' node with the outputs held, so the feedback loop is open
* the model bench puts the corner's header, the cells and the top level in front of this deck

.param hold=0.3 rbias=10.9k

vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}

rlop lop 0 50
rlon lon 0 50
rrfp rfp 0 50
rrfn rfn 0 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

iqp xdut.xlo.qb xdut.loqp dc {hold/rbias}
iqn xdut.loqn xdut.xlo.qb dc {hold/rbias}

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

* outputs shorted above 0.1 GHz
cshort xdut.outp short 100p
vshort short xdut.outn dc 0

igate xdut.gn xdut.gp dc 0 ac 1

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
ac dec 40 10meg 30g
write gate.raw v(xdut.gp) v(xdut.gn)
.endc
.end
