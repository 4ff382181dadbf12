* DAWVA model bench: a tone at 1 MHz for the third-order term

* The tone's peak on each side is the parameter tone, chosen by the model
* bench for 0.6 Vpp differential output.
vip sp 0 dc 0.65 sin(0.65 {tone} 1meg)
vin sn 0 dc 0.65 sin(0.65 {tone} 1meg 0 0 180)
rsp sp inp 200
rsn sn inn 200

xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

.control
set num_threads=1
save inp inn outp outn
tran 1n 4u 0 1n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
linearize vin vout
set wr_singlescale
set wr_vecnames
wrdata model_tone.txt vin vout
.endc
