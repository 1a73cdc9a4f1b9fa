jacmix supply rejection, ripple on and off in one sample
.include ../ip/core.spice
.include ../ip/jacmix.spice

.param ripple=20m fripple=200meg flo=24g
.param alo={sqrt(0.8)/2}
.param tau=20n tsettle={5*tau} twin=5n

* supply through 1 ohm
vsupply supply 0 dc {vdd} sin({vdd} {ripple} {fripple} 0 0 0)
rsupply supply vdd 1
vwide wide 0 {vdd}

vlop lop0 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon lon0 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop lop0 lop 50
rlon lon0 lon 50

* rf source at zero
rrfp rfp 0 50
rrfn rfn 0 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

vfrp par_fripple 0 {fripple}
vrip par_ripple 0 {ripple}

.save v(ifp) v(ifn) v(vdd) v(par_fripple) v(par_ripple)
* the couplings of the followers and the feedback pair (rb·cc near tau) settle for five time
* constants with the lo and the ripple on before the window; a looser step while settling moves
* the lo path's operating point (doc/design_review.rst, C3), so the whole run keeps the 1 ps step
* and saves only the window
.options method=gear reltol=1e-4
.tran 1p {tsettle+twin} {tsettle} 1p

.control
set num_threads=1
set filetype=ascii
run
linearize
write psrr_on.raw
alterparam ripple=0
reset
run
linearize
write psrr_off.raw
.endc
.end
