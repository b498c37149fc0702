reference core against bazlc: settled frequency, amplitude and tail current at mid-band
.include spice/bazlc.spice
.include benches/div_load.spice
.include benches/ref_core.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=2n
.include benches/harness.spice

* tank noise seeds the start
inoise xdut.tp xdut.tn dc 0 trrandom(1 10p 0 1.7u 0)

* reference at its own tuning voltage
.include benches/ref_harness.spice
inoiser rp rn dc 0 trrandom(1 10p 0 1.7u 0)

* second reference at vdd/2
vddm vsupm 0 {vdd}
rddm vsupm vddm 0.1
irefm aux irefm {iref_ref}
rrefm aux irefm 1meg
crefm irefm 0 1p
renm en2p enm 500
rb0m 0 b0m 500
rb1m 0 b1m 500
rb2m rb2p b2m 500
vtnm vtunepm 0 dc {vdd/2}
rtnm vtunepm vtunem 1k
xmid tpm tnm tailm irefm enm b0m b1m b2m vtunem vddm 0 ref_core
inoisem tpm tnm dc 0 trrandom(1 10p 0 1.7u 0)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.tp) v(xdut.tn) v(rp) v(rn) v(tpm) v(tnm) @n.xdut.xtail.xse.nsg13_lv_nmos[ids] @n.xref.xtail.xse.nsg13_lv_nmos[ids]
tran 2p 100n 0 2p
let vcore = v(xdut.tp) - v(xdut.tn)
let vref = v(rp) - v(rn)
let vmid = v(tpm) - v(tnm)

* core, after its well filter has settled
meas tran cmax max vcore from=85n to=100n
meas tran cmin min vcore from=85n to=100n
meas tran ca when vcore=0 rise=1 from=85n
meas tran cb when vcore=0 rise=51 from=85n
meas tran cit avg @n.xdut.xtail.xse.nsg13_lv_nmos[ids] from=85n to=100n

* reference
meas tran rmax max vref from=85n to=100n
meas tran rmin min vref from=85n to=100n
meas tran ra when vref=0 rise=1 from=85n
meas tran rb when vref=0 rise=51 from=85n
meas tran rit avg @n.xref.xtail.xse.nsg13_lv_nmos[ids] from=85n to=100n

* reference at vdd/2
meas tran ma when vmid=0 rise=1 from=85n
meas tran mb when vmid=0 rise=51 from=85n

let f_core_ghz = 50/(cb-ca)/1e9
let f_ref_ghz = 50/(rb-ra)/1e9
let f_ref_mid_ghz = 50/(mb-ma)/1e9
let vdiff_core_v = (cmax-cmin)/2
let vdiff_ref_v = (rmax-rmin)/2
let itail_core_ma = cit*1e3
let itail_ref_ma = rit*1e3
let f_ratio = f_ref_ghz/f_core_ghz
let vdiff_ratio = vdiff_ref_v/vdiff_core_v
let itail_ratio = itail_ref_ma/itail_core_ma
echo "f_core_ghz = $&f_core_ghz"
echo "f_ref_ghz = $&f_ref_ghz"
echo "f_ref_mid_ghz = $&f_ref_mid_ghz"
echo "vdiff_core_v = $&vdiff_core_v"
echo "vdiff_ref_v = $&vdiff_ref_v"
echo "itail_core_ma = $&itail_core_ma"
echo "itail_ref_ma = $&itail_ref_ma"
echo "f_ratio = $&f_ratio"
echo "vdiff_ratio = $&vdiff_ratio"
echo "itail_ratio = $&itail_ratio"
.endc
.end
