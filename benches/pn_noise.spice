bazlc phase noise: tank resistance and noise densities at the operating point of code 4
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=1n
.include benches/harness.spice

* ac inputs, each set to 1 A only for its own run
iin xdut.tn xdut.tp dc 0 ac 0
iq qn qp dc 0 ac 0
iwell 0 xdut.xvar.w dc 0 ac 0
ivbn 0 xdut.vbn dc 0 ac 0

* passive tank at the operating common mode
* Its tuning, bias and supply come from sources of its own, so that none of its noise reaches the oscillator.
* qct takes the quiescent common mode, which lies below the running average. 75 mV more moves rp by 0.2 % at tt.
xcoil2 qp qn qct coil
xvar2 qp qn qtune qct 0 varactor
xbank2 qp qn b0 b1 b2 aux 0 bank
xbuf2 qp qn q2p q2n qnbias aux aux 0 buffer
xload2 q2p q2n aux 0 div_load
cq1 qp 0 80f
cq2 qn 0 80f
vqct qct 0 0.6
vqtune qtune 0 {vtune}
vqnbias qnbias 0 0.5

* tail block copy, output held at the operating tail voltage
* The core's sources load the tail with tens of ohms, so the copy's short-circuit noise current stands for
* the tail current noise, and the oscillator needs no sense source. hsense turns that current into a voltage for .noise.
xtail2 t2out t2nbias t2vbn t2iref aux aux 0 tail
it2ref aux t2iref 100u
rt2ref aux t2iref 1meg
ct2ref t2iref 0 1p
vt2hold t2out 0 dc 0.25 ac 1
hsense t2sense 0 vt2hold 1

.control
set num_threads=1
let high = @vdd[dc]
alter @ven[pwl] = [ 0 $&high 1 $&high ]

* copies held at the operating point
op
alter vqct dc = v(xdut.ct)
alter vqnbias dc = v(xdut.nbias)
alter vt2hold dc = v(xdut.tail)
op
write pn_noise_op.raw v(xdut.ct) v(qct) v(xdut.tail) v(t2out) v(xdut.nbias) v(qnbias) v(en)

* loaded tank
alter @iq[acmag] = 1
ac lin 201 4g 6g
write pn_noise_tank.raw v(qp) v(qn)
alter @iq[acmag] = 0

* oscillator impedance and noise across the tank
alter @iin[acmag] = 1
ac lin 201 4g 6g
write pn_noise_z.raw v(xdut.tp) v(xdut.tn)
noise v(xdut.tp,xdut.tn) iin lin 201 4g 6g
setplot previous
write pn_noise_sv.raw onoise_spectrum
alter @iin[acmag] = 0

* slow noise at 1 MHz
alter @iwell[acmag] = 1
noise v(xdut.xvar.w) iwell lin 3 0.9meg 1.1meg
setplot previous
write pn_noise_well.raw onoise_spectrum
alter @iwell[acmag] = 0
alter @ivbn[acmag] = 1
noise v(xdut.vbn) ivbn lin 3 0.9meg 1.1meg
setplot previous
write pn_noise_vbn.raw onoise_spectrum
alter @ivbn[acmag] = 0
noise v(t2sense) vt2hold lin 3 0.9meg 1.1meg
setplot previous
write pn_noise_tail.raw onoise_spectrum
.endc
.end
