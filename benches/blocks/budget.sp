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
iqp xdut.xlo.qb xdut.loqp dc 0
iqn xdut.loqn xdut.xlo.qb dc 0
* differential test current into the outputs: ac for the held state, and a tone at ftest with the lo
* running, three periods of the window, so that the running quad's admittance shows beside the if
.param ftest=1.5g itest=20u
iout xdut.outn xdut.outp dc 0 ac 0 sin(0 {itest} {ftest} 0 0 90)

vfif par_fif 0 {fif}
vflo par_flo 0 {flo}
vftest par_ftest 0 {ftest}
vitest par_itest 0 {itest}

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.outp) v(xdut.outn) v(par_fif) v(par_flo) v(par_ftest) v(par_itest) v(vdd) v(xdut.xcore.gmp)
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

* terms of 1/ro on the outp side, from the held operating point; xm1 of the quad is the on switch
op
let g_sense = 1/@n.xdut.xcore.xload.xrsp.nr1[r_ac]
let g_load = @n.xdut.xcore.xload.xmlp.nsg13_lv_pmos[gds]
let g_follower = 1/@n.xdut.xif.xp.xrb.nr1[r_ac]
let gds_gm = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[gds]
let gds_on = @n.xdut.xcore.xquad.xm1.nsg13_lv_nmos[gds]
let gm_on = @n.xdut.xcore.xquad.xm1.nsg13_lv_nmos[gm] + @n.xdut.xcore.xquad.xm1.nsg13_lv_nmos[gmb]
let g_through = gds_gm*gds_on/(gds_gm + gds_on + gm_on)
let vds_on = v(xdut.outp) - v(xdut.xcore.gmp)
let vdd_now = v(vdd)
set supply = $&vdd_now
let g_sense_ms = g_sense*1e3
let g_load_ms = g_load*1e3
let g_follower_ms = g_follower*1e3
let g_through_ms = g_through*1e3
let gds_gm_ms = gds_gm*1e3
echo "g_sense_ms = $&g_sense_ms"
echo "g_load_ms = $&g_load_ms"
echo "g_through_ms = $&g_through_ms"
echo "gds_gm_ms = $&gds_gm_ms"
echo "g_follower_ms = $&g_follower_ms"
echo "vds_on_v = $&vds_on"
let load_ma = abs(@n.xdut.xcore.xload.xmlp.nsg13_lv_pmos[ids])*1e3
set through = $&g_through_ms
echo "load_ma = $&load_ma"

alter iout acmag=1m
ac lin 1 0.5g 0.5g
let ro_ohm = real((v(xdut.outp)-v(xdut.outn))/2e-3)
let follower_db = db(abs((v(ifp)-v(ifn))/(v(xdut.outp)-v(xdut.outn))))
echo "ro_ohm = $&ro_ohm"
echo "follower_db = $&follower_db"

* the held admittance at the running test tone (ftest), for the quad's share of it
ac lin 1 1.5g 1.5g
let y_held = 2e-3/(v(xdut.outp)-v(xdut.outn))
let g_held_ftest_ms = real(y_held)*1e3
let g_through_ms = $through
write budget_held.raw g_held_ftest_ms g_through_ms

* narrow mode, the feedback off
alter vwide dc=0
ac lin 1 0.5g 0.5g
let ro_narrow_ohm = real((v(xdut.outp)-v(xdut.outn))/2e-3)
echo "ro_narrow_ohm = $&ro_narrow_ohm"
alter vwide dc=$supply

* conversion with the lo running, after 100 ns of settling (five coupling time constants)
alter iqp dc=0
alter iqn dc=0
alter iout acmag=0
tran 1p 102n 100n 1p
linearize
write budget.raw
.endc
.end
