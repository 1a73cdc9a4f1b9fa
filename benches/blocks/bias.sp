bias block testbench
* signoff sim benches/crossings.toml supplies the corner's models, temperature and vdd, and the cells

.options method=gear reltol=1e-4

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xbias vdd 0 ibgm iblo ibq ibcm ibfb ibif vref bias

* next-stage diodes
vgm ibgm loadgm 0
xloadgm loadgm loadgm 0 0 sg13_lv_nmos w=1u l=0.5u
vlo iblo loadlo 0
xloadlo loadlo loadlo 0 0 sg13_lv_nmos w=1u l=0.5u
vq ibq loadq 0
xloadq loadq loadq 0 0 sg13_lv_nmos w=1u l=0.5u
vcm ibcm loadcm 0
xloadcm loadcm loadcm 0 0 sg13_lv_nmos w=1u l=0.5u
* the sunk lines, each into a pmos diode wide enough to hold it 0.6 to 0.7 V below vdd at every corner
vfb loadfb ibfb 0
xloadfb loadfb loadfb vdd vdd sg13_lv_pmos w=8u l=0.5u
vif loadif ibif 0
xloadif loadif loadif vdd vdd sg13_lv_pmos w=8u l=0.5u

.control
set num_threads=1

* design values
op
set design_plot = $curplot
let supply_ua = -i(vdd)*1e6
let vref_v = v(vref)
echo "supply_ua = $&supply_ua"
echo "vref_v = $&vref_v"
let design = vector(6)
let index = 0
foreach out gm lo q cm fb if
  let current = v{$out}#branch*1e6
  echo "ib{$out}_ua = $&current"
  let design[index] = current
  let index = index + 1
end

* start-up from every node at 0 V
tran 0.5n 1.5u uic
let late = time gt 1u
let last = 0
let index = 0
set startup_ok = 1
foreach out gm lo q cm fb if
  let current = v{$out}#branch*1e6
  let final = current[length(current)-1]
  let outside = abs(current - final) gt 0.01*abs(final)
  let last = max(last, maximum(late*outside*time))
  let drift = abs(final/{$design_plot}.design[index] - 1)
  if drift gt 0.2
    set startup_ok = 0
  end
  let index = index + 1
end
let settle_ns = max(last - 1u, 0)*1e9
echo "settle_ns = $&settle_ns"
echo "startup_ok = $startup_ok"
.endc

.end
