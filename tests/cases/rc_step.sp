* RC step response, rising step at 1 ns and falling step at 11 ns
vin in 0 pwl(0 0 1n 0 1.001n 1.8 11n 1.8 11.001n 0)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 1p 21n 0 1p
write rc_step.raw v(in) v(out)
.endc

.end
