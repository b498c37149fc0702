varactor characterisation: c-v, swing, q, kvco and well filter

.param cm=0.6 swing=0.8 fosc=4.8e9
xdut tp tn vtune ct 0 varactor
vp tp 0 dc {cm} ac 0.5 sin({cm} {swing/2} {fosc})
vn tn 0 dc {cm} ac 0.5 180 sin({cm} {-swing/2} {fosc})
vct ct 0 dc {cm}
vsrc vsrc 0 dc 0.6 ac 0
rsrc vsrc vtune 1k
vtop top 0 dc {vdd}

.control
set num_threads=1
option method=gear reltol=1e-4 noinit
op
let vtop = v(top)
setplot const
let fosc = 4.8e9
let w0 = 2*pi*fosc
let period = 1/fosc
let vtlo = 0.2
let vthi = op1.vtop - 0.2
let qmin = 1e9
let qmax = 0
destroy all

* small-signal c-v at 4.8 ghz
foreach cm 0.45 0.60 0.75
  alter vp dc = $cm
  alter vn dc = $cm
  alter vct dc = $cm
  let vt = vtlo
  while vt le vthi + 1e-6
    alter vsrc dc = $&vt
    ac lin 1 4.8e9 4.8e9
    let y = -i(vp)
    let cdiff = 1e15*imag(y)/w0
    let qv = imag(y)/real(y)
    if not (cdiff > 0 and qv > 0)
      echo "varactor admittance is not a number, stopping"
      quit 1
    end
    let cmmv = 1000*$cm
    let vtmv = 1000*vt
    set cmname = "$&cmmv"
    set vtname = "$&vtmv"
    echo "c_ss_cm{$cmname}_vt{$vtname}_ff = $&cdiff"
    echo "q_cm{$cmname}_vt{$vtname} = $&qv"
    set qtmp = "$&qv"
    setplot const
    if $qtmp < qmin
      let qmin = $qtmp
    end
    if $qtmp > qmax
      let qmax = $qtmp
    end
    destroy all
    let vt = vt + 0.1
  end
end
echo "q_min = $&qmin"
echo "q_max = $&qmax"

* large-signal effective capacitance, fundamental of the current with the swing applied
let f0 = 1/(2*pi*sqrt(1e-9*1e-12))
foreach swing 0.8 0.5
  foreach cm 0.45 0.60 0.75
    let amp = $swing/2
    alter @vp[sin] = [ $cm $&amp 4.8e9 ]
    let amp = -$swing/2
    alter @vn[sin] = [ $cm $&amp 4.8e9 ]
    alter vp dc = $cm
    alter vn dc = $cm
    alter vct dc = $cm
    let swmv = 1000*$swing
    let cmmv = 1000*$cm
    set swname = "$&swmv"
    set cmname = "$&cmmv"
    let kvco_max = 0
    let cmin = 1e9
    let cmax = 0
    let vt = vtlo
    while vt lt vthi + 0.05 - 1e-6
      let vteff = vt - (vt - vthi)*(vt gt vthi)
      alter vsrc dc = $&vteff
      tran 1p 2.0833n 0 1p
      linearize
      let sel = time ge 4*period
      let clarge = 1e15*2*mean(-i(vp)*cos(w0*time)*sel)/mean(sel)/(w0*$swing)
      if not (clarge > 0)
        echo "large-signal capacitance is not a number, stopping"
        quit 1
      end
      let vtmv = 1000*vteff
      set vtname = "$&vtmv"
      if $swing > 0.7
        echo "c_ls_cm{$cmname}_vt{$vtname}_ff = $&clarge"
      end
      set ctmp = "$&clarge"
      setplot const
      if vt > vtlo
        let kv = 1e-6*f0/(2*1e-12)*abs($ctmp - cprev)*1e-15/(vteff - vtprev)
        if kv > kvco_max
          let kvco_max = kv
        end
      else
        let cfirst = $ctmp
      end
      let cprev = $ctmp
      let vtprev = vteff
      if $ctmp < cmin
        let cmin = $ctmp
      end
      if $ctmp > cmax
        let cmax = $ctmp
      end
      destroy all
      let vt = vt + 0.05
    end
    let kvco_mean = 1e-6*f0/(2*1e-12)*abs(cprev - cfirst)*1e-15/(vthi - vtlo)
    let ratio = cmax/cmin
    echo "c_ls_sw{$swname}_cm{$cmname}_min_ff = $&cmin"
    echo "c_ls_sw{$swname}_cm{$cmname}_max_ff = $&cmax"
    echo "c_ls_sw{$swname}_cm{$cmname}_ratio = $&ratio"
    echo "kvco_sw{$swname}_cm{$cmname}_max_mhz_v = $&kvco_max"
    echo "kvco_sw{$swname}_cm{$cmname}_mean_mhz_v = $&kvco_mean"
    if $swing > 0.7
      if $cm > 0.59
        if $cm < 0.61
          let kvco_ref = kvco_max
        end
      end
    end
  end
end

* well filter pole, from vtune through the 1 kohm source
alter vp dc = 0.6
alter vn dc = 0.6
alter vct dc = 0.6
alter vsrc dc = 0.6
alter vp acmag = 0
alter vn acmag = 0
alter vsrc acmag = 1
ac dec 50 1e5 1e9
meas ac well_pole_hz when vdb(xdut.w)=-3.0103
let fp = well_pole_hz
let well_tau_ns = 1e9/(2*pi*fp)
let fpm = 1e-6*fp
echo "well_pole_mhz = $&fpm"
echo "well_tau_ns = $&well_tau_ns"

* fm noise of the well, rw and the 1 kohm source, at 1 mhz offset
noise v(xdut.w, ct) vsrc lin 1 1e6 1e6
setplot noise1
let well_noise_1mhz = onoise_spectrum
let nv = 1e9*well_noise_1mhz
echo "well_noise_1mhz_nv = $&nv"
let lwell = 10*log10((const.kvco_ref*1e6)^2*well_noise_1mhz^2/(2*1e12))
let lwell360 = 10*log10((360e6)^2*well_noise_1mhz^2/(2*1e12))
echo "l_well_1mhz_dbc = $&lwell"
echo "l_well_1mhz_at360_dbc = $&lwell360"
.endc
.end
