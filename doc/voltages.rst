Device voltages
===============

Every sg13_lv transistor of core, tail, bank and buffer must stay within 1.5 V between any two of its terminals at every corner, the largest drain-source voltage that the kit's model cards state for the thin oxide (the cards' safe-operating-area parameters are set at 1.6 V). The oxide is rated for the 1.2 V logic supply, so gate-source and gate-drain peaks above 1.32 V (the rating plus 10%) are listed below as well.

The osc bench reads these voltages. It keeps every node from 20 to 35 ns of each of its three runs (code 0 with vtune at vdd - 0.2 V, code 4 at 0.6 V, code 7 at 0.2 V, buffer loaded by the divider), and benches/osc_post.sh runs ``python3 -m bazlc.terminals`` on the run's deck and raw files. It finds every sg13_lv instance under the oscillator by following the subcircuit ports, so renumbered devices of the extracted cells are found too, and prints ``vterm_max_v``, the largest voltage between any two terminals of any of them. The log names the device, its nets and the code. signoff/bazlc.toml holds the figure to 1.5 V at tt, ss and ff in the project's own row device_voltage.

Results
-------

The figures come from ``signoff sim signoff/bazlc.toml osc --corner C`` with core, tail and varactor extracted and bank and buffer as schematics, before and after the off plates of the bank were moved from vdd to the tank's centre tap (doc/failures.rst, "Off bank plates at vdd"). The "after" runs are at commit 9cfa821.

.. list-table::
   :header-rows: 1

   * - Corner
     - vterm_max_v before
     - Device before
     - vterm_max_v after
     - Device after
   * - tt
     - 1.573 V
     - bank LSB switch, drain to bulk, code 0
     - 1.448 V
     - core NMOS, coupled gate to bulk, code 0
   * - ss
     - 1.508 V
     - bank LSB switch, drain to bulk, code 0
     - 1.431 V
     - core NMOS, coupled gate to bulk, code 0
   * - ff
     - 1.625 V
     - bank LSB switch, drain to gate, code 0
     - 1.417 V
     - core NMOS, coupled gate to bulk, code 0

The core's NMOS gates sit at vbn (about 1.0 V) and carry about 0.87 of the tank swing, so their gate-bulk peak follows the amplitude, which is largest at code 0. The largest terminal voltage of each cell in the same runs:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ff
     - Device and terminals
   * - core
     - 1.448 V
     - 1.431 V
     - 1.417 V
     - coupled NMOS, gate to bulk
   * - buffer
     - 1.371 V
     - 1.320 V
     - 1.407 V
     - CML pair, gate to bulk
   * - tail
     - 1.208 V
     - 1.146 V
     - 1.272 V
     - enable switch, gate to bulk
   * - bank
     - 1.218 V
     - 1.166 V
     - 1.272 V
     - drive inverters, drain to source

The buffer's gates stay below 1.5 V at ff, so its gate divider was left as it was. The bank's devices now see little more than the supply.

With every cell drawn
---------------------

With bank and buffer drawn and every cell extracted (CI run at commit 7f49134, 56 transistors after parallel fingers are merged), vterm_max_v is 1.443 V at tt and 1.425 V at ss, at the core's coupled NMOS from gate to bulk at code 0 as before, and 1.421 V at ff, where the buffer's CML pair from gate to bulk is now the largest (1.407 V with the buffer as a schematic). Why the drawn buffer's gate peak is 15 mV higher was not looked into. The only gate peaks above 1.32 V are those of the core NMOS pair to the tail node at ss, code 0 (1.330 V for both).

Gate peaks above 1.32 V
-----------------------

After the change one device group exceeds 1.32 V from gate to source or drain at any corner:

.. list-table::
   :header-rows: 1

   * - Device
     - Terminals
     - Peak
     - Corner and code
   * - core NMOS pair (both devices)
     - gate to source (the tail node)
     - 1.336 V
     - ss, code 0

At ss the tail node falls to about 0.1 V while the core oscillates (the tail mirror runs at the edge of triode, doc/failures.rst), which adds to the gate swing. The peak lasts a small part of each cycle and stays inside the 1.5 V of the model cards. Before the change the bank's switches and plate pull-downs of all three bits exceeded 1.32 V from gate to drain and source at every corner, up to 1.625 V at ff.
