.subckt varactor tp tn vtune ct vss

* varicaps, mirrored pair
* sg13_hv_svaricap_tlevc is the kit's sg13_hv_svaricap with tlevc = 1 on its well diode, made by make models.
* The kit's own well diode (vj = 0.1 V) scales to a negative junction potential above about 60 C in ngspice.
xvar1 tp w tn vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; four of these give about 115 fF of swing, l=0.5u for q
xvar2 tn w tp vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; mirror of xvar1 so tp and tn see the same gate and fringe load
xvar3 tp w tn vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; as xvar1
xvar4 tn w tp vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; as xvar2

* fixed part of the window
xfix1 tp tn cap_cmim w=6.45u l=6.45u   ; 63 fF, with xfix2 lifts the varicaps' 290 fF floor to 415 fF
xfix2 tn tp cap_cmim w=6.45u l=6.45u   ; reversed so each tank node carries one bottom plate

* well filter
xrw vtune w vss rppd w=1u l=5.6u   ; 1.5 kohm keeps the well's fm noise near -118 dbc/hz at 1 mhz
xcw1 w ct cap_cmim w=56u l=56u   ; 4.7 pf, with xcw2 and the varicaps' own 0.9 pf a 30 ns time constant at ss
xcw2 w ct cap_cmim w=56u l=56u   ; second half of cw, since one plate would pass the kit's 8 pf limit

.ends varactor
