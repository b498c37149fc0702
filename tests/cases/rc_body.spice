rc step with a divider from the project and a value from the run folder
.include tests/cases/divider.spice
.include step.spice
v1 a 0 pulse(0 {top} 0 1n 1n 5n 10n)
xdiv a b divider
.control
set num_threads=1
tran 0.1n 20n
write rc_body.raw v(a) v(b)
.endc
.end
