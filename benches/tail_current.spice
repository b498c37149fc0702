tail block: core current with the tail node held at its quiescent voltage
.param vtail=0.3    $ quiescent tail node, where the replica holds it

vdd vdd 0 {vdd}
iref vdd iref 100u
ven en 0 {vdd}
vtail tail 0 {vtail}
xdut tail nbias vbn iref en vdd 0 tail

.control
set num_threads=1
op
let itail_ma = -i(vtail)*1e3
echo "itail_ma = $&itail_ma"
.endc
.end
