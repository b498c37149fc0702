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

Every bench with the varactor stopped at ff (110 C) with NaN in AC and "timestep too small" in transient on the varicap's well diode. The kit's sg13_hv_svaricap models that diode with vj = 0.1 V, and ngspice's default junction temperature scaling drives the junction potential below zero above about 60 C. ``make models`` writes build/models/svaricap_tlevc.lib, the kit's subcircuit with ``tlevc = 1`` on that one diode, and both cores use it at every corner (under which names is told in the note on LVS below). The file is made from the kit at build time and is not committed.

Varactor range and sub-band overlap
-----------------------------------

The kit varicap alone varies by about 1.4 over the tuning window with the swing on it, and the first cell (two devices of Nx = 10 with 235 fF of fixed MIM) spanned only 73 fF. With a 45 fF LSB step at tt, ``tune`` at ss showed a gap of 7 MHz between adjacent sub-bands. The cell now uses four devices of Nx = 8 with 127 fF of fixed MIM, which spans about 115 fF. At ss the smallest overlap is now 55 MHz, and Kvco rises from about 200 to about 300 MHz/V, which is still inside the 360 MHz/V that the phase-noise budget assumes. Fixed MIM stays in the varactor cell, against the plan's "no fixed MIM", because the varicap's own ratio is too large for the 415 to 490 fF window.

Phase noise of the first cut
----------------------------

The first phase-noise estimate (``pn``) was -104.3, -106.8 and -105.1 dBc/Hz at tt, ss and ff, against the specification's -107 dBc/Hz. The largest term was the vbn bias (-105.8 dBc/Hz at tt): the replica's noise reached the NMOS gates through a 3 kohm node with 1.9 pF, a pole near 27 MHz, and the first core turned vbn into frequency at -220 MHz/V. vbn draws no DC current, so a 0.5 Mohm rhigh resistor with 9.4 pF now filters it at 34 kHz (-126 dBc/Hz), and the narrow NMOS pair later cut that sensitivity to about -8 MHz/V. The well term (-116.6 dBc/Hz) then limited the stretch row, so Rw was cut from 1.5 to 0.5 kohm and Cw raised from 9.4 to 18.8 pF, which keeps the 30 ns time constant and a 5.3 MHz pole and gives -118.8 dBc/Hz.

Tail-tone FM of the first core
------------------------------

The first core (NMOS pair 60 um, 0.86 pF coupling caps) gave a 20 MHz tail-tone sideband of -19.8 dBc at tt against -15.0 dBc for the NMOS-only reference, a rejection of 4.8 dB where the specification asks for 10 dB (``fm``). The plan expected the varactor to be the main path, but with the varicaps replaced by an equal fixed MIM the sideband was 3 dB worse (-16.9 dBc), so the core itself dominates. Splitting the core's large-signal capacitance showed that the PMOS side is nearly flat, while the NMOS side rises by about 73 fF per volt of amplitude. Its gates sit at vbn, above the tank common mode, and carry 0.9 of the swing, so the pair is in triode through every trough and its channel capacitance appears across the tank. The tail current moves the amplitude by about 140 mV/mA, and with it this capacitance. The trim code, Rb and a lower tail current each changed the sideband by less than 1.5 dB.

The NMOS pair was narrowed to 15 um, with 0.22 pF coupling caps and the vbn replica scaled to match, and a 76 fF fixed MIM across the tank restores the band. The pair's large-signal conductance is set by the tail current and barely changes with width, while its triode capacitance scales with width. The sideband now reads -37.3, -44.7 and -29.4 dBc at tt, ss and ff, and the rejection is met at every corner (figures in the README).

Tail mirror in triode while oscillating
---------------------------------------

The replica holds the core's tail node at 0.22 to 0.3 V at the operating point, but once the core oscillates the coupled NMOS gates swing by about 0.4 V and the pair rectifies, so the tail node falls until the pair's average current matches the mirror's. ``osc`` shows the mirror's drain near 0.1 V while oscillating and ``tail_margin_v`` negative at every corner, so the mirror runs in shallow triode. Three attempts were run at ss, the worst corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tail_margin_v at ss
     - Rejection at ss
   * - diode 30 um, tail 900 um, replica at 0.25 V
     - -59 mV
     - 12.3 dB
   * - diode 45 um, tail 1350 um, replica at 0.3 V (kept)
     - -50 mV
     - 14.8 dB
   * - as above, replica at 0.4 V
     - -42 mV
     - 12.1 dB
   * - as kept, coupling caps 0.1 pF (0.74 of the swing at the gates)
     - -43 mV
     - not run
   * - as kept, enable switch 240 um
     - -45 mV
     - 18.0 dB (19.8 dB at tt)
   * - as kept, enable switch 240 um and tail 1:27
     - -25 mV
     - 13.8 dB (smallest amplitude 0.705 V)
   * - as kept, PMOS pair 128 um without the core's fixed MIM
     - -47 mV
     - not run
   * - as kept, tail 1:24, the outer 9 fingers of each half as dummies
     - +3 mV
     - 12.7 dB (19.4 dB at tt)
   * - as kept, tail 1:22, the outer 12 fingers of each half as dummies
     - +24 mV
     - -5.8 dB (18.7 dB at tt)

A probe run at ss (code 4, 40 ns, with a temporary deck that was not kept) shows why. At each trough the conducting NMOS has its gate 0.36 V above vbn and its drain at the trough of the tank (0.20 V), so it is deep in triode and ties the tail node to that trough. The tail node averages 0.13 V with little 2f ripple. The switch drops 18 mV, so the mirror's drain averages 0.11 V against a saturation voltage of 0.14 V, and the mirror still delivers 2.57 mA. The swing grows until its troughs reach the level where the mirror starts to lose current, so in this voltage-limited core the mirror's edge of saturation is what limits the amplitude, and the replica and the coupling ratio cannot move it. Raising the replica bought 8 mV of margin and cost 2.7 dB of FM rejection.

The item stays in signoff/pending. The last two rows show the direction: a lower tail current lets the troughs rise, at the cost of amplitude and, through it, the Leeson term. Neither was kept, because the margin stays negative and the tt rejection falls. A stronger PMOS pair hardly raises the tank common mode, because the pair runs near weak inversion. What is left is a mirror with a lower saturation voltage, or accepting the mirror's edge as the amplitude limit and stating it in the datasheet.

The last two rows put the core at the edge of the current-limited regime, where the margin can be positive by construction: the troughs stop short of the mirror's edge because the tail current, not the mirror, sets the swing. Both kept the drawn array's size and centroid by turning the outer fingers into dummies with their gates at vss, and both were run on top of commit 9cfa821 on the extracted core and tail (``signoff sim signoff/bazlc.toml``: osc and fm at every corner, osc at the two crossings, startup and tune at ss, typ and pn at tt, with DRC and LVS of the redrawn tail).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 1:24
     - 1:22
   * - tail_margin_v
     - tt, ss, ff
     - +47, +3, +53 mV
     - +71, +24, +79 mV
   * - tail_margin_v
     - ff at 1.14 V, ss with fast passives
     - -14, -8 mV
     - +9, +13 mV
   * - vdiff_min_v
     - tt, ss, ff
     - 0.704, 0.623, 0.731 V
     - 0.654, 0.569, 0.684 V
   * - rejection_db
     - tt, ss, ff
     - 19.4, 12.7, 16.0 dB
     - 18.7, -5.8, 16.0 dB
   * - t90_ns
     - ss
     - 8.2 ns
     - 8.4 ns
   * - l_1mhz_dbc
     - tt
     - -113.3 dBc/Hz
     - -113.3 dBc/Hz
   * - idd_ma
     - tt
     - 4.07 mA
     - 3.90 mA

At 1:24 the margin is positive at the three corners, only 3 mV at ss, and still negative at the crossings. The phase-noise estimate gains 0.3 dB, because the noise factor falls from 4.6 to 4.2 and the tail term to -122.2 dBc/Hz while the Leeson term loses 0.6 dB with the swing. The tail-tone rejection at tt falls to 19.4 dB, below the stretch row of 20 dB that the design meets at 20.1 dB. At 1:22 the margin is positive at the crossings too, but the rejection at ss falls below the 10 dB row: the core's own sideband rises from -38.5 to -35.3 dBc while the reference's, on the same smaller tail, falls from -25.8 to -41.1 dBc. Neither was kept, and the mirror stays at 1:30.

The margin is therefore out of reach with this core and mirror. In the voltage-limited regime the mirror's edge is what stops the swing, so the margin sits just below zero at every corner whatever the replica or coupling, and the only way above it is less tail current. The window in which that works is narrower than the corners and crossings need: the ratio that clears ss (1:24) already loses the tail-tone stretch row at tt and leaves the crossings negative, and the ratio that clears the crossings (1:22) loses the binding rejection row at ss. A mirror with a lower saturation voltage would widen it, but the mirror already runs near weak inversion, where its saturation voltage stays near 0.14 V. The mirror's edge is the amplitude limit of this design.

Balance out of reach of the trim
--------------------------------

The first dc bench held the tank common mode, the tail node and vbn at the quiescent operating point (0.593, 0.219 and 1.037 V at tt), but while the core oscillates the common mode sits near 0.68 V and the tail node near 0.19 V. Over plus and minus 0.8 V it gave a2/a1 of 0.647 to 0.632 per volt, so a2 never crossed zero inside the trim range. The bench now steps the trim code every 25 ns in one oscillating run, takes each code's own averages of ct and the tail node, and sweeps the core about them, with vbn at the enabled operating point (its 4.7 us filter is still recovering from the enable step in any short run, and at rest no DC flows through the gate resistors).

About each code's own averages, a2/a1 is still positive at every code. To find how far balance lies, the sweep was repeated outside CI at tt on the schematic (decks in build/, not kept), each point with its own oscillating averages from a 70 ns run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ct average
     - Amplitude
     - a2/a1
   * - trim codes 0 to 3 as built
     - 0.678 to 0.692 V
     - 0.855 to 0.867 V
     - 0.477 to 0.457 /V
   * - ideal current into ct of 0.5, 1.0, 1.5, 2.0 and 2.5 mA (code 1)
     - 0.716 to 0.829 V
     - 0.805, 0.740, 0.653, 0.511 V, then no oscillation
     - 0.384, 0.292, 0.156, 0.008 and -0.076 /V
   * - PMOS pair 1.25, 1.5 and 2 times as wide (code 1)
     - 0.705 to 0.746 V
     - 0.858 to 0.836 V
     - 0.448, 0.431 and 0.397 /V

a2 crosses zero near 2.0 mA of current into ct, where the amplitude has fallen to 0.51 V, and beyond twice the PMOS width. Both lie far outside what a trim can reach without costing the top band (0.5 mA, or 30% of the PMOS width), so no wider trim was built. Sweeps with the other two knobs held the same averages: vbn 0.1 V lower gives 0.377 /V and 0.1 V higher 0.598 /V, and a coupling ratio of 1.0 in place of 0.87 gives 0.425 /V, each with a smaller a1. Balance is recorded as out of reach in signoff/pending, and the trim code is chosen by the FM sideband (``make trim``), which is the figure the balance exists for. On the extracted core at tt it gives -34.40, -34.69, -34.89 and -35.18 dBc for codes 0 to 3, and the dc fit's a2/a1 is smallest at code 3 as well (0.459 /V), so code 3 is held.

Reference core out of step after the core change
------------------------------------------------

After the NMOS pair was narrowed and the tail mirror widened, ``char_ref`` at tt showed the reference 9% above the core in amplitude and 6% above it in tail current, outside the 5% that makes the comparison fair. The wider mirror's output depends more on its drain voltage, which is about 0.7 V in the reference and 0.13 V in the oscillating core. The reference's current was cut from 86 to 81 uA and its amplitude trim resistor from 6.3 to 4.6 kohm. ``char_ref`` now gives amplitude ratios of 1.029, 1.049 and 1.047, tail current ratios of 1.005, 1.023 and 0.996, and frequency ratios of 1.004, 1.008 and 0.999 at tt, ss and ff.

Both cores in one transient
---------------------------

The fm bench first ran the complementary oscillator and the reference in one transient. Retrimming the reference alone moved the complementary core's own sideband from -43.3 to -36.3 dBc at tt and from -30.6 to -29.0 dBc at ss, which no change to the core can explain. The two oscillators share the simulator's time steps, and at these levels (below the AM sideband) the phase read from the crossings follows the step pattern. The bench now runs the two cores one after the other, each with the other's enable low, in two transients of 310 ns. The complementary core's sideband then reads -37.3, -44.7 and -29.4 dBc at tt, ss and ff, and the ss figure agrees with an earlier run of the core alone (-44.4 dBc).

Operating points that fell back to a transient
----------------------------------------------

In the first full sign-off run, signoff noted that the operating point of osc, tune and startup at ss and ff, and of two dc mismatch samples, converged only through ngspice's transient fallback. With en low the core's tail node has no DC path, and the push bench at ss then failed its frequency measure. The harness and the dc bench now set ``.option rshunt=1e10``, which puts 10 Gohm from every node to ground (0.1 nA at 1 V) and gives the floating node a DC path. With the bank's off plates tied to the centre tap, the en-low operating point of mismatch sample 5 of the dc bench at tt failed every stepping again and fell back to a transient one, so the mismatch row was not measured (sign-off run on the tree of commit 438530a). The dc bench now sets rshunt to 1 Gohm (1 nA at 1 V) before its transient, which let all 20 samples at tt converge without the fallback (their operating points run alone, outside CI).

Bench faults found on the way
-----------------------------

The tank-noise source that seeds typ and settle was sized at 52 nA instead of 1.7 uA: the square root of the 50 GHz bandwidth of a 10 ps trrandom source was taken as 7071 instead of 2.2e5. It changed only how fast the oscillation started, and both benches now use 1.7 uA. ``char_buffer`` still probed the node of the old source-side enable switch and fed its bias diode as the old 30 um diode, so after the tail change it reported 2.45 mA of buffer current. Both were corrected; at tt it now reads 1.52 mA.

Dummies on the tank nodes in the drawn core
-------------------------------------------

The first drawn core ended its NMOS pair with dummy fingers tied to tp and tn, sharing the pair's outer drains. Magic gave each of these shorted dummies the whole diffusion of its node a second time (32 pm2 and 0.33 mm of perimeter on tp), so the netlist that signoff simulates held a junction of that size from each tank node to vss (``signoff run signoff/core.toml``, pex of core). The dummies are now segments of their own, one finger pitch from the pair and tied to vss (vdd in the PMOS rows), where such a junction sits between the supplies. The pair keeps its pitch because the gap between two segments is exactly one missing finger.

Varicap model name and LVS
--------------------------

With sg13_hv_svaricap_tlevc in spice/varactor.spice, LVS of the drawn varactor failed before comparing anything: signoff reported that xvar1 to xvar4 use a model that is neither a defined subcircuit nor a device of the kit. Its LVS and its check of an extracted netlist know the kit's varicap only by the name sg13_hv_svaricap. Writing the patched subcircuit under the kit's name as well did not work, because every corner header that signoff writes loads the kit's own sg13g2_svaricaphv_mod.lib (through cornerMOShv.lib) before the project's includes, and ngspice keeps the first definition ("redefinition of .subckt sg13_hv_svaricap, ignored"). The varactor then ran on the unpatched well diode, and tune at ff stopped with "timestep too small" on xvar1's dsubw. A copy of the patched subcircuit nested inside the varactor's netlist was also refused by ngspice.

The schematic therefore keeps sg13_hv_svaricap_tlevc, and every simulation of both cores uses the patched model. For signoff/core.toml alone, ``make layout`` writes build/lvs/varactor.spice and build/lvs/varactor_extracted.spice, copies of the schematic and of the varactor's netlist that differ only in naming the varicaps as the kit does, and LVS compares the drawn cell with that copy. typ at ff now reads 4.922 GHz with no redefinition in its log.

Varicap capacitance counted twice
---------------------------------

Magic cannot extract sg13_hv_svaricap, but it still finds capacitance inside the device: 10.75 fF between the two gate combs of one varicap and 5.6 fF from each comb to the well. The kit's model already holds the comb coupling (ck_g12, 12.4 fF per device at w = 9.74 um and Nx = 8), so keeping all of Magic's capacitance added about 43 fF across the tank. layout/varactor_extracted.py extracts one varicap alone and takes its capacitance off each of the four, which leaves 209 fF of wiring against Magic's 306 fF.

Extracted fingers and the kit's multi-finger model
--------------------------------------------------

Magic writes every finger of a drawn transistor as a device of its own, with ng = 1. The kit's PSP model adds a fixed edge capacitance to each instance that its ng parameter does not multiply: at the PMOS pair's bias, sixteen separate 6 um devices carry 130 fF of gate capacitance, one device of w = 96u with ng = 16 carries 112 fF, and one of ng = 1 at the same width 113 fF (AC at 4.8 GHz, outside CI). Simulated as Magic wrote it, the extracted core and tail put about 1.3% more frequency error into typ than the layout warrants: 4.8007 GHz against 4.8638 GHz with the fingers merged (tt, the same deck and wire loads; the schematic gives 4.8557 GHz). The per-finger netlist also made each transient about 2.5 times slower, because the tail mirror alone became 98 instances. The poly ends that this edge term stands for are already in Magic's own parasitic capacitors, and the kit calibrates a drawn multi-finger device as one instance with ng, as the schematic writes it. layout/merged.py therefore merges fingers with the same model, length, gate, bulk and pair of source and drain nets into one device, summing widths, finger counts, junction areas and perimeters on their own sides, and keeps every parasitic capacitor. signoff/bazlc.toml simulates those netlists (``extracted``), and signoff checks that they match the schematic and hold Magic's capacitance. signoff/core.toml keeps Magic's own netlists for its DRC, LVS and tail row.

Phase-noise stretch row after the device terms
----------------------------------------------

The first stage's estimate met the stretch row of -114 dBc/Hz at tt with -114.5 dBc/Hz. The estimate now adds the FM terms of the core's own transistors and reads every sensitivity from a settled oscillator, and the core is the extracted one with the bank's fixed MIM. At tt (CI at commit 7375463) it gives -113.0 dBc/Hz: the Leeson term -117.1 dBc/Hz (Q = 8.9, F = 4.6), the well -119.3, the tail -120.1 and the PMOS pair -120.7 dBc/Hz. The PMOS pair's term is new (its devices turn a DC current into frequency at -10.6 MHz/mA each). The largest terms point at the tank's loaded Q, at the well filter's resistance and at the PMOS pair and tail, and the attempts on them are in the next note.

Attempts on the phase-noise stretch row
---------------------------------------

Three attempts were made on the largest terms, each on top of the one before and the first on commit 9cfa821, and each was judged by ``pn`` at tt on the extracted core, tail and varactor, with the core and varactor redrawn to match and DRC and LVS run on them (``signoff run signoff/core.toml --only drc,lvs,pex``). At commit 9cfa821 the estimate read -113.2 dBc/Hz. A .noise split at f0 (outside CI) put 46% of the tank's noise current in the PMOS pair, 21% in the NMOS pair, 7% in the trim pairs and the rest in the coil, varactor and bank. The tail's noise at 1 MHz comes almost entirely from the mirror diode, scaled by the 1:30 ratio, so a filter in the gate line would need nanofarads and was not tried.

.. list-table:: pn at tt, dBc/Hz at 1 MHz (extracted core, tail and varactor)
   :header-rows: 1

   * - Run
     - Total
     - Leeson (Q, F, V0)
     - Well
     - Tail
     - PMOS pair
     - Trim, NMOS, vbn
   * - as built (9cfa821)
     - -113.2
     - -117.1 (8.88, 4.61, 0.862 V)
     - -119.4
     - -120.7
     - -121.2
     - -133.7, -144.9, -150.2
   * - 1: PMOS pair at l = 0.22 um
     - -114.6
     - -117.1 (8.88, 4.26, 0.818 V)
     - -118.9
     - -128.5
     - -131.2
     - -139.4, -140.6, -152.9
   * - 2: as 1, well resistor 0.2 kohm
     - -114.8
     - -117.1 (8.88, 4.26, 0.818 V)
     - -119.8
     - -128.4
     - -131.3
     - -139.6, -140.8, -152.1
   * - 3: as 2, PMOS pair 128 um
     - -115.2
     - -117.1 (8.87, 4.46, 0.844 V)
     - -120.2
     - -130.1
     - -157.3
     - -148.7, -134.0, -159.8

In the first attempt the PMOS pair was lengthened from 0.13 to 0.22 um. Its 1/f density at 1 MHz fell by 4.6 dB, its own sensitivity from -10.0 to -5.3 MHz/mA per device and the tail's from 9.1 to 3.7 MHz/mA, and its share of the noise factor fell (F from 4.61 to 4.26). The longer pair adds about 35 fF across the tank. With the core's fixed MIM removed the band rose by 1.8% and the well term lost 1 dB to the higher Kvco (-114.2 dBc/Hz in all), so the fixed MIM was cut to two 3.6 um squares instead, which leaves f0 at 4.696 GHz. The tank's common mode fell from 0.593 to 0.553 V and the swing from 0.862 to 0.818 V, which took back the Leeson gain.

In the second the well resistor was cut from 0.5 to 0.2 kohm and the four well plates raised from 56 to 63 um (5.95 pF each), which keeps the 30 ns time constant and the 5.3 MHz pole with the loop filter's 1 kohm. The well's noise density at 1 MHz fell from 2.57e-17 to 2.12e-17 V^2/Hz and its term by 0.85 dB, and the varactor cell grew from 19993 to 24231 um^2. Alone on the 0.13 um core this change gives -113.4 dBc/Hz and 20.3 dB of tail-tone rejection at tt.

In the third the PMOS pair was widened to 128 um, without the fixed MIM, to win back the swing. The swing rose to 0.844 V, but F rose to 4.46, so the Leeson term did not move. The gain came from the PMOS sensitivity (-0.27 MHz/mA) and the tail's (-3.1 MHz/mA). The fm bench then gave a rejection of 9.75, 11.4 and 10.7 dB at tt, ss and ff, below the specification's 10 dB at tt.

The second attempt meets the stretch row at -114.8 dBc/Hz and keeps every binding row at tt, ss and ff except the model row at ff, whose enable fit stops because the enable run grows faster than the settled core. It costs the tail-tone stretch row, which the design meets: ``fm`` gives 13.9, 18.2 and 14.5 dB at tt, ss and ff against 20.1 dB at tt before, and the core's own sideband at tt rises from -35.1 to -28.9 dBc. The slow push of ``pn`` and the 20 MHz tone see the tail current through different paths, and the longer pair lowers the slow sensitivity while the core's own AM-to-FM conversion at 20 MHz rises. It also brings the smallest amplitude at ss from 0.741 to 0.672 V and t90 at ss from 7.95 to 10.2 ns. A row that is met is not given up for another, so none of the three was kept. The well filter alone leaves the row 0.6 dB short for 21% more varactor area and was not kept either. The phase-noise stretch row stays in signoff/pending with the design's -113.2 dBc/Hz and the best attempt's -114.8 dBc/Hz.

Model envelope counted the idle wait as growth
----------------------------------------------

The first cut of model/bazlc_vco.sv set its enabled state as soon as en rose and then solved the envelope over the whole step that had just ended. When en rose after a long wait with the core off, that step was the idle wait itself (up to the next edge), so the amplitude jumped towards its final value at the enable edge instead of growing from the start-up amplitude. The model now solves each step with the state that held during it, and only then takes the new state of en, starting the envelope from the start-up amplitude at the edge. benches/model_tb.sv raises en after 1 us with the core off, and tests/test_model.py checks the t90 that follows against the envelope's closed form.

Trim change covered by the band count
-------------------------------------

The first control logic raised ready after CHANGE_CYCLES (100 ns) after any band or trim request. The settle_change bench at ss showed that a band bit settles within the reading's own scatter from 25 ns, but a trim step from code 3 to 0 moves the tank's common mode and the well with it, and is still 1.1 MHz short 100 ns after the change and 0.9 MHz at 250 ns (doc/readings.rst). A trim request now waits TRIM_CYCLES (250 ns), the same as enable, and benches/logic_tb.sv checks both counts.

Icarus reads an underscore as part of a number
----------------------------------------------

Icarus's ``$sscanf`` takes an underscore inside a decimal field as a digit separator, as Verilog's number syntax does: with the format ``"c_bank_%d_%d"`` the key ``c_bank_4_2`` reads as one field of 42 and the count of fields read is 1 (Icarus 13.0, checked with a two-line module outside CI). A parameter file whose indices are joined to the key by underscores therefore cannot be read field by field. The model's parameter file gives each index as a number of its own (``c_bank 4 0 value``), the model reads the key with ``%s`` first and then the fields its key needs, any line it cannot read in full stops the run with $fatal, and a final count of unset parameters fails the load.

Off bank plates at vdd
----------------------

The osc bench's terminal voltages (doc/voltages.rst) showed the bank's switches above the model cards' 1.5 V at every corner: at code 0 the LSB switch reached 1.573 V from drain to bulk at tt and 1.625 V from drain to gate at ff (extracted core, bank schematic). An off bit's plates were held at vdd through 25 kohm and carry about 0.74 of the tank swing, while the switch's gate and bulk sit at vss.

The first fix held the off plates at 0.6 vdd, from a 10 uA divider of two rhigh resistors decoupled by 1 pF, through a third inverter per bit that ran from that rail. It brought the largest terminal voltage down to 1.447 V at tt, but a bit switched off must charge its plates from the divider, and the rail drooped and recovered with a time constant near 53 ns. settle_change at tt with band bit 0 switched off was 1.8 MHz short 25 ns after the change and still 0.4 MHz short at 100 ns, past the logic's band count (commit 67f8ac6, extracted core, tail and varactor, bank and buffer schematic).

The off plates are now held at ct, the tank's common mode, through an NMOS per bit driven from the bit's inverted select, and ct supplies the charge from the coil. An NMOS is used because a PMOS from ct has little overdrive at ss. With the plates at ct (commit 9cfa821, the same cells) the largest terminal voltage is 1.448 V at tt, 1.431 V at ss and 1.417 V at ff, on the core's NMOS gates, and the bank's own devices see at most 1.272 V, at ff with its 1.26 V supply. The off state's junctions see less reverse bias, which costs 26 MHz at the top of the band at ss (f_high 5.277 GHz against 5.303 GHz, ``tune``) and leaves f_low at ff at 4.471 GHz.

Model start-up from the tail alone
----------------------------------

The model's first start-up grew from the enable edge and read t90 near 4.9 ns at ss against the startup bench's 7.95 ns. A slow tail was expected, but the tail cell alone does not show one. With en raised through 500 ohm with a 100 ps edge and its node held at 0.13 V, the oscillating tail voltage at ss, the core current reaches 90% of its final 2.50 mA within 0.1 ns and overshoots to 3.8 mA, because the switch's drain step kicks nbias from 0.367 to 0.401 V. It settles over about 20 ns (ngspice at ss, a temporary deck that was not kept). A delay fitted to that run would have left the model as fast as before.

A probe run of the whole oscillator at ss (30 ns from en low, extracted core, at commit 92d4c74, not kept) showed the cause in the core. About 1 ns after enable the tank's common mode has fallen from 0.97 to 0.61 V and the coupled NMOS gates have followed it from vbn (1.02 V) to 0.72 V. The tail node is at 0.03 V, so the mirror runs in deep triode, and the supply current is 2.1 mA against 4.0 mA 5 ns after enable, while the gates recover through their 10 kohm resistors. The model bench now runs core, tail and buffer together with en raised under a 0.05 V swing, and the model's growth rate rises with the time constant fitted from that run (doc/model.rst). The bench also read the model's t90 at code 0 and 0.2 V, which is not the startup bench's point, and now reads it at code 4 and vdd/2.

Off capacitance of the drawn bank switches
------------------------------------------

The first drawing of the bank ran each switch finger's strips down side by side to source and drain tracks under the row, and the DC lines to the bias resistors were 0.6 um wide with 0.4 um between them. Its extraction coupled l2 to r2 by 80.6 fF (about 0.5 fF a finger) and l0 to l1 by 12 fF, and ``char_bank`` at tt on the extracted cell read 110.8 fF for the MSB switched off against 65.7 fF on the schematic, and 268.7 fF at code 0 against 178.1 fF. The l and r tracks now lie over the fingers, one via per strip, and the DC lines are 0.3 um wide with 0.9 um gaps. The MSB's off capacitance is then 98.7 fF, and code 0 reads 245.6 fF (``signoff sim signoff/bank.toml char_bank --corner tt``, drawn bank with its fixed pair). What remains is the coupling between neighbouring strips inside the kit's 2 um fingers, which grows with the switch's width, so the LSB step falls from 44 to about 36 fF and the bank's range from 311 to 257 fF.

With that bank and the buffer extracted, ``tune`` at tt moved from 4.386 to 4.357 GHz at the bottom and from 5.327 to 5.180 GHz at the top, and ``typ`` from 4.718 to 4.649 GHz, 49 MHz inside the 4.6 GHz limit (``signoff sim`` on the tree of commit 3d8619f with the rail loads of f767083, extracted cells). The bank's 4.5 um fixed pair (61 fF across the tank) was taken out, which also leaves the bank with only unit plates, and the varactor's fixed pair grew from 6.45 to 7.2 um, which puts back half of it (31 fF). ``typ`` at tt then read 4.721 GHz and ``tune`` 4.416 to 5.280 GHz (CI run at a74f55c, extracted cells, with the unequal rail loads of the note below).

Drawing faults in the bank and buffer
-------------------------------------

Three faults were found by the checks while the two cells were drawn, and each was fixed in the drawing.

- ``Block.write`` trims each track to every via inside its box, whatever net the via is on. Two tracks of different nets at one level with overlapping spans therefore merged, and the bank's mirrored pull-down halves, drawn over the whole width, shorted l2 to r2 in LVS. Each half now has a span of its own.
- The buffer's vss rails at the ends of the tail array started at the lower edge of the tie, which is what ``tie`` returns, and missed its track. The top ties of pair and array formed a net of their own that Magic joined to vss only through the substrate, and LVS passed until the divider switch's source was wired to it, when signoff reported the device as reaching its net only through the substrate. The rails now start at the tie's upper edge.
- The buffer pair's diffusion first ended in dummies tied to the tail, and Magic gave one of them the tail node's whole diffusion a second time (33 pm2, 0.38 mm), as in the drawn core's note above. The dummies are now segments of their own on vss, one finger pitch from the pair.

``char_buffer`` read the margins of the mirror and the pair from the devices' own operating points (``@n.xbac.xmt``), which an extracted netlist renames, so on the drawn buffer ngspice stopped and its swing row was not measured. The bench now prints the mirror's drain and the pair's source voltages instead.

The planted fault that wires the buffer's mirror gate to en edited only the schematic. Once the buffer was drawn, signoff refused the patched copy because its extracted netlist no longer matched the schematic, so the fault could not fail the supply-current row. The patch now makes the same slip in layout/buffer.py as well and rebuilds the extracted netlists.

Unequal rail loads on tp and tn
-------------------------------

When the rail loads were resized from the floor plan, cwtp was raised to 41 fF and cwtn was left at 33 fF, so the tank carried 8 fF more on tp than on tn in every simulation from commit f767083 to db81891, the CI runs at a74f55c and db81891 among them. It was found by reading the change before stopping. cwtn is now 41 fF, and the figures that the README, the datasheet and doc/crossings.rst quote come from runs made after the fix. The intermediate figures in the note on the bank's off capacitance above were made with the unequal loads.

Typical model fit behind the cells
----------------------------------

model/bazlc_vco_tt.params, the typical fit that the model is handed over with and that the logic testbench runs, was last written at commit 438530a. The bank was then drawn, its fixed pair moved into the varactor (f767083), and the rail loads were set from the floor plan (db81891, 7f49134), but the file was not fitted again. It still held c_bank from 177.6 fF at code 0 to 489.6 fF at code 7, where the extracted bank gives 158.1 to 436.5 fF, and 15 fF of rail load against 20.5 fF now, so its sub-bands were spread too wide. The model row passed throughout, because the model bench fits afresh at each corner and CI never ran the committed file. Against the whole oscillator at tt the file read +1.232% at code 0 and 1.0 V, +1.125% at code 0 and 0.2 V and -0.617% at code 7 and 1.0 V (``signoff sim signoff/bazlc.toml model_file --corner tt`` at commit 43969fd, every cell extracted).

The file was written again by ``make model/bazlc_vco_tt.params`` on the same tree, and reads 0.242% at most (doc/model.rst). The row model_file_frequency now runs the committed file against the whole oscillator at tt in every sign-off run, so a fit that no longer matches the cells fails CI.

Metal5 plates of the bank too close
-----------------------------------

The bank's unit MIM plates were placed at a 10.57 um pitch in each column. The kit's cmim PCell draws the Metal5 bottom plate 0.6 um beyond the 8.97 um MIM, so neighbouring bottom plates, 10.17 um square, were 0.4 um apart over a 10.17 um run, against M5.f's 0.6 um beside a line wider than 10 um: eight places, in the columns of bits 1 and 2 on both sides. Neither signoff's drc nor ``make rules`` showed it. Both find the wide lines by an opening and then run a separation check between the metal and those wide parts, and KLayout shields that check by default: the neighbouring plate, being wide too, lies in both regions, and its own edge in the metal layer shields the pair. layout/rules.py now measures the wide-metal rules unshielded and found the eight places (tests/test_rules.py has two wide plates 0.4 and 0.6 um apart, apart and joined by a spine). The plates now sit at a 10.77 um pitch, 0.6 um apart, and the bank is 0.8 um taller. ``tune`` at tt on the extracted cells reads 4.4125 to 5.2736 GHz with 133.7 MHz of overlap after the change (``signoff sim signoff/bazlc.toml tune --corner tt`` on the cells of commit 5f35be7, and the same in the CI run at f13e23e), the same as before to the datasheet's rounding.
