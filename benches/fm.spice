bazlc tail-tone fm against the nmos-only reference core
.include spice/bazlc.spice
.include benches/div_load.spice
.include benches/ref_core.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=0.1n
.include benches/harness.spice

* reference core, own supply, reference current and pins
vdd2 vsup2 0 {vdd}
rdd2 vsup2 vdd2 0.1
iref2 aux riref {iref_ref}
rref2 aux riref 1meg
cref2 riref 0 1p
ven2 en2p 0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
ren2 en2p en2 500
vrb0 rb0p 0 dc {code0*vdd}
rrb0 rb0p rb0 500
vrb1 rb1p 0 dc {code1*vdd}
rrb1 rb1p rb1 500
vrb2 rb2p 0 dc {code2*vdd}
rrb2 rb2p rb2 500
vtr vtrp 0 dc {vtune_ref}
rtr vtrp vtr 1k
xref rp rn rtail riref en2 rb0 rb1 rb2 vtr vdd2 0 ref_core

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
