.subckt core tp tn tail vbn t0 t1 vdd vss

* pmos pair
xmp1 tp tn vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16   $ 1.5 mA at about 0.6 V source-gate, so the tank sits near 0.6 V
xmp2 tn tp vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16   $ matches xmp1

* balance trim, lsb pair
xmt0a tp tn st0 vdd sg13_lv_pmos w=6u l=0.13u ng=1    $ about 6% of the pmos pair per step
xmt0b tn tp st0 vdd sg13_lv_pmos w=6u l=0.13u ng=1    $ matches xmt0a
xms0 st0 t0b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2  $ twice the pair width keeps its drop small
xit0p t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ static, minimum size
xit0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ static, minimum size

* balance trim, msb pair
xmt1a tp tn st1 vdd sg13_lv_pmos w=12u l=0.13u ng=2   $ twice the lsb pair
xmt1b tn tp st1 vdd sg13_lv_pmos w=12u l=0.13u ng=2   $ matches xmt1a
xms1 st1 t1b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4  $ twice the pair width keeps its drop small
xit1p t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ static, minimum size
xit1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ static, minimum size

* nmos pair, gates coupled through mim and biased from vbn
* the pair is in triode at every trough, and that channel capacitance grows with the swing.
* it is kept narrow because the tail current moves the swing, which makes this capacitance the main tail-tone fm path.
xmn1 tp gn1 tail vss sg13_lv_nmos w=15u l=0.13u ng=3   $ still switches the whole tail current on the coupled swing, with little triode capacitance
xmn2 tn gn2 tail vss sg13_lv_nmos w=15u l=0.13u ng=3   $ matches xmn1
xcc1 tn gn1 cap_cmim w=12u l=12u                       $ 0.22 pF, about 0.87 of the swing reaches the smaller gate
xcc2 tp gn2 cap_cmim w=12u l=12u                       $ matches xcc1
xrb1 vbn gn1 vss rppd w=0.5u l=20u b=0                 $ 10 kohm, settles the coupling in about 2 ns
xrb2 vbn gn2 vss rppd w=0.5u l=20u b=0                 $ matches xrb1

* fixed tank capacitance
xcf1 tp tn cap_cmim w=5u l=5u                          $ 38 fF, with xcf2 gives back what the narrower nmos pair shed, so the band stays put
xcf2 tn tp cap_cmim w=5u l=5u                          $ reversed so each tank node carries one bottom plate
.ends core
