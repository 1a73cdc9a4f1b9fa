jacmix conversion gain, supply power, lo feedthrough and device stress
.include ../ip/core.spice
.include ../ip/jacmix.spice

.param wide=1 fif=0.5g prf=-30 plo=0
.param flo=24g frf={flo+fif}
.param alo={sqrt(0.8*pow(10,plo/10))/2} arf={sqrt(0.8*pow(10,prf/10))/2}
.param tau=20n tsettle={5*tau} twin={max(2n, 1/fif)}

* supply and mode
vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}

* lo and rf from 50 ohm per side
vlop lop0 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon lon0 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop lop0 lop 50
rlon lon0 lon 50
vrfp rfp0 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrfn rfn0 0 dc 0 sin(0 {arf} {frf} 0 0 180)
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

* if load
cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

* frequencies for the post script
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
write conv.raw
.endc
.end
