bazlc model fit: bank per code under the swing, and the coil
.include point.spice

vdd vsup 0 {vdd}
rdd vsup vdd 0.1
xbank tp tn ct b0 b1 b2 vdd 0 bank
vp tp ct dc 0 sin(0 0.1 4.8e9)
vn ct tn dc 0 sin(0 0.1 4.8e9)
vct ct 0 dc {cm}
vb0 s0 0 dc 0
vb1 s1 0 dc 0
vb2 s2 0 dc 0
rb0 s0 b0 500
rb1 s1 b1 500
rb2 s2 b2 500

* coil driven differentially by a small-signal source, its centre tap grounded
xcoil cp cn cc coil
vcc cc 0 dc 0
vcp cp cm0 dc 0 ac 0.5
vcn cm0 cn dc 0 ac 0.5
vcm cm0 0 dc 0

.control
set num_threads=1
option method=trap reltol=1e-4
let w0 = 2*pi*4.8e9
let stop = 15/4.8e9
let tfrom = stop - 8/4.8e9
set tstop = "$&stop"
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"
shell rm -f passive.txt

* coil alone, differential impedance
ac lin 1 4.8e9 4.8e9
let z = v(cp, cn)/(-i(vcp))
let r = real(z)
let l = imag(z)/w0
echo "coil $&r $&l" >> passive.txt
destroy all

* fundamental of the bank's pin current per code and swing
save i(vp) i(vn)
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  let v0 = b0*vhigh
  let v1 = b1*vhigh
  let v2 = b2*vhigh
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  foreach swing 0.4 0.8 1.2
    let half = $swing/2
    alter @vp[sin] = [ 0 $&half 4.8e9 ]
    alter @vn[sin] = [ 0 $&half 4.8e9 ]
    tran 1p $tstop 0 1p
    linearize
    let sel = time ge tfrom
    let id = (-i(vp) - i(vn))/2
    let g = 2*mean(id*sin(w0*time)*sel)/mean(sel)/$swing
    let c = 2*mean(id*cos(w0*time)*sel)/mean(sel)/(w0*$swing)
    echo "point $code $swing $&g $&c" >> passive.txt
    destroy all
  end
end
.endc
.end
