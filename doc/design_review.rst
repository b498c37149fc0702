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
     - ``dc`` prints ``a2_a1_t0`` to ``a2_a1_t3``, and ``make trim`` adds the FM sideband per code. Over the full swing a2/a1 does not change sign across the codes, the two searches disagree, and the FM sideband picked code 1 (``failures.rst``).
   * - R5
     - A high-value varactor bias takes microseconds to settle after enable.
     - serious
     - No bias resistor on the varactor gates, and a well filter of about 30 ns.
     - ``startup`` (amplitude and current), and the ``settle`` bench outside CI: at tt the frequency is 4.7712 GHz 50 ns after enable, 4.7935 GHz at 200 ns and 4.7939 GHz at 1 us, so it settles to within 0.5 MHz by 200 ns. The control logic's settle count must cover this.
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
