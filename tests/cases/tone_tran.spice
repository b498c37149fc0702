phase-modulated carriers and a slow tone for the sideband reader
* core: 4.80125 GHz with 1e-3 rad of PM at 20 MHz, ref: 1e-2 rad of PM, ct: 3 mV peak at 20 MHz
.param fc=4.80125e9 fm=20e6
btp tp 0 v = 0.4*sin(2*pi*fc*time + 1e-3*cos(2*pi*fm*time))
btn tn 0 v = -0.4*sin(2*pi*fc*time + 1e-3*cos(2*pi*fm*time))
brp rp 0 v = 0.4*sin(2*pi*fc*time + 1e-2*cos(2*pi*fm*time))
brn rn 0 v = -0.4*sin(2*pi*fc*time + 1e-2*cos(2*pi*fm*time))
bct ct 0 v = 0.7 + 3e-3*sin(2*pi*fm*time)
.control
set num_threads=1
tran 2p 400n 0 2p
write tone.raw v(tp) v(tn) v(rp) v(rn) v(ct)
.endc
.end
