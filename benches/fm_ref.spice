bazlc tail-tone fm: the nmos-only reference core
.include benches/div_load.spice
.include benches/ref_core.spice
.param code2=1 code1=0 code0=0 ton=0.1n
.option rshunt=1e10
vaux aux 0 {vdd}
.include benches/ref_harness.spice

ikr rn rp pulse(0 200u 0.2n 50p 50p 0.2n 1)

* the same tone into the reference's tail
.param tone=150u
itr rtail 0 dc 0 sin(0 {tone} 20meg 0)
.include fm_params.spice

.control
set num_threads=1
option method=trap reltol=1e-4
save v(rp) v(rn)
tran 5p 450n 0 5p
write fm_ref.raw v(rp) v(rn)
.endc
.end
