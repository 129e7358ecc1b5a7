rc step with a 1 ns time constant for the raw file reader
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 5p 8n
.control
run
write rc_step.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) i(vin)
.endc
.end
