Readings
========

Every frequency and sideband figure is read from a transient of the whole oscillator. Two things set how far such a reading can be trusted: the integration step, and how long the oscillator has run since its tank common mode last moved. This page gives the runs that fixed both for the benches. They were made outside CI, at tt on the schematic unless a row says otherwise, with decks kept in build/ only.

Time step
---------

Frequency benches integrate with ``method=trap`` and a 5 ps maximum step. The convergence run is typ at code 4 and vtune = vdd/2, read over 120 cycles from 250 ns after enable, with the step halved three times:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - trap f0 (GHz)
     - Change
     - gear f0 (GHz)
     - Change
   * - 5 ps
     - 4.79920
     -
     - 4.79448
     -
   * - 2.5 ps
     - 4.80089
     - +0.035%
     - 4.79767
     - +0.066%
   * - 1.25 ps
     - 4.80195
     - +0.022%
     - 4.80071
     - +0.063%
   * - 0.625 ps
     - 4.80229
     - +0.007%
     -
     -

Both methods pass the halving check (less than 0.1%) at 5 ps, but gear moves by the same amount at every halving, while trap converges, and at 5 ps it lies 0.07% below its own limit against 0.2% for gear at the same cost (150,000 points in 300 ns, about 170 s). The halving from 5 to 2.5 ps with trap moved f0 by 0.034% at ss and 0.036% at ff as well. Amplitude benches (osc, startup) and the operating averages of the dc bench keep gear, which damps the start-up kick and is not used for a frequency.

Windows after enable and after a change
---------------------------------------

After enable the tank common mode steps down by about 0.3 V, and the varactor's well, coupled to it through Cw, relaxes back to vtune through Rw and the loop filter's 1 kohm with a time constant near 37 ns. The same typ run read 6.2 MHz low at 85 ns, 0.7 MHz low at 150 ns and 0.03 MHz low at 250 ns. Every frequency and sideband window therefore starts at least 250 ns after enable.

Within a run, a change of band code moves the frequency as well:

.. list-table::
   :header-rows: 1

   * - Change (tt, vtune 0.2 V)
     - 6 ns after
     - 25 ns
     - 50 ns
     - 70 ns
   * - code 0 to 4 (MSB on)
     - +0.91 MHz
     - +0.50 MHz
     - +0.19 MHz
     - +0.06 MHz
   * - code 4 to 7 (two bits on)
     - +0.26 MHz
     - +0.16 MHz
     - +0.06 MHz
     - +0.02 MHz
   * - code 7 to 3 (MSB off)
     - -18.6 MHz
     - -6.3 MHz
     - -1.5 MHz
     - -0.3 MHz

A bit switched on settles within a few nanoseconds, because its switch pulls the plates down hard. In the bank of these runs a bit switched off settled with its plates' 25 kohm bias to vdd and their capacitance, a time constant near 18 ns, so the frequency needed about 75 ns to come within 0.3 MHz. The off plates are now held at the centre tap through an NMOS, and a bit switched off settles within 0.5 MHz in 25 ns at tt ("Settling for the control logic" below). The tune bench walks the codes in chains that switch bits on (0, 1, 3, 7, then 2, 6, then 4, 5), allows 75 ns after each of the two steps that switch a bit off and 220 ns after the vtune step, and reads each code over the last 10 ns before the next change. The control logic's settle count must cover the slower of these after a band change.

A run of code 7 at vtune = 0.2 V alone (tt, extracted core, ``signoff sim`` of a deck kept in build/) read 4.3860 GHz both at 340 ns and at 1 us after enable, against 4.3865 GHz from the tune bench of the same circuit, so the bench's reading lies within 0.5 MHz of a settled one.

Tail-tone floor
---------------

The fm bench reads sidebands 20 dB or more above the level that the same bench finds with the tone set to zero (``signoff sim signoff/bazlc.toml fm --corner C --at tone=0``, extracted core). The floor comes from what is left of the settling and from the integration, and it sets how far a rejection figure can be trusted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core floor
     - Reference floor
   * - tt
     - -77.7 dBc
     - -82.3 dBc
   * - ss
     - -72.0 dBc
     - -133.5 dBc
   * - ff
     - -90.1 dBc
     - -154.7 dBc

The tt floor was read before the bank gained its fixed MIM pair, and the ss and ff floors after. With the tone (CI run at commit 7375463) the core reads -35.2, -40.9 and -31.6 dBc and the reference -15.0, -16.5 and -15.0 dBc at tt, ss and ff, so every floor lies at least 31 dB under its sideband (the core at ss). In the first stage, with the window at 110 ns and gear at 5 ps, the core's floor at tt was -40.4 dBc, 3 dB under its sideband.

Spread of the FM rejection
--------------------------

With the varicaps replaced by an equal MIM, the first stage found the core's sideband 11 dB worse, so much of the rejection is a cancellation between the varactor's common-mode path and the core's own. These runs, on the extracted core with trim code 1 (held at the time), show how far it moves across vtune and mismatch:

.. list-table::
   :header-rows: 1

   * - Run
     - Core sideband
     - Reference sideband
     - Rejection
   * - tt, vtune = 0.2 V (``--at vtune=0.2``)
     - -32.2 dBc
     - -15.0 dBc
     - 17.2 dB
   * - tt, vtune = 1.0 V (``--at vtune=1.0``)
     - -28.7 dBc
     - -15.0 dBc
     - 13.7 dB
   * - ff, nominal
     - -31.7 dBc
     - -15.0 dBc
     - 16.7 dB
   * - ff, 8 seeded mismatch samples
     - -31.9 to -31.4 dBc
     - -15.1 to -14.9 dBc
     - 16.4 to 16.8 dB (sigma 0.15 dB)

Mismatch hardly moves the rejection, because both paths are set by the same devices. vtune moves it by 6 dB, because the varactor's sensitivity to the common mode changes along its C-V curve while the core's own path does not. The specification's row is taken at mid-band (vtune = vdd/2), and every run here stays above its 10 dB. The mismatch runs used a configuration kept in build/ that adds a row on fm.rejection_db with ``samples = 8`` at ff (``signoff sim CONFIG fm --corner ff``).

With trim code 3 held and the bank's off plates at the centre tap (commit 9cfa821, extracted core, tail and varactor, bank and buffer as schematics), fm was run at both ends of vtune at ss and ff (``signoff sim signoff/bazlc.toml fm --corner C --at vtune=V``). The reference core stays at mid-band in every run, so its sideband is the same at both ends.

.. list-table::
   :header-rows: 1

   * - Corner and vtune
     - Core sideband
     - Reference sideband
     - Rejection
   * - ss, 0.2 V
     - -50.3 dBc
     - -16.5 dBc
     - 33.8 dB
   * - ss, 0.94 V (vdd - 0.2 V)
     - -36.7 dBc
     - -16.5 dBc
     - 20.2 dB
   * - ff, 0.2 V
     - -29.5 dBc
     - -15.0 dBc
     - 14.5 dB
   * - ff, 1.06 V (vdd - 0.2 V)
     - -27.9 dBc
     - -15.0 dBc
     - 12.9 dB

The rejection falls towards the top of vtune at both corners and is lowest at ff, 2.9 dB above the 10 dB row, where the varactor's common-mode path cancels least of the core's own.

Phase-noise sensitivities
-------------------------

The pn bench holds vbn, the tail mirror's gate and the well at their operating values until 70 ns, so that it starts from a settled oscillating state. It then applies the pushes one after another for 20 ns each in one run per core, and takes the well's remaining relaxation out with one slope of frequency against the well voltage fitted over all states. Three runs outside CI at tt (extracted core) check this: every push held 250 ns with no hold and no fit and read in its last 10 ns (``--settled``), and every push at half and at twice its size (``--scale``).

.. list-table::
   :header-rows: 1

   * - Sensitivity
     - Bench
     - Settled
     - Half push
     - Double push
   * - NMOS pair, per device
     - +0.954 MHz/mA
     - -1.2%
     - +1.0%
     - -0.5%
   * - PMOS pair, per device
     - -10.60 MHz/mA
     - +0.7%
     - -0.6%
     - +0.3%
   * - tail current
     - +9.70 MHz/mA
     - +0.5%
     - -0.7%
     - +0.8%
   * - well
     - 306 MHz/V
     - -0.4%
     - -0.4%
     - +0.2%
   * - reference NMOS pair, per device
     - +47.7 MHz/mA
     - 0.0%
     - +0.3%
     - +0.1%
   * - reference tail current
     - -47.3 MHz/mA
     - 0.0%
     - +0.3%
     - +0.1%

The estimate at 1 MHz (-113.0 dBc/Hz for the core, -104.5 dBc/Hz for the reference) moved by less than 0.2 dB in every run.

Settling for the control logic
------------------------------

The control logic's counts come from four runs outside CI, on the extracted core, tail and varactor with bank and buffer as schematics.

The bias bench (``signoff sim signoff/bazlc.toml bias --corner C``) ramps the supply and iref from zero over 1 us with en low, runs 150 us, and reads the last time vbn enters 0.1% of its value at 150 us, counted from the start of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled within 0.1%
     - vbn at 150 us
   * - ss
     - 54.5 us
     - 1.022 V
   * - tt
     - 37.3 us
     - 1.036 V
   * - ff
     - 21.6 us
     - 1.023 V

The settle bench at ss (``signoff sim signoff/bazlc.toml settle --corner ss``, code 4, vtune = vdd/2) reads the frequency over 20 cycles from each time after enable, against 4.6577 GHz at 1 us.

.. list-table::
   :header-rows: 1

   * - After enable
     - 45 ns
     - 95 ns
     - 145 ns
     - 195 ns
     - 245 ns
     - 295 ns
   * - Short of the 1 us frequency
     - 25.5 MHz
     - 6.5 MHz
     - 1.8 MHz
     - 0.6 MHz
     - 0.4 MHz
     - 0.3 MHz

The settle_change bench (``signoff sim signoff/bazlc.toml settle_change --corner C``, with ``--at change=1`` for the trim) starts at code 5 and trim 3, and 300 ns after enable either switches band bit 0 off (code 4) or takes the trim to code 0. It reads the frequency over 20 cycles from each time after the change, against the reading 700 ns after it; a negative figure reads above it. The ss trim run was made with the bank whose off plates sat at vdd, and every other run with the off plates at the centre tap (commit 9cfa821). All are on the extracted core, tail and varactor with bank and buffer as schematics.

.. list-table::
   :header-rows: 1

   * - Change, corner
     - 25 ns
     - 50 ns
     - 100 ns
     - 150 ns
     - 250 ns
   * - band bit 0 off, tt
     - 0.5 MHz
     - 0.4 MHz
     - 0.3 MHz
     - 0.2 MHz
     - 0.3 MHz
   * - band bit 0 off, ss
     - 0.3 MHz
     - 0.3 MHz
     - 0.3 MHz
     - 0.3 MHz
     - 0.4 MHz
   * - band bit 0 off, ff
     - -0.1 MHz
     - -0.5 MHz
     - -0.5 MHz
     - -0.6 MHz
     - -0.6 MHz
   * - trim 3 to 0, tt
     - 2.7 MHz
     - 1.7 MHz
     - 1.0 MHz
     - 0.8 MHz
     - 0.8 MHz
   * - trim 3 to 0, ss
     - 3.3 MHz
     - 2.1 MHz
     - 1.1 MHz
     - 0.9 MHz
     - 0.9 MHz
   * - trim 3 to 0, ff
     - 1.7 MHz
     - 0.9 MHz
     - 0.5 MHz
     - 0.5 MHz
     - 0.5 MHz

A band bit settles within the reading's own scatter of about 0.6 MHz from 25 ns at every corner, because the centre tap charges an off bit's plates through the coil. A trim step moves the tank's common mode and the well with it, and leaves a slow remainder of 0.5 to 0.9 MHz that the 700 ns reading has not finished either. The logic therefore waits 250 ns after enable and after a trim change and 100 ns after a band change, and no run asks for a longer count. The real-number model steps the bank and the trim without delay, so the logic testbench checks these counts cycle by cycle and cannot judge whether they are long enough.
