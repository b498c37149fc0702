bazlc model fit: core, tail and buffer driven by a differential sine at the tank pins
.include benches/div_load.spice
.include point.spice
.option rshunt=1e10

vdd vsup 0 {vdd}
rdd vsup vdd 0.1
vaux aux 0 {vdd}
iref aux iref 100u
rref aux iref 1meg
cref iref 0 1p
ven enp 0 {vdd}
ren enp en 500
vt0 t0p 0 {trim0*vdd}
rt0 t0p t0 500
vt1 t1p 0 {trim1*vdd}
rt1 t1p t1 500

xcore tp tn tail vbn t0 t1 vdd 0 core
xtail tail nbias vbn iref en vdd 0 tail
xbuf tp tn outp outn nbias en vdd 0 buffer
xload outp outn aux 0 div_load

* the tank's common mode floats as it does on the coil's centre tap
vp tp ct dc 0 sin(0 0.1 4.8e9)
vn ct tn dc 0 sin(0 0.1 4.8e9)
cct ct 0 2p

* short-circuit current noise at the pins, half the difference as the tank sees it
hp hs 0 vp -0.5
hn sense hs vn -0.5
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
set num_threads=1
option method=trap reltol=1e-4
let w0 = 2*pi*4.8e9
let stop = 30/4.8e9
let tfrom = stop - 10/4.8e9
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"
set tstop = "$&stop"
shell rm -f active.txt

* common mode with the tail off, before enable
alter ven dc = 0
op
let ctoff = v(ct)
echo "off $&ctoff" >> active.txt
destroy all
alter ven dc = $vhigh

* tank noise of the idle core, for the noise factor
noise v(sense) vdummy lin 1 4.8e9 4.8e9
setplot noise1
let density = onoise_spectrum^2
echo "noise $&density" >> active.txt
destroy all

* fundamental of the pin current at each swing
save v(ct) i(vp) i(vn) i(vdd)
foreach swing 0.05 0.4 0.6 0.8 1.0 1.2 1.4
  let half = $swing/2
  alter @vp[sin] = [ 0 $&half 4.8e9 ]
  alter @vn[sin] = [ 0 $&half 4.8e9 ]
  tran 1p $tstop 0 1p
  linearize
  let sel = time ge tfrom
  let id = (-i(vp) - i(vn))/2
  let g = 2*mean(id*sin(w0*time)*sel)/mean(sel)/$swing
  let c = 2*mean(id*cos(w0*time)*sel)/mean(sel)/(w0*$swing)
  let cm = mean(v(ct)*sel)/mean(sel)
  let idd = -mean(i(vdd)*sel)/mean(sel)
  echo "swing $swing $&g $&c $&cm $&idd" >> active.txt
  destroy all
end
.endc
.end
