rc step for the raw file reader
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 0.1n 20n
write rc.raw v(a) v(b) i(v1)
set filetype=ascii
write rc_ascii.raw v(a) v(b) i(v1)
.endc
.end
