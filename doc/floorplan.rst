Floor plan
==========

The macro is laid out about the tank's axis, a vertical line through the coil's two terminals and the core. The coil sits at the top. Core, varactor and bank hang from a horizontal pair of tank straps just under the coil, the buffer sits at the right-hand edge so that outp and outn leave the macro directly, and the tail cell lies under the core. Coordinates are in um, with the origin on the axis at the coil's lower edge. The plan places the drawn cells' outlines and pin labels as layout/core.py, bank.py and buffer.py write them. The top level itself is not drawn, and the coil's outline is an allowance for a 1 nH differential coil, not a drawn one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (w x h)
     - Lower left
     - Upper right
     - Pins that face the tank
   * - coil, lumped model
     - 200 x 200
     - (-100, 0)
     - (100, 200)
     - tp (-11.5, 0), tn (11.5, 0), ct (0, 200)
   * - core
     - 31.8 x 137.5
     - (-15.9, -147.5)
     - (15.9, -10)
     - tp (-11.5, -42.2), tn (11.5, -42.2), tail (0, -147)
   * - varactor
     - 115.2 x 174.3
     - (-151.5, -184.3)
     - (-36.3, -10)
     - tp (-94.9, -10.5), tn (-92.9, -10.5), ct (-143.9, -173.7)
   * - bank
     - 51.6 x 104.9
     - (35.9, -114.9)
     - (87.5, -10)
     - tp (37.4, -10.5), tn (86.0, -10.5), ct (61.7, -99.9)
   * - buffer
     - 111.6 x 45.0
     - (107.5, -55)
     - (219.1, -10)
     - tp (153.5, -10.5), tn (173.1, -10.5)
   * - tail
     - 141.8 x 179.2
     - (-26, -336.7)
     - (115.8, -157.5)
     - tail (4.9, -193.8)

Cells side by side are 20 um apart, and the tail cell sits 10 um under the core. The tank straps are a pair of 2 um TopMetal1 lines at y = -5 that run from the axis to each cell's centre and then along its top edge to its pins, so tp and tn have the same length to every cell. Their lengths, and the loads that spice/bazlc.spice puts on each net at 0.1 fF/um (area, fringe and the neighbouring strap), are:

.. list-table::
   :header-rows: 1

   * - Net
     - Run
     - Length (um)
     - Load (fF)
   * - tp, tn
     - coil terminals to the core's pins
     - 42
     - 4.2
   * - tp, tn
     - axis to the varactor
     - 100
     - 10.0
   * - tp, tn
     - axis to the bank
     - 91
     - 9.1
   * - tp, tn
     - axis to the buffer
     - 178
     - 17.8
   * - ct
     - coil's far side, round the coil's left edge, to the varactor and on under the core to the bank
     - 830
     - 83
   * - tail
     - core to tail cell
     - 52
     - 5.2

spice/bazlc.spice rounds these to 41 fF on tp and on tn, 80 fF on ct and 5 fF on tail. Everything inside a drawn cell comes from its extracted netlist, and nothing there is estimated. The wire from outp and outn to the divider, about 150 um and 15 fF a side, belongs to the PLL and sits in the benches' divider load (benches/div_load.spice). vbn, nbias, vtune and the logic inputs carry no RF, so their wires get no load.
