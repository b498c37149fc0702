bazlc model fit: core, tail and buffer enabled under a small differential sine at the tank pins
.include benches/div_load.spice
.include point.spice
.option rshunt=1e10
.param ton=2n

vdd vsup 0 {vdd}
rdd vsup vdd 0.1
vaux aux 0 {vdd}
iref aux iref 100u
rref aux iref 1meg
cref iref 0 1p
ven enp 0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
ren enp en 500
vt0 t0p 0 {trim0*vdd}
rt0 t0p t0 500
vt1 t1p 0 {trim1*vdd}
rt1 t1p t1 500

xcore tp tn tail vbn t0 t1 vdd 0 core
xtail tail nbias vbn iref en vdd 0 tail
xbuf tp tn outp outn nbias en vdd 0 buffer
xload outp outn aux 0 div_load

* the tank's common mode floats as in the active run, so it falls from its idle level on enable
vp tp ct dc 0 sin(0 0.1 4.8e9)
vn ct tn dc 0 sin(0 0.1 4.8e9)
cct ct 0 2p

.control
set num_threads=1
option method=trap reltol=1e-4
let w0 = 2*pi*4.8e9
let period = 1/4.8e9
let cycles = 200
let swing = 0.05
let peak = swing/2
alter @vp[sin] = [ 0 $&peak 4.8e9 ]
alter @vn[sin] = [ 0 $&peak 4.8e9 ]
let vhigh = @vdd[dc]
let stop = 2n + (cycles + 2)*period
set tstop = "$&stop"
shell rm -f enable.txt

save v(en) i(vp) i(vn)
tran 1p $tstop 0 1p
linearize
let half = vhigh/2
meas tran ten when v(en)=half rise=1
if not (ten > 0)
  echo "en never rose, stopping"
  quit 1
end

* conductance over each cycle after enable
let id = (-i(vp) - i(vn))/2
let product = 2*id*sin(w0*time)/swing
let k = 0
while k lt cycles
  let start = ten + k*period
  let sel = (time ge start) * (time lt start + period)
  let g = mean(product*sel)/mean(sel)
  let after = k*period
  echo "enable $&after $&g" >> enable.txt
  let k = k + 1
end
.endc
.end
