bazlc phase noise: frequency, amplitude and slow sensitivities of the nmos-only reference core
.include benches/div_load.spice
.include benches/ref_core.spice
.param code2=1 code1=0 code0=0 ton=1n

* The reference runs without the harness's oscillator, whose disabled core costs far more cpu than the reference.
.option rshunt=1e10
vaux aux 0 {vdd}
.include benches/ref_harness.spice

* differential kick to start
ikick rn rp pulse(0 200u 0.2n 50p 50p 0.2n 1)

* pushes, each a current set by its control node, that adds to its device's drain current
* pn.py writes the control waveforms, the held value and the stop time into pn_ref_tran_pushes.spice,
* one group after another.
gtail rtail 0 ptail 0 1
gnmos rp rtail pnmos 0 1
gwell 0 xref.xvar.w pwell 0 1

* the tail mirror's gate held at its operating-point value, which it settles to whatever the push
bnbias 0 xref.nbias i = 0.01*v(phold)*(v(nbiasset) - v(xref.nbias))

* start-up clamp of the well to vtune, let go before the first window
bclamp xref.xvar.w vtrp i = 2m*v(pclamp)*(v(xref.xvar.w) - v(vtrp))
.include pn_ref_tran_pushes.spice

.control
set num_threads=1
option method=trap reltol=1e-4

* enable held high from t = 0
let high = @vdd2[dc]
alter @ven2[pwl] = [ 0 $&high 1 $&high ]

save v(rp) v(rn) v(xref.xvar.w)
tran 5p $&tstop 0 5p
write pn_ref_tran.raw v(rp) v(rn) v(xref.xvar.w)
.endc
.end
