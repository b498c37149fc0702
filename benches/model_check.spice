bazlc model check: the whole oscillator at two band codes, one after the other, at one vtune
.include spice/bazlc.spice
.include benches/div_load.spice
.include point.spice
.param ton=0.1n
.include benches/harness.spice

ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)
vnow0 now0 0 dc {code0*vdd}
vnow1 now1 0 dc {code1*vdd}
vnow2 now2 0 dc {code2*vdd}
vnext0 next0 0 dc {next0*vdd}
vnext1 next1 0 dc {next1*vdd}
vnext2 next2 0 dc {next2*vdd}

.control
set num_threads=1
option method=trap reltol=1e-4
save v(xdut.tp) v(xdut.tn)

* the second code switches bits on only, which settle in a few ns
foreach bit 0 1 2
  let now = @vnow{$bit}[dc]
  let level = @vnext{$bit}[dc]
  alter @vb{$bit}[pwl] = [ 0 $&now 265n $&now 265.1n $&level 1 $&level ]
end
tran 5p 290n 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)

* ten ns windows, from 255 ns after enable and 15 ns after the change
shell rm -f check.txt
foreach stop 265 290
  let tstop = $stop * 1n
  let tstart = tstop - 10n
  meas tran ta when vdiff=0 rise=1 from=$&tstart
  meas tran tb when vdiff=0 rise=41 from=$&tstart
  if not (tb < tstop)
    echo "fewer than 41 cycles in the window ending at $stop ns, stopping"
    quit 1
  end
  let f = 40/(tb-ta)
  echo "window $stop $&f" >> check.txt
end
.endc
.end
