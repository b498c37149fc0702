bazlc start-up from enable, growth from tank noise
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=5n
.include benches/harness.spice

* tank noise: a seeded unit source scaled after .noise
vun un 0 dc 0 trrandom(1 10p 0 1 0)
vkn kn 0 dc 0
bnoise xdut.tn xdut.tp i = v(kn) * v(un)
iin xdut.tn xdut.tp dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4

* noise current of the idle tank at the carrier, over the 50 GHz band of the source
noise v(xdut.tp,xdut.tn) iin lin 2 4.8g 4.81g
setplot noise1
let sv = mean(onoise_spectrum)
set sv = $&sv
ac lin 2 4.8g 4.81g
let z = mean(mag(v(xdut.tp) - v(xdut.tn)))
let sigma = $sv / z * sqrt(50e9) * 1e9
echo "noise_sigma_na = $&sigma"
let sigma = sigma * 1e-9
alter vkn dc = $&sigma

save v(xdut.tp) v(xdut.tn) i(vdd) v(en)
tran 5p 300n 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)
let idd = -i(vdd)
meas tran vmax max vdiff from=250n to=300n
meas tran vmin min vdiff from=250n to=300n
meas tran iidle avg idd from=1n to=4n
meas tran ifinal avg idd from=250n to=300n
let a90 = 0.45 * (vmax - vmin)
let i90 = iidle + 0.9 * (ifinal - iidle)
meas tran ten when v(en)=0.6 rise=1
meas tran tamp when vdiff=a90 rise=1
meas tran tcur when idd=i90 rise=1
let t90_ns = (tamp - ten) * 1e9
let t90_current_ns = (tcur - ten) * 1e9
let vfinal_v = (vmax - vmin) / 2
echo "vfinal_v = $&vfinal_v"
echo "t90_ns = $&t90_ns"
echo "t90_current_ns = $&t90_current_ns"
.endc
.end
