bazlc supply pushing at mid-band
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=0.1n
.include benches/harness.spice

ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1
option method=trap reltol=1e-4
save v(xdut.tp) v(xdut.tn)
let nominal = @vdd[dc]
let low = nominal - 0.06
let high = nominal + 0.06
set high = $&high

* low supply
alter vdd dc = $&low
tran 5p 280n 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)
meas tran ta when vdiff=0 rise=1 from=252n
meas tran tb when vdiff=0 rise=121 from=252n
let f = 120/(tb-ta)
set flow = $&f

* high supply
alter vdd dc = $high
tran 5p 280n 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)
meas tran ta when vdiff=0 rise=1 from=252n
meas tran tb when vdiff=0 rise=121 from=252n
let f = 120/(tb-ta)
let mhz_per_v = (f - $flow) / 0.12 / 1e6
echo "mhz_per_v = $&mhz_per_v"
.endc
.end
