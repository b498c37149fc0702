buffer characterisation, tank sources, divider load

.include benches/div_load.spice

* supplies, one per copy so that each current is read alone
vload vddl 0 {vdd}
vref vddr 0 {vdd}
vs46 vdd46 0 {vdd}
vs48 vdd48 0 {vdd}
vs50 vdd50 0 {vdd}
vsoff vddoff 0 {vdd}
vsstep vddstep 0 {vdd}
vsac vddac 0 {vdd}

* enable levels through the driver's resistance
venh enh 0 {vdd}
venl enl 0 0
venstep enstep_s 0 pulse(0 {vdd} 1n 100p 100p 100n 200n)
ren46 enh en46 1k
ren48 enh en48 1k
ren50 enh en50 1k
renoff enl enoff 1k
renstep enstep_s enstep 1k
renac enh enac 1k

* bias diodes as in the tail block, with the reference's 1 Mohm and 1 pF
.subckt refdiode nbias vdd
iref vdd nbias 100u
rref vdd nbias 1meg
cref nbias 0 1p
xdiode nbias nbias 0 0 sg13_lv_nmos w=45u l=1u ng=3
.ends refdiode
xd46 nb46 vddr refdiode
xd48 nb48 vddr refdiode
xd50 nb50 vddr refdiode
xdoff nboff vddr refdiode
xdstep nbstep vddr refdiode
xdac nbac vddr refdiode

* tank at 0.6 V common mode and 0.6 V differential peak, 10 ohm each side
vp46 sp46 0 dc 0.6 sin(0.6 0.3 4.6g 0 0 0)
vn46 sn46 0 dc 0.6 sin(0.6 0.3 4.6g 0 0 180)
vp48 sp48 0 dc 0.6 sin(0.6 0.3 4.8g 0 0 0)
vn48 sn48 0 dc 0.6 sin(0.6 0.3 4.8g 0 0 180)
vp50 sp50 0 dc 0.6 sin(0.6 0.3 5.0g 0 0 0)
vn50 sn50 0 dc 0.6 sin(0.6 0.3 5.0g 0 0 180)
vpoff spoff 0 dc 0.6 sin(0.6 0.3 4.8g 0 0 0)
vnoff snoff 0 dc 0.6 sin(0.6 0.3 4.8g 0 0 180)
vpstep spstep 0 dc 0.6 sin(0.6 0.3 4.8g 0 0 0)
vnstep snstep 0 dc 0.6 sin(0.6 0.3 4.8g 0 0 180)
rp46 sp46 tp46 10
rn46 sn46 tn46 10
rp48 sp48 tp48 10
rn48 sn48 tn48 10
rp50 sp50 tp50 10
rn50 sn50 tn50 10
rpoff spoff tpoff 10
rnoff snoff tnoff 10
rpstep spstep tpstep 10
rnstep snstep tnstep 10

* small-signal copy, 1 V differential at the tank pins
vpac tpac 0 dc 0.6 ac 0.5
vnac tnac 0 dc 0.6 ac 0.5 180

* buffers, each loaded by a divider's clock input
xb46 tp46 tn46 op46 on46 nb46 en46 vdd46 0 buffer
xb48 tp48 tn48 op48 on48 nb48 en48 vdd48 0 buffer
xb50 tp50 tn50 op50 on50 nb50 en50 vdd50 0 buffer
xboff tpoff tnoff opoff onoff nboff enoff vddoff 0 buffer
xbstep tpstep tnstep opstep onstep nbstep enstep vddstep 0 buffer
xbac tpac tnac opac onac nbac enac vddac 0 buffer
xl46 op46 on46 vddl 0 div_load
xl48 op48 on48 vddl 0 div_load
xl50 op50 on50 vddl 0 div_load
xloff opoff onoff vddl 0 div_load
xlstep opstep onstep vddl 0 div_load
xlac opac onac vddl 0 div_load

.control
set num_threads=1
option method=gear reltol=1e-4

* bias point
op
* node voltages only, because an extracted cell's devices are renumbered
let mirror_drain_v = v(xbac.dt)
let pair_source_v = v(xbac.tail)
let switch_drop_mv = (v(xbac.tail) - v(xbac.dt)) * 1e3
let gate_bias_v = v(xbac.gp)
let idd_ma = -i(vsac) * 1e3
let load_ma = -i(vload) * 1e3 / 6
echo "idd_ma = $&idd_ma"
echo "mirror_drain_v = $&mirror_drain_v"
echo "pair_source_v = $&pair_source_v"
echo "switch_drop_mv = $&switch_drop_mv"
echo "gate_bias_v = $&gate_bias_v"
echo "load_ma = $&load_ma"

* input admittance and gain
ac lin 5 4.6g 5.0g
let yin = -i(vpac)
let cin = imag(yin) / (2 * pi * frequency)
let gin = real(yin)
let gain = mag(v(opac) - v(onac))
meas ac cin_48 find cin at=4.8g
meas ac gin_48 find gin at=4.8g
meas ac g46 find gain at=4.6g
meas ac g48 find gain at=4.8g
meas ac g50 find gain at=5.0g
let cin_ff = cin_48 * 1e15
let rin_kohm = 1e-3 / gin_48
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
let gain_46 = g46
let gain_48 = g48
let gain_50 = g50
echo "gain_46 = $&gain_46"
echo "gain_48 = $&gain_48"
echo "gain_50 = $&gain_50"

* large signal
save v(op46) v(on46) v(op48) v(on48) v(op50) v(on50) v(opstep) v(onstep) v(xl48.s1) v(xl48.d1p) v(xl48.d1n) i(vs48) i(vsoff) i(vsstep)
tran 2p 20n
let out46 = v(op46) - v(on46)
let out48 = v(op48) - v(on48)
let out50 = v(op50) - v(on50)
let outstep = v(opstep) - v(onstep)
let cm48 = (v(op48) + v(on48)) / 2
let clock48 = v(xl48.d1p) - v(xl48.d1n)
let idd48 = -i(vs48)
let iddoff = -i(vsoff)
let iddstep = -i(vsstep)
meas tran pp46 pp out46 from=16n to=20n
meas tran pp48 pp out48 from=16n to=20n
meas tran pp50 pp out50 from=16n to=20n
meas tran ppstep pp outstep from=16n to=20n
meas tran cm avg cm48 from=16n to=20n
meas tran outmin min v(on48) from=16n to=20n
meas tran loadtail min v(xl48.s1) from=16n to=20n
meas tran clockpp pp clock48 from=16n to=20n
meas tran i48 avg idd48 from=16n to=20n
meas tran ioff avg iddoff from=16n to=20n
meas tran istep avg iddstep from=16n to=20n
meas tran tstep when iddstep=0.9*istep rise=1
let out_cm_v = cm
let out_min_v = outmin
let load_tail_min_v = loadtail
let vout_46_v = pp46 / 2
let vout_48_v = pp48 / 2
let vout_50_v = pp50 / 2
let vout_en_v = ppstep / 2
let load_swing_v = clockpp / 2
let idd_run_ma = i48 * 1e3
let idd_off_ua = ioff * 1e6
let en_t90_ns = (tstep - 1e-9) * 1e9
echo "vout_46_v = $&vout_46_v"
echo "vout_48_v = $&vout_48_v"
echo "vout_50_v = $&vout_50_v"
echo "out_cm_v = $&out_cm_v"
echo "out_min_v = $&out_min_v"
echo "load_tail_min_v = $&load_tail_min_v"
echo "load_swing_v = $&load_swing_v"
echo "idd_run_ma = $&idd_run_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "en_t90_ns = $&en_t90_ns"
echo "vout_en_v = $&vout_en_v"
.endc
.end
