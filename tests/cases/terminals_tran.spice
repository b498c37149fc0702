terminal voltages through two levels of subcircuits
* fet4 stands for a four-terminal transistor, loaded lightly so the sources set every node
.subckt fet4 d g s b w=1u
rd d b 1meg
rg g b 1meg
rs s b 1meg
.ends fet4

.subckt inner a k vss
* the gate swings 1 V against a drain at 0.2 V, so gate-drain peaks at 1.2 V
vg g vss sin(0 1 100meg)
xm1 a g vss vss fet4 w=1u   $ drain on a port
xm2 k g mid vss fet4 w=1u   ; source on a node of its own
vmid mid vss dc 0.3
.ends inner

.subckt outer p q vss
xin p q vss inner
.ends outer

va p 0 dc 0.2
vq q 0 sin(0.5 0.4 100meg 0 0 180)
xdut p q 0 outer
xother p q 0 0 fet4
.control
set num_threads=1
tran 10p 20n
write terminals.raw
.endc
.end
