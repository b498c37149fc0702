bazlc tail-tone fm: the complementary core
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=0.1n
.include benches/harness.spice

ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)

* 20 MHz tone of 150 uA, 5% of the 3 mA design tail current
* The tone runs from the start, so its own transient through the well filter is gone by the window at 250 ns.
.param tone=150u
itone xdut.tail 0 dc 0 sin(0 {tone} 20meg 0)
.include fm_params.spice

.control
set num_threads=1
option method=trap reltol=1e-4
save v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.xvar.w)
tran 5p 450n 0 5p
write fm_core.raw v(xdut.tp) v(xdut.tn) v(xdut.ct) v(xdut.xvar.w)
.endc
.end
