jacmix wide-mode ringing after a differential current kick into the mixer outputs, lo off
* signoff sim benches/crossings.toml supplies the corner's models, temperature and vdd, and the cells
.include ../../ip/core.spice
.include ../../ip/jacmix.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vwide wide 0 {vdd}
rlop lop 0 50
rlon lon 0 50
rrfp rfp 0 50
rrfn rfn 0 50
xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix
cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

* 1 mA for 20 ps into outp and out of outn at tkick
.param tkick=5n
ikick xdut.outn xdut.outp dc 0 pulse(0 1m {tkick} 5p 5p 20p)
vtk par_tkick 0 {tkick}

.control
set num_threads=1
set filetype=ascii
tran 1p 8n 0 2p
let out_dm=v(xdut.outp)-v(xdut.outn)
linearize out_dm v(par_tkick)
write kick.raw out_dm v(par_tkick)
.endc
.end
