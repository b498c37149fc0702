bazlc bias settling from power-up with en low
.include spice/bazlc.spice
.include benches/div_load.spice
.include benches/trim.spice
.param code2=1 code1=0 code0=0 tramp=1u
.option rshunt=1e10

* supply and reference ramped from zero
vdd vsup 0 pwl(0 0 {tramp} {vdd})
rdd vsup vdd 0.1
vaux aux 0 pwl(0 0 {tramp} {vdd})
iref aux iref pwl(0 0 {tramp} 100u)
rref aux iref 1meg
cref iref 0 1p

* pins follow the supply, en held low
ren en 0 500
eb0 b0p 0 vdd 0 {code0}
rb0 b0p b0 500
eb1 b1p 0 vdd 0 {code1}
rb1 b1p b1 500
eb2 b2p 0 vdd 0 {code2}
rb2 b2p b2 500
et0 t0p 0 vdd 0 {trim0}
rt0 t0p t0 500
et1 t1p 0 vdd 0 {trim1}
rt1 t1p t1 500
etn vtunep 0 vdd 0 0.5
rtn vtunep vtune 1k

xdut vdd 0 iref en b0 b1 b2 t0 t1 vtune outp outn bazlc
xload outp outn aux 0 div_load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.vbn)
tran 20n 150u 0 50n

meas tran vbn_final find v(xdut.vbn) at=150u
meas tran vbn_120us find v(xdut.vbn) at=120u
let drift_ppm = (vbn_final - vbn_120us)/vbn_final*1e6
let low = 0.999*vbn_final
let high = 1.001*vbn_final

* vbn may never pass the upper edge, and a measure that finds nothing voids the run
let t_low = -1
let t_high = 0
let peak = vecmax(v(xdut.vbn))
meas tran t_low when v(xdut.vbn)=$&low cross=last
if peak > high
  meas tran t_high when v(xdut.vbn)=$&high cross=last
end
let settle_us = t_low*1e6
if t_high > t_low
  let settle_us = t_high*1e6
end

echo "vbn_final_v = $&vbn_final"
echo "vbn_drift_120us_ppm = $&drift_ppm"
if t_low > 0
  echo "bias_settle_us = $&settle_us"
else
  echo "error: vbn never reached 99.9% of its final value"
end
.endc
.end
