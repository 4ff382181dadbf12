DAWVA thd bench

* A 1 MHz tone sized for 0.6 Vpp differential at the 12 dB output. The deck
* settles for 2 us, writes the last 4 us for measure.thd and prints the
* supply power over the same span.
.param gain_code=3
.param tone=0.0377
.include circuits/dawva_core.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref iref vref bench_iref

* Input tone at 0.65 V common mode through 200 ohm
vip sp 0 dc 0.65 sin(0.65 {tone} 1meg)
vin sn 0 dc 0.65 sin(0.65 {-tone} 1meg)
rsp sp inp 200
rsn sn inn 200

* Control pins through 50 ohm
xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

* Macro and ADC load
xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp cgn cgn cga cga cgb cgb vdsref vdsref vbt vbt dawva_core
xadc outp outn 0 bench_adc_load

.control
save vdd outp outn vdd#branch
tran 1n 6u 0 1n
let vout = v(outp) - v(outn)
let power = -v(vdd) * i(vdd)
meas tran supply_power avg power from=2u to=6u
let power_mw = supply_power * 1e3
echo "power_mw = $&power_mw"
linearize vout
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
.end
