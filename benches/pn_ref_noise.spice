bazlc phase noise: tank resistance and noise densities of the nmos-only reference core at its operating point
.include benches/div_load.spice
.include benches/ref_core.spice
.param code2=1 code1=0 code0=0 ton=1n

* The reference runs without the harness's oscillator, whose disabled core costs far more cpu than the reference.
.option rshunt=1e10
vaux aux 0 {vdd}
.include benches/ref_harness.spice

* ac inputs, each set to 1 A only for its own run
iin rn rp dc 0 ac 0
iq qn qp dc 0 ac 0
iwell 0 xref.xvar.w dc 0 ac 0

* passive tank: a copy of the reference with its tail held at vdd, so that its pair is off
* Every pin of the copy comes from a source of its own, so that none of its noise reaches the reference.
xq qp qn qtail qiref qen qb0 qb1 qb2 qtune qsup 0 ref_core
vqsup qsup 0 {vdd}
vqtail qtail 0 {vdd}
iqref qsup qiref {iref_ref}
vqen qen 0 {vdd}
vqb0 qb0 0 {code0*vdd}
vqb1 qb1 0 {code1*vdd}
vqb2 qb2 0 {code2*vdd}
vqtune qtune 0 {vtune_ref}

* tail block copy, output held at the reference's tail voltage
xtail2 t2out t2nbias t2vbn t2iref aux aux 0 tail
it2ref aux t2iref {iref_ref}
rt2ref aux t2iref 1meg
ct2ref t2iref 0 1p
vt2hold t2out 0 dc 0.7 ac 1
hsense t2sense 0 vt2hold 1

* copy of the reference with its pair's drains and source held at the operating point
xc cp cn ctail ciref cen qb0 qb1 qb2 qtune csup 0 ref_core
vcp cp 0 dc 0 ac 1
vcn cn 0 dc 0
vctail ctail 0 dc 0
vcsup csup 0 {vdd}
icref csup ciref {iref_ref}
vcen cen 0 {vdd}
hcsense csense 0 vcp 1

.control
set num_threads=1
let high = @vdd2[dc]
alter @ven2[pwl] = [ 0 $&high 1 $&high ]

* copies held at the operating point
op
alter vt2hold dc = v(rtail)
alter vcp dc = v(rp)
alter vcn dc = v(rn)
alter vctail dc = v(rtail)
alter vcsup dc = v(vdd2)
op
write pn_ref_noise_op.raw v(rp) v(rn) v(rtail) v(t2out) v(cp) v(ctail) v(en2) v(vdd2) v(xref.nbias)

* loaded tank
alter @iq[acmag] = 1
ac lin 201 4g 6g
write pn_ref_noise_tank.raw v(qp) v(qn)
alter @iq[acmag] = 0

* oscillator impedance and noise across the tank
alter @iin[acmag] = 1
ac lin 201 4g 6g
write pn_ref_noise_z.raw v(rp) v(rn)
noise v(rp,rn) iin lin 201 4g 6g
setplot previous
write pn_ref_noise_sv.raw onoise_spectrum
alter @iin[acmag] = 0

* slow noise at the two offsets
alter @iwell[acmag] = 1
noise v(xref.xvar.w) iwell dec 1 100k 1meg
setplot previous
write pn_ref_noise_well.raw onoise_spectrum
alter @iwell[acmag] = 0
noise v(t2sense) vt2hold dec 1 100k 1meg
setplot previous
write pn_ref_noise_tail.raw onoise_spectrum

* drain current noise of every device on tp, by device
* The plot is written whole and in ascii, because the kit's devices give two of their noise sources one name.
noise v(csense) vcp dec 1 100k 1meg 1
setplot previous
set filetype=ascii
write pn_ref_noise_devices.raw
.endc
.end
