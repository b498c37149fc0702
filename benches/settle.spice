bazlc frequency settling after enable
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=5n
.include benches/harness.spice

inoise xdut.tp xdut.tn dc 0 trrandom(1 10p 0 1.7u 0)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.tp) v(xdut.tn)
tran 5p 1.03u 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)

meas tran ta when vdiff=0 rise=1 from=50n
meas tran tb when vdiff=0 rise=21 from=50n
let f_50ns_ghz = 20/(tb-ta)/1e9
meas tran tg when vdiff=0 rise=1 from=100n
meas tran th when vdiff=0 rise=21 from=100n
let f_100ns_ghz = 20/(th-tg)/1e9
meas tran ti when vdiff=0 rise=1 from=150n
meas tran tj when vdiff=0 rise=21 from=150n
let f_150ns_ghz = 20/(tj-ti)/1e9
meas tran tc when vdiff=0 rise=1 from=200n
meas tran td when vdiff=0 rise=21 from=200n
let f_200ns_ghz = 20/(td-tc)/1e9
meas tran tk when vdiff=0 rise=1 from=250n
meas tran tl when vdiff=0 rise=21 from=250n
let f_250ns_ghz = 20/(tl-tk)/1e9
meas tran tq when vdiff=0 rise=1 from=300n
meas tran tr when vdiff=0 rise=21 from=300n
let f_300ns_ghz = 20/(tr-tq)/1e9
meas tran te when vdiff=0 rise=1 from=1u
meas tran tf when vdiff=0 rise=21 from=1u
let f_1us_ghz = 20/(tf-te)/1e9
let drift_50ns_mhz = (f_50ns_ghz - f_1us_ghz)*1e3
echo "f_50ns_ghz = $&f_50ns_ghz"
echo "f_100ns_ghz = $&f_100ns_ghz"
echo "f_150ns_ghz = $&f_150ns_ghz"
echo "f_200ns_ghz = $&f_200ns_ghz"
echo "f_250ns_ghz = $&f_250ns_ghz"
echo "f_300ns_ghz = $&f_300ns_ghz"
echo "f_1us_ghz = $&f_1us_ghz"
echo "drift_50ns_mhz = $&drift_50ns_mhz"
.endc
.end
