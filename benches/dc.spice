bazlc core: quasi-static dc sweep for a1, a2 and a3
.include spice/bazlc.spice
.include benches/div_load.spice
.include benches/trim.spice
.option rshunt=1e10

vdd vdd 0 {vdd}
vaux aux 0 {vdd}
iref aux iref 100u
rref aux iref 1meg
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vt0 t0 0 {trim0*vdd}
vt1 t1 0 {trim1*vdd}
vtn vtunep 0 {vdd/2}
rtn vtunep vtune 1k

* operating point of the whole oscillator
xop vdd 0 iref en b0 b1 b2 t0 t1 vtune outp outn bazlc
xload outp outn aux 0 div_load
iop xop.tn xop.tp dc 0 ac 1

* passive tank at the same common mode, for rp
xcoil2 qp qn qct coil
xvar2 qp qn vtune qct 0 varactor
xbank2 qp qn b0 b1 b2 vdd 0 bank
xbuf2 qp qn q2p q2n xop.nbias en vdd 0 buffer
xload2 q2p q2n aux 0 div_load
cq1 qp 0 80f
cq2 qn 0 80f
vqct qct 0 0.6
iq qn qp dc 0 ac 1

* core under sweep, every rf-grounded node held
xsw sp sn stail sbn st0 st1 vdd 0 core
vcm scm 0 0.6
vdrv drv 0 0
etp dp scm drv 0 0.5
etn dn scm drv 0 -0.5
vmp dp sp 0
vmn dn sn 0
vtail stail 0 0.2
vbn sbn 0 0.8
eg1 xsw.gn1 sbn drv 0 -0.4
eg2 xsw.gn2 sbn drv 0 0.4
vst0 st0 0 0
vst1 st1 0 0

.control
set num_threads=1
op
let vcm = v(xop.ct)
let vtl = v(xop.tail)
let vb = v(xop.vbn)
alter vqct dc = vcm
alter vcm dc = vcm
alter vtail dc = vtl
alter vbn dc = vb
echo "vcm_v = $&vcm"
echo "vtail_v = $&vtl"
echo "vbn_v = $&vb"

* gate transfer through the coupling caps at the carrier
ac lin 201 4.0g 6.0g
let gain = mag(v(xop.xcore.gn1) / (v(xop.tn) - v(xop.tp)) * 2)
meas ac alpha find gain at=4.8g
let bop = imag(1 / (v(xop.tp) - v(xop.tn)))
meas ac fres when bop=0
let gq = real(1 / (v(qp) - v(qn)))
meas ac gres find gq at=fres
let rp_ohm = 1 / gres
let fres_ghz = fres / 1e9
echo "fres_ghz = $&fres_ghz"
echo "alpha = $&alpha"
echo "rp_ohm = $&rp_ohm"
let half = alpha/2
alter eg1 gain = -half
alter eg2 gain = half

* sweep at each trim code
let high = @vdd[dc]
let held0 = @vt0[dc]
let held1 = @vt1[dc]
set high = $&high
set held0 = $&held0
set held1 = $&held1
alter vst0 dc = 0
alter vst1 dc = 0
dc vdrv -0.8 0.8 0.01
write dc_t0.raw v(drv) i(vmp)

alter vst0 dc = $high
dc vdrv -0.8 0.8 0.01
write dc_t1.raw v(drv) i(vmp)

alter vst0 dc = 0
alter vst1 dc = $high
dc vdrv -0.8 0.8 0.01
write dc_t2.raw v(drv) i(vmp)

alter vst0 dc = $high
dc vdrv -0.8 0.8 0.01
write dc_t3.raw v(drv) i(vmp)

alter vst0 dc = $held0
alter vst1 dc = $held1
dc vdrv -0.8 0.8 0.01
write dc.raw v(drv) i(vmp)
.endc
.end
