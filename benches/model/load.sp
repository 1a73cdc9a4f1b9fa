jacmix model: small-signal terms of the load, the follower and the transconductor
* the model bench puts the corner's header and the cells in front of this deck

.param wide=1 hold=0.3 rbias=10.9k

vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}

* the top level as in jacmix.spice, but for the load gates, which lgp and lgn drive
xbias vdd 0 ibgm iblo ibq ibcm ibfb ibif vref bias
xlo vdd 0 lop lon tankp tankn loqp loqn iblo ibq lobuf
xcore vdd 0 rfp rfn loqp loqn outp outn gp gn lgp lgn vcm wide ibgm ibcm ibfb vref ifp ifn core
xif vdd 0 outp outn ifp ifn ibif ifbuf
xltp tankp vdd inductor l=0.405n q=12 f0=24g
xltn tankn vdd inductor l=0.405n q=12 f0=24g
xlfp gp vcm inductor l=1.1n q=10 f0=4g
xlfn gn vcm inductor l=1.1n q=10 f0=4g
cwrp rfp 0 10f
cwrn rfn 0 10f
cwtp tankp 0 10f
cwtn tankn 0 10f
cwlp loqp 0 18f
cwln loqn 0 18f
cwop outp 0 8f
cwon outn 0 8f
cwgp gp 0 12f
cwgn gn 0 12f
cwcm vcm 0 12f
cwip ifp 0 15f
cwin ifn 0 15f

* load gates opened for ac
* each follows its gate node's dc through a low-pass with a corner near 0.2 hz, and takes the
* differential drive from vlgp and vlgn
rlgp gp lgp_dc 1meg
rlgn gn lgn_dc 1meg
clgp lgp_dc 0 1u
clgn lgn_dc 0 1u
vlgp lgp lgp_dc dc 0 ac 0
vlgn lgn lgn_dc dc 0 ac 0

* lo terminated, rf through 50 ohm per side
rlop lop 0 50
rlon lon 0 50
vrfp rfp0 0 dc 0 ac 0
vrfn rfn0 0 dc 0 ac 0
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* quad held switched by a current through each gate's bias resistor, as in the ifac bench
iqp xlo.qb loqp dc {hold/rbias}
iqn loqn xlo.qb dc {hold/rbias}

* differential test currents into the outputs and into the gate node, which lacks the load gates here
iout outn outp dc 0 ac 0
igate gn gp dc 0 ac 0

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii

* output node
alter iout acmag=1
ac dec 40 10meg 30g
write load_output.raw v(outp) v(outn) v(ifp) v(ifn) v(gp) v(gn) v(xcore.gmp) v(xcore.gmn)
alter iout acmag=0

* gate node
alter igate acmag=1
ac dec 40 10meg 30g
write load_gate.raw v(gp) v(gn)
alter igate acmag=0

* load transconductance
alter vlgp acmag=0.5
alter vlgn acmag=-0.5
ac dec 40 10meg 30g
write load_lg.raw v(outp) v(outn) v(lgp) v(lgn)
alter vlgp acmag=0
alter vlgn acmag=0

* transconductor, with the quad held and the load gates opened
alter vrfp acmag=0.5
alter vrfn acmag=-0.5
ac dec 40 10meg 30g
write load_rf.raw v(outp) v(outn) v(rfp) v(rfn)
.endc
.end
