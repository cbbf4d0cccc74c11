* RC step for the runner tests
.option seed=1 itl1=100 itl4=50
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 10p 5n
write ${raw} v(in) v(out)
.endc
.end
