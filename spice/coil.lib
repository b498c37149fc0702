* lumped centre-tapped coil, 1 nH differential, Q = 10 at 4.8 GHz
* the kit has no inductor model, so this stands for the drawn spiral until one is extracted

.subckt coil tp tn ct
* 0.5 nH halves, each with 1.508 ohm so wL/R = 10 at 4.8 GHz
lp tp ap 0.5n
rp ap ct 1.508
ln tn an 0.5n
rn an ct 1.508
.ends coil
