.subckt divider in out
r1 in out 1k
r2 out 0 1k
.ends divider
