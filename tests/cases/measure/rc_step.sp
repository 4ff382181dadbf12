rc step record for the settling tests
* A 1 V step at 1 us through 1 kohm into 1 nF (tau 1 us) writes rc_step.txt.
v1 in 0 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 50n 14u
let vout = v(out)
wrdata rc_step.txt vout
.endc
.end
