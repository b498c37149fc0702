bazlc tuning: every band code at one end of vtune
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=0 code1=0 code0=0 ton=0.1n
.include tune_end.spice
.include benches/harness.spice

ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1
option method=trap reltol=1e-4
save v(xdut.tp) v(xdut.tn)
let high = @vdd[dc]
set high = "$&high"
let vt = @vtn[dc]
set vt = "$&vt"

* codes in chains that switch bits on
* A bit switched on settles in a few ns. A bit switched off settles with its plates' 25 kohm bias,
* about 18 ns, so each off step gets 75 ns. The well needs 250 ns after enable.
alter @vb0[pwl] = [ 0 0 265n 0 265.1n $high 340n $high 340.1n 0 535n 0 535.1n $high 1 $high ]
alter @vb1[pwl] = [ 0 0 290n 0 290.1n $high 450n $high 450.1n 0 1 0 ]
alter @vb2[pwl] = [ 0 0 315n 0 315.1n $high 340n $high 340.1n 0 425n 0 425.1n $high 1 $high ]
tran 5p 560n 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)

* ten ns windows that end at each change
set codes = ( 0 1 3 7 2 6 4 5 )
set ends = ( 265 290 315 340 425 450 535 560 )
shell rm -f tune.txt
foreach word 1 2 3 4 5 6 7 8
  let stop = $ends[$word] * 1n
  let start = stop - 10n
  meas tran ta when vdiff=0 rise=1 from=$&start
  meas tran tb when vdiff=0 rise=41 from=$&start
  if not (tb < stop)
    echo "fewer than 41 cycles in the window ending at $ends[$word] ns, stopping"
    quit 1
  end
  let f = 40/(tb-ta)/1e9
  let c = $codes[$word]
  let c2 = floor(c / 4)
  let c1 = floor(c / 2) - 2 * c2
  let c0 = c - 2 * floor(c / 2)
  echo "point $&c2 $&c1 $&c0 $vt $&f" >> tune.txt
end
.endc
.end
