.subckt buffer tp tn outp outn nbias en vdd vss

* input coupling
* The bottom plate (MINUS) faces the gate, so its substrate capacitance sits behind the series cap and not on the tank.
xcp tp gp cap_cmim w=6u l=6u    $ 55 fF against about 35 fF at the gate, 0.6 of the tank swing gets through
xcn tn gn cap_cmim w=6u l=6u    $ same as xcp

* gate bias
xrbp gp bias vss rppd w=0.5u l=38u     $ 20 kohm, 30 times the coupling reactance at 4.8 GHz
xrbn gn bias vss rppd w=0.5u l=38u     $ same as xrbp
xrtop vdd bias vss rppd w=0.5u l=6u    $ 3.3 kohm over 23.5 kohm puts the gates at 0.88 vdd, 0.1 V over the tail's vdsat at ss
xrbot bias dsw vss rppd w=0.5u l=45u   $ 23.5 kohm, keeps the divider near 45 uA
xmdsw dsw en vss vss sg13_lv_nmos w=1u l=0.13u    $ opens the divider with en low, 45 uA needs no width
xcb bias vss cap_cmim w=20u l=20u    $ 0.6 pF, an AC ground for the common mode of the gates

* pair and loads
xm1 outn gp tail vss sg13_lv_nmos w=16u l=0.13u ng=4    $ about 0.24 V overdrive at 0.7 mA, fully switched by 0.36 V peak at the gates
xm2 outp gn tail vss sg13_lv_nmos w=16u l=0.13u ng=4    $ same as xm1
xrlp vdd outp vss rppd w=2u l=3u    $ 425 ohm, 0.3 V drop keeps the output common mode near 0.85 V at ss for the divider's clock pair
xrln vdd outn vss rppd w=2u l=3u    $ same as xrlp

* switched tail
* The switch sits at the mirror's drain so that enable does not pull charge out of nbias, which the core's tail shares.
xmt dt nbias vss vss sg13_lv_nmos w=675u l=1u ng=45    $ 15 times the w=45u ng=3 bias diode, 1.5 mA from 100 uA
xmen tail en dt vss sg13_lv_nmos w=150u l=0.13u ng=30    $ about 13 mV on at 1.5 mA, no wider because its leakage sets the off current at ff and 110 C

.ends buffer
