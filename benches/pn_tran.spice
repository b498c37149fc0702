bazlc phase noise: frequency, amplitude and their slow sensitivities at code 4
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=1n
.include benches/harness.spice

* differential kick to start
ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)

* pushes, each a current set by its control node, that adds to its device's drain current
* pn.py writes the control waveforms, the well's steps through vtune, the held values and the stop time
* into pn_tran_pushes.spice, one group after another.
gtail xdut.tail 0 ptail 0 1
gnmos xdut.tp xdut.tail pnmos 0 1
gpmos vdd xdut.tp ppmos 0 1
gtrim0 xdut.xcore.st0 xdut.tp ptrim0 0 1
gtrim1 xdut.xcore.st1 xdut.tp ptrim1 0 1

* vbn and the tail mirror's gate held at their operating-point values, which they settle to whatever the push
* Left alone, vbn relaxes with its filter's 4.7 us and the mirror gate with about 12 ns after every step.
* vbn is pushed by moving its target.
bvbn 0 xdut.vbn i = 0.01*v(phold)*(v(vbnset) + v(pvbn) - v(xdut.vbn))
bnbias 0 xdut.nbias i = 0.01*v(phold)*(v(nbiasset) - v(xdut.nbias))

* start-up clamp of the well to vtune, let go before the first window
* 500 ohm settles the well in about 8 ns and loads its second harmonic little.
bclamp xdut.xvar.w vtunep i = 2m*v(pclamp)*(v(xdut.xvar.w) - v(vtunep))
.include pn_tran_pushes.spice

.control
set num_threads=1
option method=trap reltol=1e-4

* enable held high from t = 0
let high = @vdd[dc]
alter @ven[pwl] = [ 0 $&high 1 $&high ]

save v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn) v(vtunep)
tran 5p $&tstop 0 5p
write pn_tran.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn) v(vtunep)
.endc
.end
