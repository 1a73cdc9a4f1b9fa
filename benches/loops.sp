jacmix differential and common-mode return ratios at frozen lo states
.include ../ip/core.spice

vdd vdd 0 {vdd}
vwide wide 0 {vdd}

* the top level, joined as in jacmix.spice except at the load gates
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

* tian probes in series with the load gates, gp and gn driving, lgp and lgn sensing
vprp gp lgp dc 0 ac 1
vprn gn lgn dc 0 ac -1
iprp 0 lgp dc 0 ac 0
iprn 0 lgn dc 0 ac 0

* lo and rf terminated, quad gates held at the lo buffer's bias plus and minus the hold, by a
* current through each gate's bias resistor (10.9 kohm typical), which keeps the lo buffer's loading
rlop lop 0 50
rlon lon 0 50
rrfp rfp 0 50
rrfn rfn 0 50
iqp xlo.qb loqp dc 0
iqn loqn xlo.qb dc 0

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=ascii
* file names carry the mode (1 wide, 0 narrow), the quad hold in volts (0.3 switched, 0 balanced)
* and the probe sign (-1 differential, 1 common mode)
foreach wide 1 0
  if $wide = 0
    alter vwide dc=0
  end
  foreach hold 0.3 0
    let hold_current = $hold/10.9e3
    alter iqp dc=$&hold_current
    alter iqn dc=$&hold_current
    foreach sign -1 1
      alter iprp acmag=0
      alter iprn acmag=0
      alter vprp acmag=1
      alter vprn acmag=$sign
      ac dec 200 10k 100g
      write loops_{$wide}_{$hold}_{$sign}_voltage.raw v(gp) v(lgp)
      alter vprp acmag=0
      alter vprn acmag=0
      alter iprp acmag=1
      alter iprn acmag=$sign
      ac dec 200 10k 100g
      write loops_{$wide}_{$hold}_{$sign}_current.raw i(vprp)
    end
  end
end
.endc
.end
