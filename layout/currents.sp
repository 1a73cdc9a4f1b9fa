jacmix core terminal currents at the operating point, for the layout's current column
.include ../ip/core.spice
.include ../ip/jacmix.spice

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

.control
set num_threads=1
op
let i = abs(i(vdd))*1e3
echo "mixer_vdd_ma = $&i"
let i = abs(@n.xdut.xcore.xgm.xmb.nsg13_lv_nmos[ids])*1e3
echo "gm_xmb_ma = $&i"
let i = abs(@n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids])*1e3
echo "gm_xm1_ma = $&i"
let i = abs(@n.xdut.xcore.xgm.xm2.nsg13_lv_nmos[ids])*1e3
echo "gm_xm2_ma = $&i"
let i = abs(@n.xdut.xcore.xquad.xm1.nsg13_lv_nmos[ids])*1e3
echo "quad_xm1_ma = $&i"
let i = abs(@n.xdut.xcore.xquad.xm2.nsg13_lv_nmos[ids])*1e3
echo "quad_xm2_ma = $&i"
let i = abs(@n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids])*1e3
echo "quad_xm3_ma = $&i"
let i = abs(@n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids])*1e3
echo "quad_xm4_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmlp.nsg13_lv_pmos[ids])*1e3
echo "afload_xmlp_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmln.nsg13_lv_pmos[ids])*1e3
echo "afload_xmln_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmcb.nsg13_lv_nmos[ids])*1e3
echo "afload_xmcb_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmet.nsg13_lv_nmos[ids])*1e3
echo "afload_xmet_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmea.nsg13_lv_nmos[ids])*1e3
echo "afload_xmea_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmeb.nsg13_lv_nmos[ids])*1e3
echo "afload_xmeb_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmed.nsg13_lv_pmos[ids])*1e3
echo "afload_xmed_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmef.nsg13_lv_pmos[ids])*1e3
echo "afload_xmef_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmem.nsg13_lv_pmos[ids])*1e3
echo "afload_xmem_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmeg.nsg13_lv_pmos[ids])*1e3
echo "afload_xmeg_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmeh.nsg13_lv_nmos[ids])*1e3
echo "afload_xmeh_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmei.nsg13_lv_nmos[ids])*1e3
echo "afload_xmei_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmdv.nsg13_lv_pmos[ids])*1e3
echo "afload_xmdv_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmsk.nsg13_lv_nmos[ids])*1e3
echo "afload_xmsk_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmtr.nsg13_lv_pmos[ids])*1e3
echo "afload_xmtr_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmrd.nsg13_lv_nmos[ids])*1e3
echo "afload_xmrd_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmws.nsg13_lv_nmos[ids])*1e3
echo "afload_xmws_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmrp.nsg13_lv_pmos[ids])*1e3
echo "afload_xmrp_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmrs.nsg13_lv_nmos[ids])*1e3
echo "afload_xmrs_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmfp.nsg13_lv_pmos[ids])*1e3
echo "afload_xmfp_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmfn.nsg13_lv_pmos[ids])*1e3
echo "afload_xmfn_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmtb.nsg13_lv_pmos[ids])*1e3
echo "afload_xmtb_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmft.nsg13_lv_pmos[ids])*1e3
echo "afload_xmft_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmip.nsg13_lv_pmos[ids])*1e3
echo "afload_xmip_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmin.nsg13_lv_nmos[ids])*1e3
echo "afload_xmin_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmtn.nsg13_lv_nmos[ids])*1e3
echo "afload_xmtn_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmtp.nsg13_lv_pmos[ids])*1e3
echo "afload_xmtp_ma = $&i"
let i = abs(@n.xdut.xcore.xload.xmto.nsg13_lv_pmos[ids])*1e3
echo "afload_xmto_ma = $&i"
.endc
.end
