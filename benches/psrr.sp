jacmix supply rejection, ripple on and off in one sample
.include ../ip/core.spice
.include ../ip/jacmix.spice

.param ripple=20m fripple=200meg flo=24g
.param alo={sqrt(0.8)/2}
.param tsettle=5n twin=5n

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
