ifbuf block testbench with the core's output common mode, the if load and the feedback pair's gates

* supply and the block's own supply current
vdd vdd 0 {vdd}
vsupply vdd vddbuf 0

* main copy: response, input capacitance, small-signal transient
* the core outputs sit at 7/12 of vdd, and the 0.01 V tone is the reference for the large-signal drop
xbias vdd 0 ibgm iblo ibq ibcm ibfb ibif vref bias
xdut vddbuf 0 outp outn ifp ifn ibif ifbuf
vinp outp 0 dc {7*vdd/12} ac 0.5 sin({7*vdd/12} 0.01 0.5g)
vinn outn 0 dc {7*vdd/12} ac -0.5 sin({7*vdd/12} -0.01 0.5g)
cifp ifp 0 300f
cifn ifn 0 300f
cgatep ifp 0 50f
cgaten ifn 0 50f
cwirep ifp 0 15f
cwiren ifn 0 15f
rif ifp ifn 1k

* next-stage diodes on the other bias lines
xloadgm ibgm ibgm 0 0 sg13_lv_nmos w=1u l=0.5u
xloadlo iblo iblo 0 0 sg13_lv_nmos w=1u l=0.5u
xloadq ibq ibq 0 0 sg13_lv_nmos w=1u l=0.5u
xloadcm ibcm ibcm 0 0 sg13_lv_nmos w=1u l=0.5u
xloadfb ibfb ibfb vdd vdd sg13_lv_pmos w=8u l=0.5u

* large-signal copy, 0.45 V peak to peak per side at 0.5 GHz
xbiasbig vdd 0 big_ibgm big_iblo big_ibq big_ibcm big_ibfb big_ibif big_vref bias
xbig vdd 0 big_outp big_outn big_ifp big_ifn big_ibif ifbuf
vbigp big_outp 0 dc {7*vdd/12} sin({7*vdd/12} 0.225 0.5g)
vbign big_outn 0 dc {7*vdd/12} sin({7*vdd/12} -0.225 0.5g)
cbigp big_ifp 0 365f
cbign big_ifn 0 365f
rbig big_ifp big_ifn 1k
xbigloadgm big_ibgm big_ibgm 0 0 sg13_lv_nmos w=1u l=0.5u
xbigloadlo big_iblo big_iblo 0 0 sg13_lv_nmos w=1u l=0.5u
xbigloadq big_ibq big_ibq 0 0 sg13_lv_nmos w=1u l=0.5u
xbigloadcm big_ibcm big_ibcm 0 0 sg13_lv_nmos w=1u l=0.5u
xbigloadfb big_ibfb big_ibfb vdd vdd sg13_lv_pmos w=8u l=0.5u

* loop copy, wired as inside ifbuf but with tian probes between each side's sense and loop ports
xbiasloop vdd 0 loop_ibgm loop_iblo loop_ibq loop_ibcm loop_ibfb loop_ibif loop_vref bias
xshared vdd 0 loop_ibif loop_nbias ifbuf_bias
xsidep vdd 0 loop_outp loop_ifp loop_outn sensep loopp loop_ibif loop_nbias ifbuf_side
xsiden vdd 0 loop_outn loop_ifn loop_outp sensen loopn loop_ibif loop_nbias ifbuf_side
vloopp loop_outp 0 {7*vdd/12}
vloopn loop_outn 0 {7*vdd/12}
cloopp loop_ifp 0 365f
cloopn loop_ifn 0 365f
rloop loop_ifp loop_ifn 1k
vprobep sensep loopp dc 0 ac 0
vproben sensen loopn dc 0 ac 0
iprobep 0 loopp dc 0 ac 0
iproben 0 loopn dc 0 ac 0
xlooploadgm loop_ibgm loop_ibgm 0 0 sg13_lv_nmos w=1u l=0.5u
xlooploadlo loop_iblo loop_iblo 0 0 sg13_lv_nmos w=1u l=0.5u
xlooploadq loop_ibq loop_ibq 0 0 sg13_lv_nmos w=1u l=0.5u
xlooploadcm loop_ibcm loop_ibcm 0 0 sg13_lv_nmos w=1u l=0.5u
xlooploadfb loop_ibfb loop_ibfb vdd vdd sg13_lv_pmos w=8u l=0.5u

* start-up copy, supply and core outputs ramped together from 0 V over 1 us
vramp vramp 0 pwl(0 0 1u {vdd})
vrampsupply vramp ramp_vdd 0
xbiasramp vramp 0 ramp_ibgm ramp_iblo ramp_ibq ramp_ibcm ramp_ibfb ramp_ibif ramp_vref bias
xramp ramp_vdd 0 ramp_outp ramp_outn ramp_ifp ramp_ifn ramp_ibif ifbuf
vrampp ramp_outp 0 pwl(0 0 1u {7*vdd/12})
vrampn ramp_outn 0 pwl(0 0 1u {7*vdd/12})
crampp ramp_ifp 0 365f
crampn ramp_ifn 0 365f
rramp ramp_ifp ramp_ifn 1k
xramploadgm ramp_ibgm ramp_ibgm 0 0 sg13_lv_nmos w=1u l=0.5u
xramploadlo ramp_iblo ramp_iblo 0 0 sg13_lv_nmos w=1u l=0.5u
xramploadq ramp_ibq ramp_ibq 0 0 sg13_lv_nmos w=1u l=0.5u
xramploadcm ramp_ibcm ramp_ibcm 0 0 sg13_lv_nmos w=1u l=0.5u
xramploadfb ramp_ibfb ramp_ibfb vramp vramp sg13_lv_pmos w=8u l=0.5u

.options method=gear reltol=1e-4

.control
set num_threads=1

* operating point
op
let ifp_dc = v(ifp)
let ifn_dc = v(ifn)
let sense_dc = v(sensep)
let supply_dc = i(vsupply)
let ibif_dc = v(ibif)
set ifp_dc = "$&ifp_dc"
set ifn_dc = "$&ifn_dc"
set sense_dc = "$&sense_dc"
set supply_dc = "$&supply_dc"
set ibif_dc = "$&ibif_dc"

* response, input capacitance and the differential voltage injection
alter vprobep acmag=1
alter vproben acmag=-1
ac dec 100 1meg 100g
set response_plot = $curplot
let response = (v(ifp) - v(ifn))/(v(outp) - v(outn))
let gain = db(response)
let phase = 180/pi*cph(response)
let cin = imag(-i(vinp))/(2*pi*frequency*0.5)*1e15
meas ac gain_low find gain at=0.1g
meas ac gain_ref find gain at=0.5g
meas ac gain_top find gain at=4g
meas ac phase_ref find phase at=0.5g
meas ac phase_top find phase at=4g
meas ac cin_ref find cin at=0.5g
meas ac cin_top find cin at=4g
let band = (frequency ge 0.1g)*(frequency le 4g)
let departure = band*abs(gain - gain_ref)
let flat = vecmax(departure)
let dv_dm = -v(sensep)/v(loopp)

* differential current injection
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=-1
ac dec 100 1meg 100g
set dm_current_plot = $curplot
let injected = i(vprobep)
let di_dm = -injected/(1 + injected)

* common-mode voltage and current injection
alter iprobep acmag=0
alter iproben acmag=0
alter vprobep acmag=1
alter vproben acmag=1
ac dec 100 1meg 100g
set cm_voltage_plot = $curplot
let dv_cm = -v(sensep)/v(loopp)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
ac dec 100 1meg 100g
set cm_current_plot = $curplot
let injected = i(vprobep)
let di_cm = -injected/(1 + injected)

* return ratios and the least margin over their unity crossings
* margin is 180 less the magnitude of the phase where the ratio crosses unity, interpolated in log frequency
setplot $response_plot
let t_dm = (dv_dm*{$dm_current_plot}.di_dm - 1)/(dv_dm + {$dm_current_plot}.di_dm + 2)
let t_cm = ({$cm_voltage_plot}.dv_cm*{$cm_current_plot}.di_cm - 1)/({$cm_voltage_plot}.dv_cm + {$cm_current_plot}.di_cm + 2)
let points = length(frequency) - 1
set points = "$&points"
foreach loop dm cm
  let ratio = t_{$loop}
  let magnitude = abs(ratio)
  let margin = 180
  let crossings = 0
  let peak = vecmax(magnitude)
  let k = 1
  repeat $points
    let previous = k - 1
    set now = "$&k"
    set before = "$&previous"
    let above_now = magnitude[$now] ge 1
    let above_before = magnitude[$before] ge 1
    if above_now ne above_before
      let fraction = ln(magnitude[$before])/(ln(magnitude[$before]) - ln(magnitude[$now]))
      let step = 180/pi*ph(ratio[$now]/ratio[$before])
      let crossing = 180/pi*ph(ratio[$before]) + fraction*step
      let crossing = crossing - 360*floor((crossing + 180)/360)
      let margin = min(margin, 180 - abs(crossing))
      let crossings = crossings + 1
      let crossing_ghz = exp(ln(frequency[$before]) + fraction*(ln(frequency[$now]) - ln(frequency[$before])))/1e9
      echo "note: $loop loop crosses unity at $&crossing_ghz GHz with $&crossing deg"
    end
    let k = k + 1
  end
  let high_end = magnitude[$points]
  echo "pm_{$loop}_deg = $&margin"
  echo "peak_rr_{$loop} = $&peak"
  echo "crossings_{$loop} = $&crossings"
  echo "rr_{$loop}_high_end = $&high_end"
end
let rr_dm_magnitude = abs(t_dm)
meas ac rr_dm_ref find rr_dm_magnitude at=0.5g
let loss = -gain_ref
let droop = gain_ref - gain_top
let low = gain_low - gain_ref
let phase_shift = phase_top - phase_ref
let cin_pair = cin_ref/2
echo "loss_db = $&loss"
echo "droop_db = $&droop"
echo "low_db = $&low"
echo "flat_db = $&flat"
echo "phase_4g_deg = $&phase_shift"
echo "cin_ff = $&cin_ref"
echo "cin_pair_ff = $&cin_pair"
echo "cin_4g_ff = $&cin_top"
echo "rr_dm_ref = $&rr_dm_ref"

* large signal, settled over 6 ns and measured over the next 4 periods
tran 2p 14n 0 2p
let omega = 2*pi*0.5e9
let start = 6n
let stop = 14n
let small_out = v(ifp) - v(ifn)
let small_in = v(outp) - v(outn)
let big_out = v(big_ifp) - v(big_ifn)
let big_in = v(big_outp) - v(big_outn)
foreach wave small_out small_in big_out big_in
  let product_cos = {$wave}*cos(omega*time)
  let product_sin = {$wave}*sin(omega*time)
  meas tran {$wave}_cos integ product_cos from=start to=stop
  meas tran {$wave}_sin integ product_sin from=start to=stop
end
let small_gain = sqrt(small_out_cos^2 + small_out_sin^2)/sqrt(small_in_cos^2 + small_in_sin^2)
let big_gain = sqrt(big_out_cos^2 + big_out_sin^2)/sqrt(big_in_cos^2 + big_in_sin^2)
let drop = 20*log10(small_gain/big_gain)
let big_amplitude = 2/(stop - start)*sqrt(big_out_cos^2 + big_out_sin^2)/2
meas tran supply avg i(vsupply) from=start to=stop

* largest voltage between any two nodes of the large-signal copy, which bounds every device's terminals
let top = v(vdd)
let bottom = 0*v(vdd)
foreach node big_outp big_outn big_ifp big_ifn big_ibif xbig.nbias xbig.sensep xbig.sensen xbig.xp.gate xbig.xn.gate xbig.xp.sourcegate xbig.xn.sourcegate xbig.xp.feedgate xbig.xn.feedgate
  let top = top + (v($node) - top)*(v($node) gt top)
  let bottom = bottom + (v($node) - bottom)*(v($node) lt bottom)
end
let span = vecmax(top - bottom)
let supply_ma = 1000*supply
echo "drop_db = $&drop"
echo "big_amplitude_v = $&big_amplitude"
echo "supply_ma = $&supply_ma"
echo "vmax_v = $&span"

* start-up from every node at 0 V
* the output and the supply current must settle within 1% of their final values and land within 1% of the operating point
tran 1n 2u uic
let ramp_current = i(vrampsupply)
let last_point = length(time) - 1
set last_point = "$&last_point"
let final_out = v(ramp_ifp)[$last_point]
let final_current = ramp_current[$last_point]
let late = time gt 1u
let outside = (abs(v(ramp_ifp) - final_out) gt 0.01*abs(final_out)) + (abs(ramp_current - final_current) gt 0.01*abs(final_current))
let last = vecmax(late*(outside gt 0)*time)
let settle = max(last - 1u, 0)*1e9
let landed = (abs(final_out/$ifp_dc - 1) lt 0.01)*(abs(final_current/$supply_dc - 1) lt 0.01)
let supply_op_ma = 1000*$supply_dc
echo "settle_ns = $&settle"
echo "startup_ok = $&landed"
echo "supply_op_ma = $&supply_op_ma"
echo "ifp_dc_v = $ifp_dc"
echo "ifn_dc_v = $ifn_dc"
echo "sense_dc_v = $sense_dc"
echo "ibif_dc_v = $ibif_dc"

.endc
.end
