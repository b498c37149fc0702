* operating point of the reference
* The reference's tail node sits near 0.7 V against the core's 0.13 V while oscillating, and the tail mirror gives about 6% more current there, so its reference current is cut to 81 uA to match the core's tail current within 2.5% at every corner.
.param iref_ref=81u
* vdd - 0.1 V puts the varicaps 0.1 V gate over well, close to the core's bias at vdd/2, so both sit on the same part of the c-v curve and tune at a similar slope.
.param vtune_ref={vdd-0.1}

.subckt ref_coil tp tn ct
* 1 nH halves, each with 3.016 ohm so wL/R = 10 at 4.8 GHz
lp tp ap 1n
rp ap ct 3.016
ln tn an 1n
rn an ct 3.016
.ends ref_coil

.subckt ref_varactor tp tn vtune ct vss

* varicaps, mirrored pair
xvar1 tp w tn vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   $ half the cell's four devices, same plate, l and nx
xvar2 tn w tp vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   $ mirror of xvar1

* fixed part
xfix1 tp tn cap_cmim w=4.2u l=4.2u   $ 27 ff, half the cell's plate less the pair's extra capacitance
xfix2 tn tp cap_cmim w=4.2u l=4.2u   $ reversed, one bottom plate on each node

* well filter
xrw vtune w vss rppd w=1u l=11.2u   $ 3.0 kohm, twice the cell's so that the halved cw keeps its pole
xcw w ct cap_cmim w=56u l=56u   $ 4.7 pf, half the cell's cw

.ends ref_varactor

.subckt ref_bank tp tn b0 b1 b2 vdd vss

* lsb drive
xn0a n0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ static pin, minimum size
xp0a n0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos for a centred trip point
xn0b g0 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xn0a
xp0b g0 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as xp0a

* lsb, 30 ff on
xc0p tp l0 cap_cmim w=6.34u l=6.34u   $ 61 ff, half the bank's unit plate
xc0n r0 tn cap_cmim w=6.34u l=6.34u   $ as xc0p
xs0 l0 g0 r0 vss sg13_lv_nmos w=40u l=0.13u ng=20   $ half the bank's switch, same q on half the capacitance
xd0l l0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ plate pull-down, minimum size
xd0r r0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xd0l
xr0l l0 n0 vss rppd w=0.5u l=48u   $ 25 kohm, large against the tank
xr0r r0 n0 vss rppd w=0.5u l=48u   $ as xr0l

* bit 1 drive
xn1a n1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as the lsb drive
xp1a n1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as the lsb drive
xn1b g1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as the lsb drive
xp1b g1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as the lsb drive

* bit 1, 61 ff on
xc1pa tp l1 cap_cmim w=6.34u l=6.34u   $ unit plate
xc1pb tp l1 cap_cmim w=6.34u l=6.34u   $ unit plate
xc1na r1 tn cap_cmim w=6.34u l=6.34u   $ unit plate
xc1nb r1 tn cap_cmim w=6.34u l=6.34u   $ unit plate
xs1 l1 g1 r1 vss sg13_lv_nmos w=80u l=0.13u ng=40   $ twice the lsb switch
xd1l l1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xd0l
xd1r r1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xd0l
xr1l l1 n1 vss rppd w=0.5u l=48u   $ as xr0l
xr1r r1 n1 vss rppd w=0.5u l=48u   $ as xr0l

* msb drive
xn2a n2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as the lsb drive
xp2a n2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as the lsb drive
xn2b g2 n2 vss vss sg13_lv_nmos w=1u l=0.13u   $ doubled for the msb gate, as in the bank
xp2b g2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ doubled for the msb gate, as in the bank

* msb, 122 ff on
xc2pa tp l2 cap_cmim w=6.34u l=6.34u   $ unit plate
xc2pb tp l2 cap_cmim w=6.34u l=6.34u   $ unit plate
xc2pc tp l2 cap_cmim w=6.34u l=6.34u   $ unit plate
xc2pd tp l2 cap_cmim w=6.34u l=6.34u   $ unit plate
xc2na r2 tn cap_cmim w=6.34u l=6.34u   $ unit plate
xc2nb r2 tn cap_cmim w=6.34u l=6.34u   $ unit plate
xc2nc r2 tn cap_cmim w=6.34u l=6.34u   $ unit plate
xc2nd r2 tn cap_cmim w=6.34u l=6.34u   $ unit plate
xs2 l2 g2 r2 vss sg13_lv_nmos w=160u l=0.13u ng=80   $ four times the lsb switch
xd2l l2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xd0l
xd2r r2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xd0l
xr2l l2 n2 vss rppd w=0.5u l=48u   $ as xr0l
xr2r r2 n2 vss rppd w=0.5u l=48u   $ as xr0l

* fixed part
xcfa tp tn cap_cmim w=3.2u l=3.2u   $ 15 fF, with xcfb keeps the reference's band on the core's (char_ref)
xcfb tn tp cap_cmim w=3.2u l=3.2u   $ reversed, one bottom plate on each node

.ends ref_bank

.subckt ref_core tp tn tail iref en b0 b1 b2 vtune vdd vss

* cross-coupled pair
xm1 tp tn tail vss sg13_lv_nmos w=96u l=0.13u ng=16   $ -gm/2 near 7.9 mS against the 2.0 mS loaded tank, the core's start-up margin
xm2 tn tp tail vss sg13_lv_nmos w=96u l=0.13u ng=16   $ matches xm1

* tail, tank and load
xtail tail nbias vbn iref en vdd vss tail
xcoil tp tn vdd ref_coil
xvar tp tn vtune vdd vss ref_varactor
xbank tp tn b0 b1 b2 vdd vss ref_bank
xbuf tp tn outp outn nbias en vdd vss buffer
xload outp outn vdd vss div_load

* amplitude trim
* The pair's own capacitance stands in for most of the core's fixed capacitance, so no MIM is added here and the varactor's fixed plates are trimmed instead.
xtrim tp tn vss rppd w=1u l=17.5u   $ 4.6 kohm brings the swing within 5% of the core's at equal tail current

* estimated wire loads
cwtp tp vss 40f
cwtn tn vss 40f
cwtail tail vss 40f
cwop outp vss 15f
cwon outn vss 15f

.ends ref_core
