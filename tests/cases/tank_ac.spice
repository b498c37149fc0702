parallel tank driven by 1 A across tp and tn
* 1 nH and 1.0994 pF resonate at 4.8 GHz, 257 ohm gives Q = 257/(2 pi 4.8e9 1e-9) = 8.52
iz tn tp dc 0 ac 1
l1 tp tn 1n
c1 tp tn 1.0994p
r1 tp tn 257
* dc paths to ground for the floating tank
rgp tp 0 1g
rgn tn 0 1g
.control
set num_threads=1
ac lin 2001 4e9 5.6e9
write tank.raw v(tp) v(tn)
.endc
.end
