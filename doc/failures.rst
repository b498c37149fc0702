Design failures
===============

Each note gives what failed, the run that showed it, the cause and the fix. Figures are from the schematic unless a note says otherwise.

Enable switch at the mirror's source
------------------------------------

With the enable switch in series with the tail mirror's source, as first planned, the whole oscillator at tt drew 0.42 mA 60 ns after enable and did not oscillate (``typ``, first cut). While en was low the mirror's source floated up, and closing the switch pulled it to ground through the 13 pF gate-source capacitance of the 900 um mirror, which dragged the shared gate line (nbias) from 0.37 V to 0.25 V. The 2 kohm noise filter in the gate line then held it there for hundreds of nanoseconds. The switch now sits between the core's tail node and the mirror's drain, in both the tail and the buffer, and the filter resistor was moved to the iref pin side of the diode, so the gate line is driven by the diode alone (about 8 ns with 20 pF). A smaller kick remains, because the mirror leaves triode when enabled, and the supply current settles about 20 ns after enable.

Tail headroom with the replica at 0.2 V
---------------------------------------

With the vbn replica holding its source at 0.2 V, the tail mirror at tt kept only 15 mV above its saturation voltage and gave 2.72 mA instead of 3 mA (``.op`` of core and tail). The mirror runs near weak inversion, where Vdsat does not fall below about 0.15 V at this current density. The replica resistor was raised to 2.4 kohm, which holds the tail node near 0.24 V and leaves 40 to 55 mV of margin at tt and ss and about 30 mV at ff. The mirror still gives about 2.8 mA, because its drain sits lower than the diode's.

Kit varicap above 60 C
----------------------

Every bench with the varactor stopped at ff (110 C) with NaN in AC and "timestep too small" in transient on the varicap's well diode. The kit's sg13_hv_svaricap models that diode with vj = 0.1 V, and ngspice's default junction temperature scaling drives the junction potential below zero above about 60 C. ``make models`` writes build/models/svaricap_tlevc.lib, the kit's subcircuit with ``tlevc = 1`` on that one diode and the name sg13_hv_svaricap_tlevc, and the varactor cell uses it at every corner. The file is made from the kit at build time and is not committed.

Varactor range and sub-band overlap
-----------------------------------

The kit varicap alone varies by about 1.4 over the tuning window with the swing on it, and the first cell (two devices of Nx = 10 with 235 fF of fixed MIM) spanned only 73 fF. With a 45 fF LSB step at tt, ``tune`` at ss showed a gap of 7 MHz between adjacent sub-bands. The cell now uses four devices of Nx = 8 with 127 fF of fixed MIM, which spans about 115 fF. At ss the smallest overlap is now 55 MHz, and Kvco rises from about 200 to about 300 MHz/V, which is still inside the 360 MHz/V that the phase-noise budget assumes. Fixed MIM stays in the varactor cell, against the plan's "no fixed MIM", because the varicap's own ratio is too large for the 415 to 490 fF window.
