bazlc across the band: amplitude, buffer swing and tail headroom
.include spice/bazlc.spice
.include benches/div_load.spice
.param code2=0 code1=0 code0=0 vtune={vdd-0.2} ton=0.1n
.include benches/harness.spice

* differential kick to start
ikick xdut.tn xdut.tp pulse(0 200u 0.2n 50p 50p 0.2n 1)

* copy of the core's tail mirror at the running gate bias, for its saturation voltage
* The extracted tail has renumbered devices, so its own mirror cannot be probed by name.
enb nbcopy 0 xdut.nbias 0 1
vdcopy dcopy 0 0.12
xmcopy dcopy nbcopy 0 0 sg13_lv_nmos w=1350u l=1u ng=90

.control
set num_threads=1
option method=gear reltol=1e-4

* every node is kept from 20 ns, for the terminal voltages that the post script reads
let high = @vdd[dc]
set high = $&high
set low = 0.2
set top = "$&high - 0.2"

* code 0, low-capacitance end
tran 5p 35n 20n 5p
write osc_c0.raw
let vdiff = v(xdut.tp) - v(xdut.tn)
let vbuf = v(outp) - v(outn)
meas tran a0 pp vdiff from=20n to=35n
meas tran o0 pp vbuf from=20n to=35n
meas tran d0 avg v(xdut.xtail.dt) from=20n to=35n
let s0 = @n.xmcopy.nsg13_lv_nmos[vdss]
set amp0 = "$&a0"
set buf0 = "$&o0"
let m0 = d0 - s0
set mar0 = "$&m0"

* code 4, mid tuning
alter @vb2[pwl] = [ 0 $high 1 $high ]
alter vtn dc = 0.6
tran 5p 35n 20n 5p
write osc_c4.raw
let vdiff = v(xdut.tp) - v(xdut.tn)
let vbuf = v(outp) - v(outn)
meas tran a4 pp vdiff from=20n to=35n
meas tran o4 pp vbuf from=20n to=35n
meas tran d4 avg v(xdut.xtail.dt) from=20n to=35n
let s4 = @n.xmcopy.nsg13_lv_nmos[vdss]
set amp4 = "$&a4"
set buf4 = "$&o4"
let m4 = d4 - s4
set mar4 = "$&m4"

* code 7, high-capacitance end
alter @vb1[pwl] = [ 0 $high 1 $high ]
alter @vb0[pwl] = [ 0 $high 1 $high ]
alter vtn dc = $low
tran 5p 35n 20n 5p
write osc_c7.raw
let vdiff = v(xdut.tp) - v(xdut.tn)
let vbuf = v(outp) - v(outn)
meas tran a7 pp vdiff from=20n to=35n
meas tran o7 pp vbuf from=20n to=35n
meas tran d7 avg v(xdut.xtail.dt) from=20n to=35n
let s7 = @n.xmcopy.nsg13_lv_nmos[vdss]
let m7 = d7 - s7

let amps = vector(3)
let amps[0] = $amp0
let amps[1] = $amp4
let amps[2] = a7
let bufs = vector(3)
let bufs[0] = $buf0
let bufs[1] = $buf4
let bufs[2] = o7
let margins = vector(3)
let margins[0] = $mar0
let margins[1] = $mar4
let margins[2] = m7
let vdiff_min_v = vecmin(amps)/2
let vbuf_min_v = vecmin(bufs)/2
let tail_margin_v = vecmin(margins)
echo "vdiff_min_v = $&vdiff_min_v"
echo "vbuf_min_v = $&vbuf_min_v"
echo "tail_margin_v = $&tail_margin_v"
.endc
.end
