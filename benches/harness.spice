* bench harness: supplies, reference current, pins and the divider load
.include benches/trim.spice
.option rshunt=1e10

vdd vsup 0 {vdd}
rdd vsup vdd 0.1
vaux aux 0 {vdd}

* reference current, 1 Mohm and 1 pF
iref aux iref 100u
rref aux iref 1meg
cref iref 0 1p

* static pins through 500 ohm
ven enp 0 pwl(0 0 {ton} 0 {ton+100p} {vdd})
ren enp en 500
vb0 b0p 0 pwl(0 {code0*vdd} 1 {code0*vdd})
rb0 b0p b0 500
vb1 b1p 0 pwl(0 {code1*vdd} 1 {code1*vdd})
rb1 b1p b1 500
vb2 b2p 0 pwl(0 {code2*vdd} 1 {code2*vdd})
rb2 b2p b2 500
vt0 t0p 0 pwl(0 {trim0*vdd} 1 {trim0*vdd})
rt0 t0p t0 500
vt1 t1p 0 pwl(0 {trim1*vdd} 1 {trim1*vdd})
rt1 t1p t1 500

* tuning voltage from a loop filter's 1 kohm
* vtstep adds a step for benches that change vtune during a run, and is zero otherwise.
vtn vtunep vtstep dc {vtune}
vtstep vtstep 0 pwl(0 0 1 0)
rtn vtunep vtune 1k

xdut vdd 0 iref en b0 b1 b2 t0 t1 vtune outp outn bazlc
xload outp outn aux 0 div_load
