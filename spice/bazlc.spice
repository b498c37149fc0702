.subckt bazlc vdd vss iref en b0 b1 b2 t0 t1 vtune outp outn
xcore tp tn tail vbn t0 t1 vdd vss core
xtail tail nbias vbn iref en vdd vss tail
xcoil tp tn ct coil
xvar tp tn vtune ct vss varactor
xbank tp tn b0 b1 b2 vdd vss bank
xbuf tp tn outp outn nbias en vdd vss buffer

* estimated wire loads
cwtp tp vss 80f
cwtn tn vss 80f
cwct ct vss 30f
cwtail tail vss 40f
cwop outp vss 15f
cwon outn vss 15f
.ends bazlc
