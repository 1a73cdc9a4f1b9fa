jacmix model: output admittance of the running quad, from a test current at the if
* the model bench puts the corner's header, the cells and the top level in front of this deck

.param plo=0 flo=24g alo={sqrt(0.8*pow(10, plo/10))/2}
.param ftest=1g itest=20u tsettle=40n twin=2n

vdd vdd 0 {vdd}
vwide wide 0 {wide*vdd}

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

* test current into outp and out of outn, a cosine so that its phasor is real
iout xdut.outn xdut.outp dc 0 sin(0 {itest} {ftest} 0 0 90)

vftest par_ftest 0 {ftest}

* as the share deck: the lo path settles for five of its time constants
.options method=gear reltol=1e-4
.tran 1p {tsettle+twin} {tsettle} 1p

.control
set num_threads=1
set filetype=ascii
save v(xdut.outp) v(xdut.outn) v(par_ftest)
run
linearize
write quadout.raw
.endc
.end
