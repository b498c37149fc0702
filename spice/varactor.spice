.subckt varactor tp tn vtune ct vss

* varicaps, two mirrored pairs
* sg13_hv_svaricap_tlevc is the kit's sg13_hv_svaricap with tlevc = 1 on its well diode, made by make models.
* The kit's own well diode (vj = 0.1 V) scales to a negative junction potential above about 60 C in ngspice.
xvar1 tp w tn vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; four of these give about 115 fF of swing, l=0.5u for q
xvar2 tn w tp vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; mirror of xvar1 so tp and tn see the same gate and fringe load
xvar3 tp w tn vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; as xvar1
xvar4 tn w tp vss sg13_hv_svaricap_tlevc w=9.74u l=0.5u Nx=8   ; as xvar2

* fixed part of the window
xfix1 tp tn cap_cmim w=7.2u l=7.2u   ; 79 fF, with xfix2 lifts the varicaps' 290 fF floor and sets the band's centre
xfix2 tn tp cap_cmim w=7.2u l=7.2u   ; reversed so each tank node carries one bottom plate

* well filter
xrw vtune w vss rppd w=2u l=3.5u   ; 0.5 kohm, so that with the loop filter's 1 kohm the well's fm noise stays near -119 dBc/Hz at 1 MHz
xcw1 w ct cap_cmim w=56u l=56u   ; 4.7 pF, four in parallel with the varicaps' well give a 30 ns time constant and a 5.3 MHz pole
xcw2 w ct cap_cmim w=56u l=56u   ; as xcw1, one plate would pass the kit's 8 pF limit
xcw3 w ct cap_cmim w=56u l=56u   ; as xcw1
xcw4 w ct cap_cmim w=56u l=56u   ; as xcw1

.ends varactor
