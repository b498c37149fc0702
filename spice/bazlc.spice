.subckt bazlc vdd vss iref en b0 b1 b2 t0 t1 vtune outp outn
xcore tp tn tail vbn t0 t1 vdd vss core
xtail tail nbias vbn iref en vdd vss tail
xcoil tp tn ct coil
xvar tp tn vtune ct vss varactor
xbank tp tn ct b0 b1 b2 vdd vss bank
xbuf tp tn outp outn nbias en vdd vss buffer

* estimated loads of the rails between cells, at about 0.1 fF/um of 2 um upper metal
* the floor plan puts the coil above the core, with varactor and bank beside the tank rails and the tail cell below the core
cwtp tp vss 30f    $ tank rail from the core to coil, varactor, bank and buffer, about 300 um
cwtn tn vss 30f    $ as cwtp
cwct ct vss 10f    $ coil's centre tap to the varactor, about 100 um
cwtail tail vss 5f    $ core to tail cell, about 50 um
cwop outp vss 15f    $ buffer to the divider's input
cwon outn vss 15f    $ as cwop
.ends bazlc
