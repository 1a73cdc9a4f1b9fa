jacmix dsb noise figure estimate from .noise at frozen lo states
.include ../ip/core.spice
.include ../ip/jacmix.spice

vdd vdd 0 {vdd}
vwide wide 0 {vdd}

rlop lop 0 50
rlon lon 0 50

* the source resistors are noiseless here, their converted noise is added by the post script
vrfp rfp0 0 dc 0 ac 0.5
vrfn rfn0 0 dc 0 ac -0.5
rrfp rfp0 rfp 50 noisy=0
rrfn rfn0 rfn 50 noisy=0

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

* quad gates held at the lo buffer's bias plus and minus hold, by a current through each gate's
* bias resistor (10.9 kohm typical), which keeps the lo buffer's loading
ihold xdut.loqn xdut.loqp dc 0

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
* file names carry the quad hold in volts, 0.3 switched and 0 balanced
* the quad's steering range: its common source against the gate difference as the hold grows
dc ihold 0 40u 0.5u
write nf_steering.raw v(xdut.loqp) v(xdut.loqn) v(xdut.xcore.gmp)
foreach hold 0.3 0
  let hold_current = $hold/10.9e3
  alter ihold dc=$&hold_current
  ac lin 3 0.5g 24.5g
  let gain=(v(ifp)-v(ifn))/(v(rfp)-v(rfn))
  let rfnode=(v(xdut.xcore.gmp)-v(xdut.xcore.gmn))/(v(rfp)-v(rfn))
  write nf_{$hold}_ac.raw gain rfnode
  noise v(ifp,ifn) vrfp lin 1 0.5g 0.5g
  write nf_{$hold}_noise.raw onoise_spectrum
end
.endc
.end
