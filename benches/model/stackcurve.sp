jacmix model: the stack's large-signal curve, output voltage against an if current, quad held
* the model bench puts the corner's header, the cells and the top level in front of this deck

.param hold=0.3 rbias=10.9k
.param ftest=0.5g
.param itest=10u tsettle=100n twin=2n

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

* the if current that the quad would deliver, into outp and out of outn
iout xdut.outn xdut.outp dc 0 sin(0 {itest} {ftest} 0 0 0)

vftest par_ftest 0 {ftest}

* the follower and feedback couplings (rb·cc near 20 ns) settle for five time constants
.options method=gear reltol=1e-4
.tran 10p {tsettle+twin} {tsettle} 10p

.control
set num_threads=1
set filetype=ascii
save v(xdut.outp) v(xdut.outn) v(ifp) v(ifn) v(par_ftest)
run
linearize
write stackcurve.raw
.endc
.end
