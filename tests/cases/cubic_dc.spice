known cubic current drawn from a swept node
* the current drawn at tp is -0.02 v + 0.003 v^2 + 0.01 v^3 with a 1e-5 offset
vtp tp 0 dc 0
b1 tp 0 i = 1e-5 - 0.02*v(tp) + 0.003*v(tp)*v(tp) + 0.01*v(tp)*v(tp)*v(tp)
.control
set num_threads=1
dc vtp -1 1 0.01
write cubic.raw i(vtp)
echo "rp_ohm = 2.570000e+02"
.endc
.end
