Crossing corners
================

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The runs below cross the supply against the device corner, each with the block's shortest bench, by ``signoff sim signoff/bazlc.toml BENCH --corner ss --at vdd=1.26`` and ``--corner ff --at vdd=1.14``. They are schematic runs outside CI. The crossing of passives against transistors (MOS at one extreme with resistors and MIM at the other) needs corners that ``--at`` cannot set, so extra/crossings.toml adds them to the project's configuration for ``signoff sim extra/crossings.toml BENCH --corner ss_passive_fast`` (ss MOS at 0 C and 1.14 V with res and cap bcs) and ``--corner ff_passive_slow`` (ff MOS at 110 C and 1.26 V with res and cap wcs). CI does not run that file.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss, 0 C, 1.26 V
     - ff, 110 C, 1.14 V
   * - typ
     - f0 at code 4, amplitude, supply current
     - 4.727 GHz, 0.880 V, 4.42 mA
     - 4.852 GHz, 0.800 V, 4.66 mA
   * - osc
     - smallest amplitude, smallest buffer swing, tail margin
     - 0.831 V, 0.740 V, +6 mV
     - 0.771 V, 0.552 V, -68 mV
   * - startup
     - t90 of amplitude and of current
     - 6.3 ns, 2.4 ns
     - 6.3 ns, 1.6 ns
   * - char_buffer
     - tail current, input capacitance, gain at 4.8 GHz
     - 1.48 mA, 11.5 fF, 1.26
     - 1.60 mA, 10.5 fF, 0.94
   * - char_bank
     - LSB on and off, code 0 parallel resistance
     - 67.1 fF, 16.1 fF, 29.8 kohm
     - 55.0 fF, 15.3 fF, 27.7 kohm

The passive crossings, with the same benches and tune:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_passive_fast
     - ff_passive_slow
   * - typ
     - f0 at code 4, amplitude, supply current
     - 4.957 GHz, 0.856 V, 4.09 mA
     - 4.635 GHz, 0.811 V, 4.93 mA
   * - tune
     - lowest and highest frequency, smallest overlap
     - 4.566 GHz, 5.478 GHz, 98.6 MHz
     - 4.260 GHz, 5.174 GHz, 63.5 MHz
   * - osc
     - smallest amplitude, smallest buffer swing, tail margin
     - 0.803 V, 0.646 V, -55 mV
     - 0.792 V, 0.609 V, -6 mV
   * - startup
     - t90 of amplitude and of current
     - 7.1 ns, 2.9 ns
     - 5.9 ns, 1.2 ns

Every row the benches bear on is still met at all four crossings. The tightest is the lowest frequency with fast MIM and slow MOS, 34 MHz inside the 4.6 GHz limit. The tail mirror's margin while oscillating is worst at fast, hot and low supply (-68 mV), which adds to the tail headroom item in signoff/pending. ``char_varactor`` also ran at both crossings and is not summarised here.

Extracted core
--------------

Once core, tail and varactor were drawn, the benches that bear on the tank were run again on the extracted cells (core and tail with their fingers merged, doc/failures.rst), with the bank's fixed MIM pair in place. tune ran with trim code 1, which was held at the time, and osc with code 3. In the first of these runs, before the fixed pair, f_low at ss with fast passives came to 4.658 GHz, over the 4.6 GHz limit, which is what added the pair.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_passive_fast
     - ff_passive_slow
   * - tune
     - lowest and highest frequency, smallest overlap, largest Kvco
     - 4.549 GHz, 5.490 GHz, 130.5 MHz, 413 MHz/V
     - 4.243 GHz, 5.217 GHz, 110.3 MHz, 336 MHz/V
   * - osc
     - smallest amplitude, tail margin
     - 0.802 V, -51 mV
     - not run

osc at ff with 1.14 V gave 0.770 V and a tail margin of -65 mV. Every row that these benches bear on is met at the crossings. The tightest is still the lowest frequency with fast MIM and slow MOS, now 51 MHz inside the limit.

With bank and buffer drawn and every cell extracted, and the fixed tank capacitance moved from the bank to the varactor, typ and tune were run again at the passive crossings (``signoff sim extra/crossings.toml BENCH --corner C``, on the tree of commit 7f49134, extracted cells):

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_passive_fast
     - ff_passive_slow
   * - typ
     - f0 at code 4, amplitude, supply current
     - 4.875 GHz, 0.860 V, 4.12 mA
     - 4.573 GHz, 0.813 V, 4.95 mA
   * - tune
     - lowest and highest frequency, smallest overlap
     - 4.571 GHz, 5.402 GHz, 145.8 MHz
     - 4.272 GHz, 5.148 GHz, 120.3 MHz

The lowest frequency with fast MIM and slow MOS is 29 MHz inside the 4.6 GHz limit, and the highest with slow MIM and fast MOS 148 MHz above 5.0 GHz. With slow MIM and fast MOS, code 4 at vdd/2 now lies at 4.573 GHz, below the band, where the earlier run read 4.635 GHz. The row that asks for code 4 in band is held at tt only, and the PLL picks the band code, so this is recorded and not fixed. osc and startup were not run again at the crossings.
