* DAWVA model bench: input-referred noise density

* The 200 ohm source resistors are noiseless, so the density is the macro's own
vcm cm 0 0.65
vip sp cm dc 0 ac 1
ein sn cm sp cm -1
rsp sp inp 200 noisy=0
rsn sn inn 200 noisy=0

xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

.control
set num_threads=1
noise v(outp, outn) vip dec 10 10k 100meg
setplot noise1

* Refer to the differential input, which is twice vip
let vin_density = inoise_spectrum * 2
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt vin_density
.endc
