* DAWVA model bench: gain of one code against frequency

* Input at 0.65 V common mode through 200 ohm
vcm cm 0 0.65
vip sp cm dc 0 ac 0.5
vin sn cm dc 0 ac -0.5
rsp sp inp 200
rsn sn inn 200

xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

.control
set num_threads=1
ac dec 40 10k 100meg
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let phase_deg = cph((v(outp) - v(outn)) / (v(inp) - v(inn))) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt gain_db phase_deg
.endc
