bazlc tuning: every band code at both ends of vtune
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=0 code1=0 code0=0 vtune=0.2 ton=0.1n
.include benches/harness.spice

ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.tp) v(xdut.tn)
let high = @vdd[dc]
set high = $&high
let top = high - 0.2
set top = $&top
shell rm -f tune.txt

foreach c2 0 1
  foreach c1 0 1
    foreach c0 0 1
      foreach vt 0.2 $top
        let h = $high
        let x = $c2 * h
        alter vb2 dc = $&x
        let x = $c1 * h
        alter vb1 dc = $&x
        let x = $c0 * h
        alter vb0 dc = $&x
        alter vtn dc = $vt
        tran 5p 30n 0 5p
        let vdiff = v(xdut.tp) - v(xdut.tn)
        meas tran ta when vdiff=0 rise=1 from=18n
        meas tran tb when vdiff=0 rise=41 from=18n
        let f = 40/(tb-ta)/1e9
        echo "point $c2 $c1 $c0 $vt $&f" >> tune.txt
      end
    end
  end
end
.endc
.end
