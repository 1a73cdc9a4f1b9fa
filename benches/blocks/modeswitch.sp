jacmix mode change with the lo off, wide to narrow and back
.include corner.spice
.include ../../ip/inductor.spice
.include ../../ip/bias.spice
.include ../../ip/lobuf.spice
.include ../../ip/gm.spice
.include ../../ip/quad.spice
.include ../../ip/afload.spice
.include ../../ip/ifbuf.spice
.include ../../ip/core.spice
.include ../../ip/jacmix.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
* narrow at 50 ns and wide again at 250 ns, 100 ps edges
vwide wide 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd})

rlop lop 0 50
rlon lon 0 50
rrfp rfp 0 50
rrfn rfn 0 50
xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix
cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

.control
set num_threads=1
set filetype=ascii
tran 50p 450n 0 50p
let out_cm=(v(xdut.outp)+v(xdut.outn))/2
let vcm=v(xdut.vcm)
let out_dm=v(xdut.outp)-v(xdut.outn)
linearize out_cm vcm out_dm
write modeswitch.raw out_cm vcm out_dm
.endc
.end
