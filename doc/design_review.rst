Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. Each finding below is carried with its failing case, its severity, the fix taken into the design and the bench, test or run that covers it. Where simulation later showed the fix itself to be wrong, the table says so and ``failures.rst`` has the note. Every figure quoted here is from the schematic, at tt, from the bench or make target that the row names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A directly coupled complementary stack needs 1.3 to 1.8 V at ss, 0 C and 1.14 V, so the tail falls into triode.
     - serious
     - The NMOS pair is cross-coupled through cap_cmim with its gates biased at vbn from a replica, which takes the NMOS gate-source voltage out of the stack.
     - ``osc`` prints ``tail_margin_v`` at every corner, and ``tune`` reaches ``f_high_ghz`` at ss. The margin is negative while oscillating (the tail mirror runs in shallow triode), which signoff/pending lists.
   * - R2
     - At enable, 100 uA must charge 5 to 30 pF of mirror gate, so 90% amplitude comes 52 to 190 ns after enable.
     - serious
     - The mirror stays biased while en is low and enable closes a series switch. Simulation showed that a switch at the mirror's source pulls charge out of the shared gate line, so the switch sits at the mirror's drain instead (``failures.rst``).
     - ``startup`` starts from en low with the bench's iref source (1 Mohm, 1 pF) and prints ``t90_ns`` and ``t90_current_ns``.
   * - R3
     - An AC-coupled varactor passes 0.6 of the 20 MHz tank common mode, about -35 dBc of sideband.
     - serious
     - The varactor gates sit on the tank, and the well is fed from vtune through Rw with Cw to the coil's centre tap.
     - ``fm`` prints ``ct_20mhz_mv`` and ``gate_well_20mhz_mv``. ``make fm-mim`` replaces the varicaps by equal MIM in both cores: at tt the core's sideband rises from -37.3 to -25.7 dBc and the reference's moves from -15.7 to -16.8 dBc, so the varactor partly cancels the core's own path rather than causing it (``failures.rst``).
   * - R4
     - With the common mode held and the tail current fixed, the smallest-a2/a1 rule always picks an end trim code.
     - serious
     - The DC sweep holds tail, ct and bias at their operating values and drives the coupled NMOS gates with the swing, scaled by the coupling ratio measured at the carrier.
     - ``dc`` prints ``a2_a1_t0`` to ``a2_a1_t3``, and ``make trim`` adds the FM sideband per code. In the first stage the two searches disagreed and the FM sideband picked code 1. Swept about each code's own averages, the dc fit and the FM sideband both pick code 3, which is held (``failures.rst``).
   * - R5
     - A high-value varactor bias takes microseconds to settle after enable.
     - serious
     - No bias resistor on the varactor gates, and a well filter of about 30 ns.
     - ``startup`` (amplitude and current), and the ``settle`` bench outside CI: at tt the frequency is 4.7712 GHz 50 ns after enable, 4.7935 GHz at 200 ns and 4.7939 GHz at 1 us, so it settles to within 0.5 MHz by 200 ns. The control logic's counts come from runs outside CI (doc/readings.rst, "Settling for the control logic"): bias_settle from power-up (54.5 us at ss, so BIAS_CYCLES = 6000 at 100 MHz), settle at ss after enable, and settle_change at ss after a band bit or a trim step (a trim step is still 0.9 MHz short at 250 ns). rtl/bazlc_ctrl.sv waits 250 ns after enable and after a trim change and 100 ns after a band change, and benches/logic_tb.sv checks the counts cycle by cycle. The real-number model carries the well's time constant and its step at enable, fitted from the varactor and core block runs at each corner (doc/model.rst); it steps the bank and the trim without delay, so the logic bench cannot judge whether the counts are long enough. settle_change was later run at tt and ff as well (T4).
   * - R6
     - A four-period FFT reads a -50 dBc sideband as about -41 dBc.
     - moderate
     - The sideband reader takes phase from interpolated zero crossings and amplitude from the envelope, fitted at the tone frequency over whole tone periods.
     - ``tests/test_sideband.py`` (theta of 1e-3 with the carrier half a bin off, within 1 dB, and a pure AM tone that reads no PM).
   * - R7
     - The kit varicap's ratio is near 1.3 with the swing on it, so overlap and Kvco move.
     - moderate
     - The varactor budget is 415 to 490 fF, and the phase-noise estimate measures the well node's sensitivity itself rather than assuming a Kvco.
     - ``tune`` prints ``overlap_min_mhz`` and ``kvco_max_mhz_v`` at every corner.
   * - R8
     - An 8 ohm MSB switch and the low code at ss leave little amplitude margin.
     - moderate
     - The MSB switch is 2.1 ohm, and amplitude is checked at each corner's lowest-frequency code.
     - ``osc`` includes code 7 at the high-capacitance end of vtune.

The first stage's circuit, benches and CI results were reviewed in the same way, with two measurements made at tt outside the project. The findings, and what covers each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The phase-noise estimate leaves out the core transistors' own low-frequency noise, which the complementary core exists to keep off the carrier (the reference's NMOS pair turns current into frequency at +53 MHz/mA, the complementary pairs at +3.6 and -7.0 MHz/mA).
     - serious
     - pn adds a term for each device group of the core (NMOS pair, PMOS pair, trim pairs on at the held code), the sensitivity to a DC current across one device times its drain-current noise from .noise, doubled for a pair, and runs the reference core the same way.
     - ``pn`` prints each group's term and both cores' totals at 100 kHz and 1 MHz. At tt the core estimates -113.0 dBc/Hz at 1 MHz and -87.8 dBc/Hz at 100 kHz against the reference's -104.5 and -78.1 dBc/Hz. The check of the bench's sensitivities against settled pushes is in ``readings.rst``.
   * - S2
     - Frequencies read with gear at 5 ps were about 0.6% low and scattered between runs, against a 1% model row.
     - serious
     - Every frequency bench integrates with trap at a 5 ps step, which moves f0 by 0.035% when halved and 0.022% when halved again.
     - The convergence run of typ in ``readings.rst``.
   * - S3
     - tune read 18 to 26 ns after enable, and fm started its window at 110 ns, while the well filter relaxes with a 37 ns time constant. The fm floor with no tone lay only 3 dB under the core's sideband at tt.
     - serious
     - Every frequency and sideband window starts at least 250 ns after enable. tune steps its codes within one run and waits 75 ns after a bit is switched off. The fm tone runs from the start.
     - ``readings.rst``: the zero-tone floor at three corners and one tune point against a 1 us run.
   * - S4
     - a2/a1 was 0.632 to 0.647 per volt at all four codes, with every code swept about the same quiescent tail, ct and vbn, so the trim could not reach balance.
     - serious
     - Each code is swept about its own oscillating averages. Balance was then sought with an ideal current into ct and a wider PMOS pair.
     - ``dc`` prints vcm, vtail and a2/a1 per code. Zero needs about 2.0 mA into ct or more than twice the PMOS width, outside what a trim may take, so balance is out of reach (``failures.rst``, signoff/pending) and ``make trim`` holds the code with the lowest FM sideband.
   * - S5
     - Dropping all wire loads once the cells were drawn would also drop the rails between cells, and f_low at ss with fast MIM would pass 4.6 GHz.
     - serious
     - spice/bazlc.spice keeps loads only for the rails between cells, from the floor plan in ``floorplan.rst``: 41 fF on each tank rail, 80 fF on ct and 5 fF on the tail. The wire to the divider (15 fF a side) sits in the benches' divider load. Everything inside a cell comes from its extraction. Once the drawn bank was extracted, the bank's fixed pair moved into the varactor at half its size (``failures.rst``).
     - ``tune`` at the three corners in CI and at both passive crossings with every cell extracted (``crossings.rst``): f_low at most 4.571 GHz and f_high at least 5.148 GHz at the crossings (commit 7f49134).
   * - S6
     - Most of the FM rejection is a cancellation between the varactor's common-mode path and the core's own, and was not checked across vtune or mismatch.
     - serious
     - None to the circuit.
     - ``fm`` at both ends of vtune at tt and over 8 seeded mismatch samples at ff (``readings.rst``): 17.2 and 13.7 dB at vtune 0.2 and 1.0 V, and 16.4 to 16.8 dB over the samples, all above the 10 dB row.
   * - S7
     - The tail mirror's drain averages about 0.11 V against a saturation voltage of 0.14 V at ss while the core oscillates, so the mirror's edge sets the amplitude.
     - moderate
     - None. Nine attempts are recorded in ``failures.rst``, among them tail ratios of 1:24 and 1:22 that run the core at the edge of current limiting. Each loses a row that the design meets, so the margin is out of reach with this core and mirror, and balance (S4) does not raise the trough either.
     - ``osc`` prints ``tail_margin_v`` at every corner, and signoff/pending lists it with its figures.

The signed-off third stage and the plan of the band-select stage were reviewed in the same way. The findings, and what covers each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - On a fresh clone with an empty HOME, ``make typ`` built only the models, and signoff stopped because the extracted core it simulates was missing. .ci/run built the layout first and hid it.
     - serious
     - ``make typ``, ``pn``, ``model-check``, ``trim``, ``signoff`` and ``datasheet`` depend on the models and the extracted netlists.
     - .ci/run runs ``make typ`` on its fresh clone before it builds anything else.
   * - T2
     - The coupled NMOS gates reach 1.40 V above vss at tt and no bench read any device voltage.
     - serious, with U2
     - See U2.
     - See U2.
   * - T3
     - FM rejection across vtune had been read at tt only, with the trim code held at the time, and ff at mid-band had 16.6 dB.
     - moderate
     - None to the circuit.
     - ``fm`` at both ends of vtune at ss and ff with trim code 3 (``readings.rst``): 33.8 and 20.2 dB at ss, 14.5 and 12.9 dB at ff, lowest at the top of vtune. The datasheet states them.
   * - T4
     - A band bit switched off needed about 75 ns at tt against a 100 ns count, and tt and ff were never run with settle_change.
     - moderate
     - The off plates are now held at the centre tap (U2), which also charges them when a bit turns off.
     - ``settle_change`` at tt and ff, band bit 0 off and trim 3 to 0 (``readings.rst``). Every band change settles within the reading's scatter from 25 ns, so the counts were kept.
   * - T5
     - The model's t90 was 4.92 ns against 7.95 ns on transistors at ss, because it grew from the enable edge.
     - moderate
     - The model's growth rate rises after enable with a time constant fitted from a block run of core, tail and buffer, never from the startup bench.
     - ``model.rst``: model t90 against the startup bench at every corner, 2.9 to 3.3% fast.
   * - T6
     - Pushing reads -262 to -272 MHz/V at code 4, close to Kvco, so the supply must be quiet (6 nV/rtHz at 1 MHz).
     - moderate, open
     - None in this stage. It is left to later work.
     - ``push`` at every corner, and the datasheet's supply-noise figure.
   * - T7
     - The phase-noise stretch row was missed at -113.0 dBc/Hz at tt with no attempt recorded.
     - moderate
     - Three attempts on the largest terms: the PMOS pair at l = 0.22 um, then a 0.2 kohm well filter, then a 128 um PMOS pair. The best meets the row at -114.8 dBc/Hz but loses the tail-tone stretch row at tt, which the design meets, so none was kept.
     - ``pn`` at tt for each attempt, with its terms (``failures.rst``). The row stays in signoff/pending at -113.2 dBc/Hz.
   * - T8
     - Bank and buffer had no layout, so every row was judged on their schematics and the rails between cells stayed estimated.
     - serious
     - layout/bank.py and layout/buffer.py draw both cells. signoff/bazlc.toml simulates every cell as extracted, and signoff/bank.toml and signoff/buffer.toml check each new cell's DRC, LVS and extraction with one row of its own (the MSB branch's Q and the buffer's swing at 5 GHz).
     - CI's values.csv names the layout for every transistor row at tt, ss and ff. tests/faults/bank_gate_swapped.patch puts bit 1's switch gate on bit 0's drive and must fail the bank's LVS.
   * - T9
     - model/bazlc_vco_tt.params still held the bank before drawing and 15 fF of rail load, and read 1.232% high at tt.
     - serious
     - Fitted again from the present cells.
     - The row model_file_frequency runs the committed file against the transistors at tt.
   * - T10
     - README and datasheet called the cells extracted without saying their fingers were merged. Magic's per-finger netlist runs lower in frequency.
     - moderate
     - Both name the merged netlists and point to failures.rst.
     - Documents only, no run.
   * - T11
     - The bank's Metal5 bottom plates were 0.4 um apart beside lines wider than 10 um (M5.f asks 0.6 um). The kit's shielded deck passed them.
     - serious
     - Plates 0.6 um apart; rules.py measures the wide-metal rules unshielded.
     - ``make rules`` in CI, with tests of two wide plates.
   * - U1
     - A 2 us co-simulation cannot resolve the sub-bands.
     - serious
     - Belongs to the band-select stage. Not built yet.
     - Not built yet.
   * - U2
     - At code 0 an off bit's plates sat at vdd through 25 kohm and carried about 0.74 of the tank swing against the switch's grounded gate. The MSB switch saw 1.61 V from drain to gate at ff.
     - serious
     - The off plates are held at the tank's centre tap through an NMOS per side. A divider at 0.6 vdd was tried first and settled too slowly (``failures.rst``). The buffer's gates peak at 1.41 V at ff, so its divider was kept.
     - ``osc`` prints ``vterm_max_v`` over every sg13_lv device at codes 0, 4 and 7, held to 1.5 V at tt, ss and ff by the row device_voltage: 1.448, 1.431 and 1.417 V, on the core's coupled NMOS. ``voltages.rst`` lists the gate peaks above 1.32 V.
   * - U3
     - en low or reset inside a calibration window hangs or corrupts the search.
     - serious
     - Belongs to the band-select stage. Not built yet.
     - Not built yet.
   * - U4
     - band_req overwrites the calibrated code.
     - serious
     - Belongs to the band-select stage. Not built yet.
     - Not built yet.
   * - U5
     - A cal_req before ready is dropped without an answer.
     - moderate
     - Belongs to the band-select stage. Not built yet.
     - Not built yet.
