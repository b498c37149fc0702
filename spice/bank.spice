.subckt bank tp tn ct b0 b1 b2 vdd vss

* off plates at the centre tap
* An off bit's plates carry about 0.74 of the tank swing, so they are held at ct, the tank's common mode,
* to keep the switch within 1.5 V of its grounded gate and bulk. ct also supplies their charge when a bit
* switches off, which a divider could not do without a large drop.

* lsb drive
* With the bit on, xd0l and xd0r hold the plates at vss, and the 25 kohm resistors take pb0 there too.
xn0a n0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; static pin, minimum size
xp0a n0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; twice the nmos for a centred trip point
xn0b g0 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; lsb gate is light
xp0b g0 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; as xp0a
xn0d pb0 n0 ct vss sg13_lv_nmos w=2u l=0.13u   ; plates to ct with the bit off, an nmos because ct leaves a pmos little overdrive at ss

* lsb, 61 ff on
xc0p tp l0 cap_cmim w=8.97u l=8.97u   ; 122 ff, two in series give 61 ff on; top plates face the tank on both sides, so the bottom plates' substrate load sits on the switch nodes alike
xc0n tn r0 cap_cmim w=8.97u l=8.97u   ; as xc0p
xs0 l0 g0 r0 vss sg13_lv_nmos w=80u l=0.13u ng=40   ; 8 ohm on, and its off load sets 16 ff off for a 45 ff step on the schematic (25 ff off, 36 ff step as drawn)
xd0l l0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; pulls the plate down fast, small to keep the off load low
xd0r r0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as xd0l
xr0l l0 pb0 vss rppd w=0.5u l=48u   ; 25 kohm, large against the tank's 300 ohm
xr0r r0 pb0 vss rppd w=0.5u l=48u   ; as xr0l

* bit 1 drive
xn1a n1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as the lsb drive
xp1a n1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; as the lsb drive
xn1b g1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as the lsb drive
xp1b g1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; as the lsb drive
xn1d pb1 n1 ct vss sg13_lv_nmos w=2u l=0.13u   ; as xn0d

* bit 1, 122 ff on
xc1pa tp l1 cap_cmim w=8.97u l=8.97u   ; unit plates repeated for ratio matching
xc1pb tp l1 cap_cmim w=8.97u l=8.97u   ; unit plate
xc1na tn r1 cap_cmim w=8.97u l=8.97u   ; unit plate
xc1nb tn r1 cap_cmim w=8.97u l=8.97u   ; unit plate
xs1 l1 g1 r1 vss sg13_lv_nmos w=160u l=0.13u ng=80   ; twice the lsb, same q
xd1l l1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as xd0l
xd1r r1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as xd0l
xr1l l1 pb1 vss rppd w=0.5u l=48u   ; as xr0l
xr1r r1 pb1 vss rppd w=0.5u l=48u   ; as xr0l

* msb drive
xn2a n2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as the lsb drive
xp2a n2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; as the lsb drive
xn2b g2 n2 vss vss sg13_lv_nmos w=1u l=0.13u   ; doubled to drive the msb gate
xp2b g2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u   ; doubled to drive the msb gate
xn2d pb2 n2 ct vss sg13_lv_nmos w=2u l=0.13u   ; as xn0d

* msb, 244 ff on
xc2pa tp l2 cap_cmim w=8.97u l=8.97u   ; unit plate
xc2pb tp l2 cap_cmim w=8.97u l=8.97u   ; unit plate
xc2pc tp l2 cap_cmim w=8.97u l=8.97u   ; unit plate
xc2pd tp l2 cap_cmim w=8.97u l=8.97u   ; unit plate
xc2na tn r2 cap_cmim w=8.97u l=8.97u   ; unit plate
xc2nb tn r2 cap_cmim w=8.97u l=8.97u   ; unit plate
xc2nc tn r2 cap_cmim w=8.97u l=8.97u   ; unit plate
xc2nd tn r2 cap_cmim w=8.97u l=8.97u   ; unit plate
xs2 l2 g2 r2 vss sg13_lv_nmos w=320u l=0.13u ng=160   ; four times the lsb, 2.1 ohm against the 5 ohm limit
xd2l l2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as xd0l
xd2r r2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as xd0l
xr2l l2 pb2 vss rppd w=0.5u l=48u   ; as xr0l
xr2r r2 pb2 vss rppd w=0.5u l=48u   ; as xr0l

.ends bank
