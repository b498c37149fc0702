.subckt tail tail nbias vbn iref en vdd vss

* mirror diode
xmd nbias nbias vss vss sg13_lv_nmos w=45u l=1u ng=3   $ 100 uA near weak inversion, so the mirrors keep a low vdsat; long for matching and low 1/f
xrf iref nbias vss rppd w=1u l=4u b=0                  $ 1 kohm, keeps the pin's capacitance off the mirror gates

* core tail, switched at its drain
xmt dt nbias vss vss sg13_lv_nmos w=1350u l=1u ng=90   $ 30 times the diode, 3 mA
xse tail en dt vss sg13_lv_nmos w=120u l=0.13u ng=20   $ about 5 ohm, 15 mV at 3 mA

* vbn replica
xmb1 pb nbias vss vss sg13_lv_nmos w=45u l=1u ng=3     $ 100 uA copy for the replica
xpd pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2         $ turns the copy around
xpo vbr pb vdd vdd sg13_lv_pmos w=20u l=1u ng=2        $ 100 uA into the replica
xmr vbr vbr sr vss sg13_lv_nmos w=1u l=0.13u ng=1      $ one fifteenth of a core nmos at one fifteenth of its current
xrr sr vss vss rppd w=1u l=11u b=0                     $ 2.9 kohm, holds the replica source and so the tail near 0.3 V

* vbn filter
* vbn carries no dc current, so a 0.5 Mohm series resistor costs nothing and takes the replica's
* noise, which the core turns into fm, down by 30 dB at 1 MHz. it settles in about 50 us after power-up.
xrv vbr vbn vss rhigh w=0.5u l=170u b=0                $ 0.5 Mohm
xcb1 vbn vss cap_cmim w=56u l=56u                      $ 4.7 pF, with xcb2 a 34 kHz pole
xcb2 vbn vss cap_cmim w=56u l=56u                      $ second half of the filter cap
.ends tail
