DAWVA noise bench

* Input-referred noise density at 1 MHz and 12 dB from .noise. The 200 ohm
* source resistors are kept noiseless so that the figure is the macro's own.
.param gain_code=3
.include circuits/dawva_core.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref iref vref bench_iref

* Differential input at 0.65 V common mode through 200 ohm
vcm cm 0 0.65
vip sp cm dc 0 ac 1
ein sn cm sp cm -1
rsp sp inp 200 noisy=0
rsn sn inn 200 noisy=0

* Control pins through 50 ohm
xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

* Macro and ADC load
xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp cgn cgn cga cga cgb cgb vdsref vdsref vbt vbt dawva_core
xadc outp outn 0 bench_adc_load

.control
noise v(outp, outn) vip lin 1 1meg 1meg
setplot noise1

* Refer to the differential input, which is twice vip
let vin_nv = inoise_spectrum * 2e9
echo "vin_nv = $&vin_nv"
.endc
.end
