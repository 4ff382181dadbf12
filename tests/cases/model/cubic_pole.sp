cubic through one pole for the model fit tests
* A 75 mV 1 MHz sine through 4 (x - 0.4 x^3) into one pole at 6.5 MHz
* writes cubic_pole.txt.
vin in 0 sin(0 0.075 1meg)
bcubic mid 0 v = 4 * (v(in) - 0.4 * v(in) * v(in) * v(in))
r1 mid out 1k
c1 out 0 24.4854p
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 1n
let vin = v(in)
let vout = v(out)
linearize vin vout
wrdata cubic_pole.txt vin vout
.endc
.end
