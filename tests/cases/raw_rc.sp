RC network for the raw reader test
* Two transient runs (the second with c2 altered) and one AC analysis,
* appended to one binary raw file, then the AC plot again as an ASCII raw
* file. ngspice runs in the test's directory.
vin in 0 pwl(0 0 100p 0 200p 1.8 2n 1.8) ac 1
r1 in mid 1k
c1 mid 0 100f
r2 mid out 2k
c2 out 0 50f
vsense out sense 0
rload sense 0 100k

.control
set filetype=binary
tran 10p 2n
write raw_rc.raw
set appendwrite
alter c2 = 200f
tran 10p 2n
write raw_rc.raw
ac dec 5 1meg 100g
write raw_rc.raw
set filetype=ascii
unset appendwrite
write raw_rc_ascii.raw
.endc
.end
