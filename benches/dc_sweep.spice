bazlc core: quasi-static dc sweep about each trim code's oscillating averages
* dc_point.spice gives each code's tank common mode and tail node, vbn and the coupling ratio
.include dc_point.spice
.option rshunt=1e10

vdd vdd 0 {vdd}
vdrv drv 0 0
vbn sbn 0 {vbn}

* one copy of the core for each trim code, every rf-grounded node held
* tp and tn move by plus and minus half the drive about the common mode, the coupled gates by the coupling ratio.
.subckt swept cm tail t0 t1 drv sbn vdd alpha=0.87
xsw sp sn tail sbn t0 t1 vdd 0 core
etp dp cm drv 0 0.5
etn dn cm drv 0 -0.5
vmp dp sp 0
vmn dn sn 0
eg1 xsw.gn1 sbn drv 0 {-alpha/2}
eg2 xsw.gn2 sbn drv 0 {alpha/2}
.ends swept

vcm0 cm0 0 {cm0}
vcm1 cm1 0 {cm1}
vcm2 cm2 0 {cm2}
vcm3 cm3 0 {cm3}
vtl0 tl0 0 {tail0}
vtl1 tl1 0 {tail1}
vtl2 tl2 0 {tail2}
vtl3 tl3 0 {tail3}
xc0 cm0 tl0 0 0 drv sbn vdd swept alpha={alpha}
xc1 cm1 tl1 vdd 0 drv sbn vdd swept alpha={alpha}
xc2 cm2 tl2 0 vdd drv sbn vdd swept alpha={alpha}
xc3 cm3 tl3 vdd vdd drv sbn vdd swept alpha={alpha}

.control
set num_threads=1
dc vdrv -0.8 0.8 0.01
write dc_sweep.raw v(drv) i(v.xc0.vmp) i(v.xc1.vmp) i(v.xc2.vmp) i(v.xc3.vmp)
.endc
.end
