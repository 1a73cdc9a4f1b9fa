lobuf block testbench with the quad load at 24 GHz
* signoff sim benches/crossings.toml supplies the corner's models, temperature and vdd, and the cells
* the quad is no listed cell of the sign-off (the core is), so the deck includes it
.include ../../ip/quad.spice
.options method=gear reltol=1e-4

* supply and bias
vdd VDD 0 {vdd}
vss VSS 0 0
* the bias block feeds IBLO and IBQ at the corner's currents; its other outputs end in resistors
xbias VDD VSS IBGM IBLO IBQ IBCM IBFB IBIF VREF bias
rbgm IBGM VSS 5k
rbcm IBCM VSS 5k
rbfb VDD IBFB 5k
rbif VDD IBIF 5k
* a 2.5 uA step of IBQ at 20 ns (5% at tt), after the LO run, for the quad bias loop's step response
istep VDD IBQ dc 0 pwl(0 0 20n 0 20.1n 2.5u)

* lo buffer and tank
* ltank puts the largest quad drive at 24 GHz with ideal sinks under the quad; the transconductor
* loads the quad differently, so jacmix.spice centres its tank on its own value
.param ltank=0.444n
xlobuf VDD VSS LOP LON TANKP TANKN LOQP LOQN IBLO IBQ lobuf
xlp TANKP VDD inductor l={ltank} q=12 f0=24g
xln TANKN VDD inductor l={ltank} q=12 f0=24g

* quad load
xquad VSS GMP GMN LOQP LOQN OUTP OUTN quad
igmp GMP VSS 3m
igmn GMN VSS 3m
voutp OUTP VSS 0.7
voutn OUTN VSS 0.7

* lo source, 0 dBm differential from 50 ohm per side
vlop SRCP VSS sin(0 0.447 24g)
vlon SRCN VSS sin(0 -0.447 24g)
rlop SRCP LOP 50
rlon SRCN LON 50

.control
set num_threads=1
save vdd vss lop lon tankp tankn loqp loqn gmp gmn outp outn iblo ibq i(vdd)
+ xlobuf.mirror xlobuf.gatep xlobuf.gaten xlobuf.midp xlobuf.midn xlobuf.tail xlobuf.replica xlobuf.qb

op
let gmp_dc = v(gmp)
let iblo_dc = v(iblo)
let ibq_dc = v(ibq)
let tail_dc = v(xlobuf.tail)
let qb_dc = v(xlobuf.qb)
set gmp_dc = "$&gmp_dc"
set iblo_dc = "$&iblo_dc"
set ibq_dc = "$&ibq_dc"
set tail_dc = "$&tail_dc"
set qb_dc = "$&qb_dc"

tran 0.5p 3n 0 0.5p

* fundamental by correlation over 36 whole periods
let omega = 2*3.14159265*24e9
let start = 1.5e-9
let stop = 3e-9
let window = stop - start
let cos_loqp = v(loqp)*cos(omega*time)
let sin_loqp = v(loqp)*sin(omega*time)
let cos_loqn = v(loqn)*cos(omega*time)
let sin_loqn = v(loqn)*sin(omega*time)
let cos_tankp = v(tankp)*cos(omega*time)
let sin_tankp = v(tankp)*sin(omega*time)
meas tran cqp integ cos_loqp from=start to=stop
meas tran sqp integ sin_loqp from=start to=stop
meas tran cqn integ cos_loqn from=start to=stop
meas tran sqn integ sin_loqn from=start to=stop
meas tran ctp integ cos_tankp from=start to=stop
meas tran stp integ sin_tankp from=start to=stop
meas tran loq_dc avg v(loqp) from=start to=stop
meas tran gmp_mean avg v(gmp) from=start to=stop
meas tran gmp_low min v(gmp) from=start to=stop
meas tran tail_low min v(xlobuf.tail) from=start to=stop
meas tran supply avg i(vdd) from=start to=stop
let amplitude_p = 2/window*sqrt(cqp^2 + sqp^2)
let amplitude_n = 2/window*sqrt(cqn^2 + sqn^2)
let loq_amplitude = min(amplitude_p, amplitude_n)
let tank_amplitude = 2/window*sqrt(ctp^2 + stp^2)
let ratio = amplitude_p/tank_amplitude
let tank_peak = max(vecmax(v(tankp)), vecmax(v(tankn)))
let supply_ma = -1000*supply

* device stress over the whole run, bulk on VSS
* a node name that does not resolve leaves the device's figures undefined instead of repeating the previous device
set devices = ( m1 m2 m3 m4 m5 m6 m7 quad1 quad2 quad3 quad4 )
set drains = ( xlobuf.mirror xlobuf.midp xlobuf.midn tankn tankp xlobuf.tail ibq outp outn outp outn )
set gates = ( xlobuf.mirror xlobuf.gatep xlobuf.gaten vdd vdd xlobuf.mirror xlobuf.qb loqp loqn loqn loqp )
set sources = ( vss xlobuf.tail xlobuf.tail xlobuf.midp xlobuf.midn vss xlobuf.replica gmp gmp gmn gmn )
define peak(a, b) vecmax(abs(a - b))
let vmax_gate = 0
let vmax_ds = 0
let vmax_junction = 0
let k = 0
repeat 11
  let k = k + 1
  set i = "$&k"
  unlet drain gate source gate_max ds_max junction_max
  let drain = v($drains[$i])
  let gate = v($gates[$i])
  let source = v($sources[$i])
  let bulk = v(vss)
  let gate_max = max(max(peak(gate, drain), peak(gate, source)), peak(gate, bulk))
  let ds_max = peak(drain, source)
  let junction_max = max(peak(drain, bulk), peak(source, bulk))
  echo "stress $devices[$i]: gate $&gate_max V, drain-source $&ds_max V, junction $&junction_max V"
  let vmax_gate = max(vmax_gate, gate_max)
  let vmax_ds = max(vmax_ds, ds_max)
  let vmax_junction = max(vmax_junction, junction_max)
end

echo "loq_amplitude_v = $&loq_amplitude"
echo "loqp_amplitude_v = $&amplitude_p"
echo "loqn_amplitude_v = $&amplitude_n"
echo "tank_amplitude_v = $&tank_amplitude"
echo "coupling_ratio = $&ratio"
echo "tank_peak_v = $&tank_peak"
echo "vmax_gate_v = $&vmax_gate"
echo "vmax_ds_v = $&vmax_ds"
echo "vmax_junction_v = $&vmax_junction"
echo "supply_ma = $&supply_ma"
echo "gmp_dc_v = $gmp_dc"
echo "gmp_mean_v = $&gmp_mean"
echo "gmp_min_v = $&gmp_low"
echo "loq_dc_v = $&loq_dc"
echo "ibq_v = $ibq_dc"
echo "iblo_v = $iblo_dc"
echo "tail_dc_v = $tail_dc"
echo "tail_min_v = $&tail_low"
echo "qb_v = $qb_dc"

* the quad bias loop (replica, follower and pull-up) after the step of IBQ, LO off: the overshoot of
* the gate line over its final change, and the time to within 2% of that change
alter @vlop[sin] = [ 0 0 24g ]
alter @vlon[sin] = [ 0 0 24g ]
tran 20p 60n
meas tran qb_before avg v(xlobuf.qb) from=15n to=20n
meas tran qb_final find v(xlobuf.qb) at=60n
meas tran qb_peak max v(xlobuf.qb) from=20n to=60n
let qb_step = qb_final - qb_before
let qb_level = qb_before + 0.98*qb_step
meas tran qb_t98 when v(xlobuf.qb)=$&qb_level rise=1
let qb_step_mv = 1000*qb_step
let qb_overshoot = 100*(qb_peak - qb_final)/qb_step
let qb_settle = 1e9*(qb_t98 - 20n)
echo "qb_step_mv = $&qb_step_mv"
echo "qb_overshoot_pct = $&qb_overshoot"
echo "qb_settle_ns = $&qb_settle"
.endc
.end
