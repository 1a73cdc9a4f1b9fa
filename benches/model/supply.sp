jacmix model: 200 MHz supply ripple to the if output at frozen lo states
* the model bench puts the corner's header, the cells and the top level in front of this deck

vdd vdd 0 dc {vdd} ac 1
vwide wide 0 {wide*vdd}

rlop lop 0 50
rlon lon 0 50
rrfp rfp 0 50
rrfn rfn 0 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

* quad gates held apart by a current through their bias resistors (10.9 kohm typical)
ihold xdut.loqn xdut.loqp dc 0

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
* file names carry the hold in volts: lo high, balanced and lo low
foreach hold 0.3 0 -0.3
  let hold_current = $hold/10.9e3
  alter ihold dc=$&hold_current
  ac lin 1 200meg 200meg
  write supply_{$hold}.raw v(ifp) v(ifn)
end
.endc
.end
