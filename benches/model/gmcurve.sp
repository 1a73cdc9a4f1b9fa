jacmix model: transconductor's large-signal curve, rf current into shorted outputs with the quad held
* the model bench puts the corner's header, the cells and the top level in front of this deck

.param hold=0.3 rbias=10.9k
.param ftest=0.5g
.param arf=0.01 tsettle=100n twin=2n

vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}

rlop lop 0 50
rlon lon 0 50
vrfp rfp0 0 dc 0 sin(0 {arf} {ftest} 0 0 0)
vrfn rfn0 0 dc 0 sin(0 {arf} {ftest} 0 0 180)
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

iqp xdut.xlo.qb xdut.loqp dc {hold/rbias}
iqn xdut.loqn xdut.xlo.qb dc {hold/rbias}

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

cshort xdut.outp short 100p
vshort short xdut.outn dc 0

vftest par_ftest 0 {ftest}

* the rf coupling (rb·cc 19 ns) settles with the tone on; the lo is off, so a 10 ps step holds
* 200 points a period of the test tone
.options method=gear reltol=1e-4
.tran 10p {tsettle+twin} {tsettle} 10p

.control
set num_threads=1
set filetype=ascii
save i(vshort) v(rfp) v(rfn) v(par_ftest)
run
linearize
write gmcurve.raw
.endc
.end
