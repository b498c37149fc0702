bazlc trim search: tail-tone fm sideband at each balance trim code
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=0.1n
.include benches/harness.spice

ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)
itone xdut.tail 0 dc 0 sin(0 150u 20meg 0)

.control
set num_threads=1
option method=trap reltol=1e-4
save v(xdut.tp) v(xdut.tn)
let high = @vdd[dc]
set high = $&high

alter @vt0[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
tran 5p 450n 0 5p
write fm_t0.raw v(xdut.tp) v(xdut.tn)

alter @vt0[pwl] = [ 0 $high 1 $high ]
tran 5p 450n 0 5p
write fm_t1.raw v(xdut.tp) v(xdut.tn)

alter @vt0[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 $high 1 $high ]
tran 5p 450n 0 5p
write fm_t2.raw v(xdut.tp) v(xdut.tn)

alter @vt0[pwl] = [ 0 $high 1 $high ]
tran 5p 450n 0 5p
write fm_t3.raw v(xdut.tp) v(xdut.tn)
.endc
.end
