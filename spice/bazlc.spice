.subckt bazlc vdd vss iref en b0 b1 b2 t0 t1 vtune outp outn
xcore tp tn tail vbn t0 t1 vdd vss core
xtail tail nbias vbn iref en vdd vss tail
xcoil tp tn ct coil
xvar tp tn vtune ct vss varactor
xbank tp tn ct b0 b1 b2 vdd vss bank
xbuf tp tn outp outn nbias en vdd vss buffer

* rails between cells, 0.1 fF/um of 2 um upper metal over the lengths of doc/floorplan.rst
cwtp tp vss 41f    $ coil to core 42 um, varactor 100 um, bank 91 um, buffer 178 um
cwtn tn vss 41f    $ as cwtp, the two run as a pair
cwct ct vss 80f    $ coil's centre tap round the coil to the varactor and bank, 830 um
cwtail tail vss 5f    $ core to tail cell, 52 um
.ends bazlc
