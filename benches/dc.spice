bazlc core: quasi-static dc sweep for a1, a2 and a3
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=0
.include benches/harness.spice

* kick to start, ac drive for the coupling ratio
ikick xdut.tn xdut.tp dc 0 ac 0 pulse(0 200u 1.3n 50p 50p 0.2n 1)

* passive tank at the same common mode, for rp
xcoil2 qp qn qct coil
xvar2 qp qn vtune qct 0 varactor
xbank2 qp qn b0 b1 b2 vdd 0 bank
xbuf2 qp qn q2p q2n xdut.nbias en vdd 0 buffer
xload2 q2p q2n aux 0 div_load
cq1 qp 0 80f
cq2 qn 0 80f
vqct qct 0 0.6
iq qn qp dc 0 ac 1

* core under sweep, every rf-grounded node held
vsw vddsw 0 {vdd}
xsw sp sn stail sbn st0 st1 vddsw 0 core
vcm scm 0 0.6
vdrv drv 0 0
etp dp scm drv 0 0.5
etn dn scm drv 0 -0.5
vmp dp sp 0
vmn dn sn 0
vtail stail 0 0.2
vbnh sbn 0 0.8
eg1 xsw.gn1 sbn drv 0 -0.4
eg2 xsw.gn2 sbn drv 0 0.4
vst0 st0 0 0
vst1 st1 0 0

.control
set num_threads=1
option method=gear reltol=1e-4
let high = @vdd[dc]
let held0 = @vt0[dc]
let held1 = @vt1[dc]
set high = "$&high"
set held0 = "$&held0"
set held1 = "$&held1"
alter @ven[pwl] = [ 0 $high 1 $high ]

* enabled operating point
* vbn is held here rather than at a transient average, because its 4.7 us filter is still
* recovering from the enable step in any short run; at rest no dc flows through the gate resistors.
op
let vbn_v = v(xdut.vbn)
let vqc = v(xdut.ct)
echo "vbn_v = $&vbn_v"
alter vqct dc = vqc
alter vbnh dc = vbn_v

* coupling ratio and loaded tank at the carrier
alter @ikick[acmag] = 1
ac lin 201 4.0g 6.0g
let gain = mag(v(xdut.xcore.gn1) / (v(xdut.tn) - v(xdut.tp)) * 2)
meas ac alpha find gain at=4.8g
let bop = imag(1 / (v(xdut.tp) - v(xdut.tn)))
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
alter @ikick[acmag] = 0

* oscillating averages at each trim code, in one run
* The code steps every 25 ns while the core keeps oscillating, which settles the averages sooner than a
* fresh start. The run starts from en low, because the enabled operating point fails at some codes.
alter @ven[pwl] = [ 0 0 1n 0 1.1n $high ]
let held0 = $held0
let held1 = $held1
alter @vt0[pwl] = [ 0 0 50n 0 50.1n $high 75n $high 75.1n 0 100n 0 100.1n $high 1 $high ]
alter @vt1[pwl] = [ 0 0 75n 0 75.1n $high 1 $high ]
save v(xdut.ct) v(xdut.tail) v(xdut.tp) v(xdut.tn)
tran 10p 125n 0 10p
let vdiff = v(xdut.tp) - v(xdut.tn)
meas tran peak3 max vdiff from=112n to=125n
meas tran peak0 max vdiff from=35n to=50n
if not (peak0 > 0.2 and peak3 > 0.2)
  echo "core does not oscillate through the trim sweep, stopping"
  quit 1
end
meas tran ct0 avg v(xdut.ct) from=35n to=50n
meas tran ct1 avg v(xdut.ct) from=62n to=75n
meas tran ct2 avg v(xdut.ct) from=87n to=100n
meas tran ct3 avg v(xdut.ct) from=112n to=125n
meas tran tl0 avg v(xdut.tail) from=35n to=50n
meas tran tl1 avg v(xdut.tail) from=62n to=75n
meas tran tl2 avg v(xdut.tail) from=87n to=100n
meas tran tl3 avg v(xdut.tail) from=112n to=125n
set cts = ( "$&ct0" "$&ct1" "$&ct2" "$&ct3" )
set tls = ( "$&tl0" "$&tl1" "$&tl2" "$&tl3" )
foreach code 0 1 2 3
  let word = $code + 1
  set word = "$&word"
  echo "vcm_t{$code}_v = $cts[$word]"
  echo "vtail_t{$code}_v = $tls[$word]"
end
let held = floor(held1 / $high + 0.5) * 2 + floor(held0 / $high + 0.5) + 1
set held = "$&held"

* sweep at each trim code about its own averages
alter @ven[pwl] = [ 0 $high 1 $high ]
save v(drv) i(vmp)
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  let t0v = bit0 * $high
  let t1v = bit1 * $high
  alter vst0 dc = t0v
  alter vst1 dc = t1v
  let word = $code + 1
  set word = "$&word"
  alter vcm dc = $cts[$word]
  alter vtail dc = $tls[$word]
  dc vdrv -0.8 0.8 0.01
  write dc_t{$code}.raw v(drv) i(vmp)
end

* held code
alter vst0 dc = $held0
alter vst1 dc = $held1
alter vcm dc = $cts[$held]
alter vtail dc = $tls[$held]
dc vdrv -0.8 0.8 0.01
write dc.raw v(drv) i(vmp)
.endc
.end
