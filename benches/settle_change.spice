bazlc frequency settling after a band or trim change
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=1 code1=0 code0=1 vtune={vdd/2} ton=5n change=0
.include benches/harness.spice

inoise xdut.tp xdut.tn dc 0 trrandom(1 10p 0 1.7u 0)
vchange which 0 dc {change}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.tp) v(xdut.tn)

* change 0 switches band bit 0 off (code 5 to 4), change 1 takes trim from 3 to 0, both at 305 ns
let high = @vdd[dc]
if @vchange[dc] < 0.5
  alter @vb0[pwl] = [ 0 $&high 305n $&high 305.1n 0 1 0 ]
else
  alter @vt0[pwl] = [ 0 $&high 305n $&high 305.1n 0 1 0 ]
  alter @vt1[pwl] = [ 0 $&high 305n $&high 305.1n 0 1 0 ]
end
tran 5p 1.01u 0 5p
let vdiff = v(xdut.tp) - v(xdut.tn)

foreach after 25 50 75 100 150 250 700
  let from = 305n + $after * 1n
  meas tran ta when vdiff=0 rise=1 from=$&from
  meas tran tb when vdiff=0 rise=21 from=$&from
  let f = 20/(tb-ta)/1e9
  echo "f_{$after}ns_ghz = $&f"
end
.endc
.end
