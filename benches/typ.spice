bazlc at typical: frequency, amplitude and supply current
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=2n
.include benches/harness.spice

* tank noise seeds the start, 4kT/Rp over the 50 GHz band of a 10 ps source
inoise xdut.tp xdut.tn dc 0 trrandom(1 10p 0 1.7u 0)

.control
set num_threads=1
option method=trap reltol=1e-4
save v(xdut.tp) v(xdut.tn) i(vdd)

* window from 250 ns after enable, past seven time constants of the well filter
tran 5p 280n 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)
meas tran vmax max vdiff from=252n to=280n
meas tran vmin min vdiff from=252n to=280n
meas tran ta when vdiff=0 rise=1 from=252n
meas tran tb when vdiff=0 rise=121 from=252n
meas tran iavg avg i(vdd) from=252n to=280n

let f0_ghz = 120/(tb-ta)/1e9
let vdiff_v = (vmax-vmin)/2
let idd_ma = -iavg*1e3
echo "f0_ghz = $&f0_ghz"
echo "vdiff_v = $&vdiff_v"
echo "idd_ma = $&idd_ma"
.endc
.end
