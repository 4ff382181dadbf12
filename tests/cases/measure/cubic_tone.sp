cubic tone record for the THD tests
* A 0.3 V 1 MHz sine through v + 0.05 v^2 + 0.5 v^3 writes cubic_tone.txt.
vin in 0 sin(0 0.3 1meg)
bout out 0 v = v(in) + 0.05*v(in)*v(in) + 0.5*v(in)*v(in)*v(in)
r1 out 0 1k
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 1n 6.2u
let vout = v(out)
wrdata cubic_tone.txt vout
.endc
.end
