jacmix gain budget: transconductance, output resistance, switched share, follower gain
.include ../../ip/core.spice
.include ../../ip/jacmix.spice

.param fif=0.5g flo=24g frf={flo+fif}
.param alo={sqrt(0.8)/2} arf={sqrt(0.8*pow(10, -30/10))/2}


vdd vdd 0 {vdd}
vwide wide 0 {vdd}

vlop lop0 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon lon0 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop lop0 lop 50
rlon lon0 lon 50
vrfp rfp0 0 dc 0 ac 0.5 sin(0 {arf} {frf} 0 0 0)
vrfn rfn0 0 dc 0 ac -0.5 sin(0 {arf} {frf} 0 0 180)
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

* quad held for the ac run by 0.3 V across each gate's bias resistor (10.9 kohm typical)
iqp xdut.ibq xdut.loqp dc 0
iqn xdut.loqn xdut.ibq dc 0
* differential test current into the outputs
iout xdut.outn xdut.outp dc 0 ac 0

vfif par_fif 0 {fif}
vflo par_flo 0 {flo}

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.outp) v(xdut.outn) v(par_fif) v(par_flo)
+ @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xgm.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xquad.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii

* transconductor at the operating point, lo off
op
let gm_ms = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[gm]*1e3
echo "gm_ms = $&gm_ms"

* held switched: output resistance with the rf source at rest, then the follower's gain
let hold_current = 0.3/10.9e3
alter iqp dc=$&hold_current
alter iqn dc=$&hold_current
alter vrfp acmag=0
alter vrfn acmag=0
alter iout acmag=1m
ac lin 1 0.5g 0.5g
let ro_ohm = real((v(xdut.outp)-v(xdut.outn))/2e-3)
let follower_db = db(abs((v(ifp)-v(ifn))/(v(xdut.outp)-v(xdut.outn))))
echo "ro_ohm = $&ro_ohm"
echo "follower_db = $&follower_db"

* conversion with the lo running, after 100 ns of settling (five coupling time constants)
alter iqp dc=0
alter iqn dc=0
alter iout acmag=0
tran 1p 102n 100n 1p
linearize
write budget.raw
.endc
.end
