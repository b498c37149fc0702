bazlc core: oscillating averages at each trim code, coupling ratio and loaded tank
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=0 vtune={vdd/2} ton=0
.include benches/harness.spice

* kick to start, ac drive for the coupling ratio
ikick xdut.tn xdut.tp dc 0 ac 0 pulse(0 200u 1.3n 50p 50p 0.2n 1)

* passive tank at the same common mode, for rp
xcoil2 qp qn qct coil
xvar2 qp qn vtune qct 0 varactor
xbank2 qp qn qct b0 b1 b2 vdd 0 bank
xbuf2 qp qn q2p q2n xdut.nbias en vdd 0 buffer
xload2 q2p q2n aux 0 div_load
cq1 qp 0 80f
cq2 qn 0 80f
vqct qct 0 0.6
iq qn qp dc 0 ac 1

.control
set num_threads=1
* noopiter goes straight to gmin stepping. Without it the en-low operating point of some mismatch
* samples fails plain Newton and every stepping, and falls back to a transient operating point.
option method=gear reltol=1e-4 noopiter
let high = @vdd[dc]
set high = "$&high"
alter @ven[pwl] = [ 0 $high 1 $high ]

* enabled operating point
* vbn is held here rather than at a transient average, because its 4.7 us filter is still
* recovering from the enable step in any short run; at rest no dc flows through the gate resistors.
op
let vbn_v = v(xdut.vbn)
let vqc = v(xdut.ct)
let held = floor(v(t1p) / $high + 0.5) * 2 + floor(v(t0p) / $high + 0.5)
set held = "$&held"
echo "vbn_v = $&vbn_v"
echo "held_code = $held"
alter vqct dc = vqc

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
alter @ikick[acmag] = 0

* oscillating averages at each trim code, in one run
* The code steps every 25 ns while the core keeps oscillating, which settles the averages sooner than a
* fresh start. The run starts from en low, because the enabled operating point fails at some codes.
alter @ven[pwl] = [ 0 0 1n 0 1.1n $high ]
alter @vt0[pwl] = [ 0 0 50n 0 50.1n $high 75n $high 75.1n 0 100n 0 100.1n $high 1 $high ]
alter @vt1[pwl] = [ 0 0 75n 0 75.1n $high 1 $high ]
* With the bank's off plates tied to ct, one mismatch sample's en-low operating point failed every
* stepping and fell back to a transient one. 1 gohm from every node (1 na at 1 v) lets it converge.
option rshunt=1e9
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
.endc
.end
