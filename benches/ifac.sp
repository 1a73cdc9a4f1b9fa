jacmix if response with the quad held switched
.include ../ip/core.spice
.include ../ip/jacmix.spice

.param hold=0.3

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

* quad gates held at the lo buffer's bias plus and minus hold, through 50 ohm
eqp qp0 0 xdut.ibq 0 1
eqn qn0 0 xdut.ibq 0 1
vqp qp1 qp0 dc {hold}
vqn qn1 qn0 dc {-hold}
rqp qp1 xdut.loqp 50
rqn qn1 xdut.loqn 50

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
