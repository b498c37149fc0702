bazlc phase noise: frequency, amplitude and their slow sensitivities at code 4
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=1n
.include benches/harness.spice

* differential kick to start
ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)

* dc pushes, itail adding to the tail current
itail xdut.tail 0 dc 0
ivbn 0 xdut.vbn dc 0

.control
set num_threads=1
option method=gear reltol=1e-4

* Enable is held high from t = 0 so that every operating point already holds its push, which a step
* during the run would spread over the 30 ns well filter. The common mode still rises at start-up and drags
* the well through cw, but by the same amount in both runs of a pair.
let high = @vdd[dc]
alter @ven[pwl] = [ 0 $&high 1 $&high ]

* vbn node resistance, for a 10 mV push
op
let vbn0 = v(xdut.vbn)
set vbn0 = "$&vbn0"
alter ivbn dc = 1u
op
let ivbn_push = 0.01 * 1u / (v(xdut.vbn) - $vbn0)
set ivbn_push = "$&ivbn_push"
alter ivbn dc = 0
let vtune_up = @vtn[dc] + 0.02
let vtune_down = @vtn[dc] - 0.02
let vtune_mid = @vtn[dc]
let ivbn_pull = -ivbn_push
set vtune_up = "$&vtune_up"
set vtune_down = "$&vtune_down"
set vtune_mid = "$&vtune_mid"
set ivbn_pull = "$&ivbn_pull"

save v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)

* operating frequency and amplitude
tran 5p 40n 20n 5p
write pn_tran_base.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)

* well steps through vtune
alter vtn dc = $vtune_up
tran 5p 40n 20n 5p
write pn_tran_well_up.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)
alter vtn dc = $vtune_down
tran 5p 40n 20n 5p
write pn_tran_well_down.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)
alter vtn dc = $vtune_mid

* tail current steps
alter itail dc = 50u
tran 5p 40n 20n 5p
write pn_tran_tail_up.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)
alter itail dc = -50u
tran 5p 40n 20n 5p
write pn_tran_tail_down.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)
alter itail dc = 0

* vbn steps
alter ivbn dc = $ivbn_push
tran 5p 40n 20n 5p
write pn_tran_vbn_up.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)
alter ivbn dc = $ivbn_pull
tran 5p 40n 20n 5p
write pn_tran_vbn_down.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.w) v(xdut.vbn)
.endc
.end
