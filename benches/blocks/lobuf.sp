lobuf block testbench with the quad load at 24 GHz
* signoff sim benches/crossings.toml supplies the corner's models, temperature and vdd, and the cells
.options method=gear reltol=1e-4

* supply and bias currents
vdd VDD 0 {vdd}
vss VSS 0 0
iblo VDD IBLO 50u
ibq VDD IBQ 50u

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
+ xlobuf.mirror xlobuf.gatep xlobuf.gaten xlobuf.midp xlobuf.midn xlobuf.tail xlobuf.replica

op
let gmp_dc = v(gmp)
let iblo_dc = v(iblo)
let ibq_dc = v(ibq)
let tail_dc = v(xlobuf.tail)
set gmp_dc = "$&gmp_dc"
set iblo_dc = "$&iblo_dc"
set ibq_dc = "$&ibq_dc"
set tail_dc = "$&tail_dc"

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
set gates = ( xlobuf.mirror xlobuf.gatep xlobuf.gaten vdd vdd xlobuf.mirror ibq loqp loqn loqn loqp )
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
.endc
.end
