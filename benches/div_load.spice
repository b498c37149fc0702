.subckt div_load inp inn vdd vss

* wiring from the macro's pins to the divider, about 150 um
cwp inp vss 15f
cwn inn vss 15f

* clock pair of the first latch
xm1 d1p inp s1 vss sg13_lv_nmos w=8u l=0.13u ng=2    $ steers the 0.5 mA latch tail on about 0.25 V of clock
xm2 d1n inn s1 vss sg13_lv_nmos w=8u l=0.13u ng=2    $ same as xm1
xr1p vdd d1p vss rppd w=1u l=2u    $ 590 ohm, near the low impedance of the latch pairs' sources
xr1n vdd d1n vss rppd w=1u l=2u    $ same as xr1p
xmt1 s1 nb vss vss sg13_lv_nmos w=10u l=0.5u ng=2    $ 5 times the bias diode

* clock pair of the second latch, opposite phase
xm3 d2p inn s2 vss sg13_lv_nmos w=8u l=0.13u ng=2    $ same as xm1
xm4 d2n inp s2 vss sg13_lv_nmos w=8u l=0.13u ng=2    $ same as xm1
xr2p vdd d2p vss rppd w=1u l=2u    $ same as xr1p
xr2n vdd d2n vss rppd w=1u l=2u    $ same as xr1p
xmt2 s2 nb vss vss sg13_lv_nmos w=10u l=0.5u ng=2    $ same as xmt1

* tail bias
xrb vdd nb vss rppd w=0.5u l=10u    $ 5.3 kohm, about 100 uA into the diode at tt
xmb nb nb vss vss sg13_lv_nmos w=2u l=0.5u    $ bias diode, 1/5 of each tail

.ends div_load
