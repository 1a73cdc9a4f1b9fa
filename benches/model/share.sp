jacmix model: if current that the quad delivers into shorted outputs, with the lo running
* the model bench puts the corner's header, the cells and the top level in front of this deck

.param wide=1 fif=0.5g prf=-30 plo=0
.param flo=24g frf={flo+fif}
.param alo={sqrt(0.8*pow(10, plo/10))/2} arf={sqrt(0.8*pow(10, prf/10))/2}
.param tsettle=40n twin={max(2n, 1/fif)}

vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}

vlop lop0 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon lon0 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop lop0 lop 50
rlon lon0 lon 50
vrfp rfp0 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrfn rfn0 0 dc 0 sin(0 {arf} {frf} 0 0 180)
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

xdut vdd 0 lop lon rfp rfn ifp ifn wide jacmix

cifp ifp 0 300f
cifn ifn 0 300f
rif ifp ifn 1k

* outputs shorted at the if by 100 pF (3 ohm at 0.5 GHz against some 300 ohm of load), with
* vshort reading the current
cshort xdut.outp short 100p
vshort short xdut.outn dc 0

vfif par_fif 0 {fif}
vflo par_flo 0 {flo}

* the lo path's couplings (rb·cc up to 8 ns) settle for five time constants; the outputs are
* held, so the follower and feedback couplings do not enter
.options method=gear reltol=1e-4
.tran 1p {tsettle+twin} {tsettle} 1p

.control
set num_threads=1
set filetype=ascii
save i(vshort) v(rfp) v(rfn) v(xdut.loqp) v(xdut.loqn) v(par_fif) v(par_flo)
run
linearize
write share.raw
.endc
.end
