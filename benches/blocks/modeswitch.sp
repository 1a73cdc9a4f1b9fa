jacmix mode change with the lo running, wide to narrow and back
* signoff sim benches/crossings.toml supplies the corner's models, temperature and vdd, and the cells
.include ../../ip/core.spice
.include ../../ip/jacmix.spice

* the lo runs from t = 0 and the couplings settle for five of their time constants before WIDE
* falls; each mode then holds for tspan, with 100 ps edges
.param tau=20n tsettle={5*tau} tspan={7.5*tau} tedge=100p
.param flo=24g alo={sqrt(0.8)/2}
.param tnarrow={tsettle} twide={tsettle+tspan} tstop={tsettle+2*tspan}

vdd vdd 0 {vdd}
vwide wide 0 pwl(0 {vdd} {tnarrow} {vdd} {tnarrow+tedge} 0 {twide} 0 {twide+tedge} {vdd})

* lo at 0 dBm differential from 50 ohm per side, as in conv, and rf terminated
vlop lop0 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon lon0 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop lop0 lop 50
rlon lon0 lon 50
rrfp rfp 0 50
rrfn rfn 0 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix
cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

vflo par_flo 0 {flo}
vtn par_tnarrow 0 {tnarrow}
vtw par_twide 0 {twide}

* the outputs of the core, from 20 ns before the first change, on a grid of ten points per lo
* period so that the post script averages over whole periods
.save v(xdut.outp) v(xdut.outn) v(par_flo) v(par_tnarrow) v(par_twide)
.options method=gear reltol=1e-4
.tran {0.1/flo} {tstop} {tnarrow-20n} 1p

.control
set num_threads=1
set filetype=ascii
run
linearize
write modeswitch.raw
.endc
.end
