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
xbank2 qp qn qct b0 b1 b2 aux 0 bank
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

* core copy with every drain and source held at the operating point
* The devices on tp give their own drain current noise to vc2p, and .noise splits it by device.
xcore2 c2p c2n c2tail c2vbn c2t0 c2t1 c2vdd 0 core
vc2p c2p 0 dc 0 ac 1
vc2n c2n 0 dc 0
vc2tail c2tail 0 dc 0
vc2vbn c2vbn 0 dc 0
vc2t0 c2t0 0 dc 0
vc2t1 c2t1 0 dc 0
vc2vdd c2vdd 0 dc 0
vc2st0 xcore2.st0 0 dc 0
vc2st1 xcore2.st1 0 dc 0
hc2sense c2sense 0 vc2p 1

.control
set num_threads=1
let high = @vdd[dc]
alter @ven[pwl] = [ 0 $&high 1 $&high ]

* copies held at the operating point
op
alter vqct dc = v(xdut.ct)
alter vqnbias dc = v(xdut.nbias)
alter vt2hold dc = v(xdut.tail)
alter vc2p dc = v(xdut.tp)
alter vc2n dc = v(xdut.tn)
alter vc2tail dc = v(xdut.tail)
alter vc2vbn dc = v(xdut.vbn)
alter vc2t0 dc = v(t0)
alter vc2t1 dc = v(t1)
alter vc2vdd dc = v(vdd)
alter vc2st0 dc = v(xdut.xcore.st0)
alter vc2st1 dc = v(xdut.xcore.st1)
op
write pn_noise_op.raw v(xdut.ct) v(qct) v(xdut.tail) v(t2out) v(xdut.nbias) v(qnbias) v(en) v(vdd) v(t0) v(t1) v(xdut.xcore.gn1) v(xcore2.gn1) v(xdut.xcore.gn2) v(xcore2.gn2) v(xdut.vbn)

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

* slow noise at the two offsets
alter @iwell[acmag] = 1
noise v(xdut.xvar.w) iwell dec 1 100k 1meg
setplot previous
write pn_noise_well.raw onoise_spectrum
alter @iwell[acmag] = 0
alter @ivbn[acmag] = 1
noise v(xdut.vbn) ivbn dec 1 100k 1meg
setplot previous
write pn_noise_vbn.raw onoise_spectrum
alter @ivbn[acmag] = 0
noise v(t2sense) vt2hold dec 1 100k 1meg
setplot previous
write pn_noise_tail.raw onoise_spectrum

* drain current noise of every device on tp, by device
* The plot is written whole and in ascii, because the kit's devices give two of their noise sources one name.
noise v(c2sense) vc2p dec 1 100k 1meg 1
setplot previous
set filetype=ascii
write pn_noise_devices.raw
.endc
.end
