bazlc at typical: frequency, amplitude and supply current
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=2n
.include benches/harness.spice

* tank noise seeds the start, 4kT/Rp over a 50 GHz band
inoise xdut.tp xdut.tn dc 0 trrandom(1 10p 0 52n 0)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.tp) v(xdut.tn) i(vdd)
tran 2p 60n 0 2p
let vdiff = v(xdut.tp) - v(xdut.tn)

meas tran vmax max vdiff from=45n to=60n
meas tran vmin min vdiff from=45n to=60n
meas tran ta when vdiff=0 rise=1 from=45n
meas tran tb when vdiff=0 rise=51 from=45n
meas tran iavg avg i(vdd) from=45n to=60n

let f0_ghz = 50/(tb-ta)/1e9
let vdiff_v = (vmax-vmin)/2
let idd_ma = -iavg*1e3
echo "f0_ghz = $&f0_ghz"
echo "vdiff_v = $&vdiff_v"
echo "idd_ma = $&idd_ma"
.endc
.end
