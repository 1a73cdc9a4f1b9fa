jacmix model: output noise at frozen lo states and the quad's steering range
* the model bench puts the corner's header, the cells and the top level in front of this deck

vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}

rlop lop 0 50
rlon lon 0 50

* the source resistors are noiseless here; the model adds their converted noise
vrfp rfp0 0 dc 0 ac 0.5
vrfn rfn0 0 dc 0 ac -0.5
rrfp rfp0 rfp 50 noisy=0
rrfn rfn0 rfn 50 noisy=0

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

ihold xdut.loqn xdut.loqp dc 0

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
dc ihold 0 40u 0.5u
write noise_steering.raw v(xdut.loqp) v(xdut.loqn) v(xdut.xcore.gmp)
foreach hold 0.3 0
  let hold_current = $hold/10.9e3
  alter ihold dc=$&hold_current
  noise v(ifp,ifn) vrfp lin 1 0.5g 0.5g
  write noise_{$hold}.raw onoise_spectrum
end
.endc
.end
