jacmix gain compression at -12 dBm and signal-path headroom
.include ../ip/core.spice
.include ../ip/jacmix.spice

.param prf=-30 fif=0.5g
.param flo=24g frf={flo+fif}
.param alo={sqrt(0.8)/2} arf={sqrt(0.8*pow(10, prf/10))/2}
.param tau=20n tsettle={5*tau} twin=2n

vdd vdd 0 {vdd}
vwide wide 0 {vdd}

vlop lop0 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon lon0 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop lop0 lop 50
rlon lon0 lon 50
vrfp rfp0 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrfn rfn0 0 dc 0 sin(0 {arf} {frf} 0 0 180)
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

vfif par_fif 0 {fif}
vflo par_flo 0 {flo}

* the couplings of the followers and the feedback pair (rb·cc near tau) settle for five time
* constants with the signals on before the window; a looser step while settling moves the lo
* path's operating point (doc/design_review.rst, C3), so the whole run keeps the 1 ps step and
* saves only the window
.options method=gear reltol=1e-4
.tran 1p {tsettle+twin} {tsettle} 1p

.control
set num_threads=1
set filetype=ascii
run
linearize
write p1db_small.raw
alterparam prf=-12
reset
run
linearize
write p1db_large.raw
.endc
.end
