bazlc tail-tone fm against the nmos-only reference core
.include spice/bazlc.spice
.include benches/div_load.spice
.include benches/ref_core.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=0.1n
.include benches/harness.spice
.include benches/ref_harness.spice

* kicks to start both
ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)
ikr rn rp pulse(0 200u 0.2n 50p 50p 0.2n 1)

* 20 MHz tones of 150 uA, 5% of the 3 mA design tail current, after 100 ns of settling
itone xdut.tail 0 dc 0 sin(0 150u 20meg 100n)
itr rtail 0 dc 0 sin(0 150u 20meg 100n)

.control
set num_threads=1
option method=gear reltol=1e-4

* one oscillator at a time, so that neither sets the other's time steps
let high = @vdd[dc]
set high = $&high
alter @ven2[pwl] = [ 0 0 1 0 ]
save v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.xvar.w)
tran 5p 310n 0 5p
write fm_core.raw v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.xvar.w)

alter @ven[pwl] = [ 0 0 1 0 ]
alter @ven2[pwl] = [ 0 0 1e-10 0 2e-10 $high ]
save v(rp) v(rn)
tran 5p 310n 0 5p
write fm_ref.raw v(rp) v(rn)
.endc
.end
