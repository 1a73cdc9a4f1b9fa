jacmix bias start-up from every node at 0 V over a 1 us supply ramp
.include ../ip/core.spice
.include ../ip/jacmix.spice

.param tramp=1u

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vwide wide 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* lo off, rf terminated
rlop lop 0 50
rlon lon 0 50
rrfp rfp 0 50
rrfn rfn 0 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

vtr par_tramp 0 {tramp}

* every bias line at its source in the bias block
.save v(par_tramp) v(xdut.outp) v(xdut.outn)
+ @n.xdut.xbias.xgm2.nsg13_lv_pmos[ids] @n.xdut.xbias.xlo2.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xq2.nsg13_lv_pmos[ids] @n.xdut.xbias.xcm2.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xfb2.nsg13_lv_nmos[ids] @n.xdut.xbias.xif2.nsg13_lv_nmos[ids]

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
op
write startup_op.raw
tran 0.5n 1.4u 0 1n uic
write startup_tran.raw
.endc
.end
