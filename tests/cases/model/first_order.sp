first-order response for the model fit tests
* A gain of 4 into one pole at 6.5 MHz writes first_order.txt.
vin in 0 dc 0 ac 1
ebuf mid 0 in 0 4
r1 mid out 1k
c1 out 0 24.4854p
.control
set numdgt=10
set wr_singlescale
set wr_vecnames
ac dec 40 10k 100meg
let gain_db = db(v(out) / v(in))
let phase_deg = cph(v(out) / v(in)) * 180 / pi
wrdata first_order.txt gain_db phase_deg
.endc
.end
