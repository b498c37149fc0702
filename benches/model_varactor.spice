bazlc model fit: varactor driven by a differential sine about the oscillator's common mode
.include point.spice

xvar tp tn vtune ct 0 varactor
vp tp ct dc 0 sin(0 0.1 4.8e9)
vn ct tn dc 0 sin(0 0.1 4.8e9)
vct ct 0 dc {cm}
vsrc vsrc 0 dc 0.6
rsrc vsrc vtune 1k
vtop top 0 dc {vdd}

.control
set num_threads=1
option method=trap reltol=1e-4
let w0 = 2*pi*4.8e9
let stop = 12/4.8e9
let tfrom = stop - 8/4.8e9
set tstop = "$&stop"
let vhigh = @vtop[dc]
shell rm -f varactor.txt

* well pole from the loop filter's side, and the share of a common-mode step that reaches the well
alter vsrc ac = 1
ac dec 50 1e5 1e9
meas ac pole when vdb(xvar.w)=-3.0103
let tau = 1/(2*pi*pole)
echo "well_tau $&tau" >> varactor.txt
destroy all
alter vsrc ac = 0
alter vct ac = 1
ac lin 1 200e6 200e6
let kick = real(v(xvar.w))
echo "well_kick $&kick" >> varactor.txt
destroy all
alter vct ac = 0

* fundamental of the pin current over swing and vtune
save i(vp) i(vn)
foreach swing 0.4 0.6 0.8 1.0 1.2 1.4
  let half = $swing/2
  alter @vp[sin] = [ 0 $&half 4.8e9 ]
  alter @vn[sin] = [ 0 $&half 4.8e9 ]
  let vt = 0
  while vt le vhigh + 1e-6
    alter vsrc dc = $&vt
    tran 1p $tstop 0 1p
    linearize
    let sel = time ge tfrom
    let id = (-i(vp) - i(vn))/2
    let g = 2*mean(id*sin(w0*time)*sel)/mean(sel)/$swing
    let c = 2*mean(id*cos(w0*time)*sel)/mean(sel)/(w0*$swing)
    echo "point $swing $&vt $&g $&c" >> varactor.txt
    destroy all
    let vt = vt + 0.1
  end
end
.endc
.end
