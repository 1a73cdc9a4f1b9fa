jacmix if response with the quad held switched
.include ../ip/core.spice
.include ../ip/jacmix.spice

.param hold=0.3 rbias=10.9k

vdd vdd 0 {vdd}
vwide wide 0 {vdd}

* lo inputs terminated, rf driven differentially through 50 ohm per side
rlop lop 0 50
rlon lon 0 50
vrfp rfp0 0 dc 0 ac 0.5
vrfn rfn0 0 dc 0 ac -0.5
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

* quad held switched
* a current through each gate's bias resistor (rbias, its typical value) moves the gates apart by
* twice hold, so they keep the lo buffer's own loading: the coupling capacitors into the tank
iqp xdut.xlo.qb xdut.loqp dc {hold/rbias}
iqn xdut.loqn xdut.xlo.qb dc {hold/rbias}

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
ac dec 100 10meg 20g
let response=(v(ifp)-v(ifn))/(v(rfp)-v(rfn))
write ifac_wide.raw response
alter vwide dc=0
ac dec 100 10meg 20g
let response=(v(ifp)-v(ifn))/(v(rfp)-v(rfn))
write ifac_narrow.raw response
.endc
.end
