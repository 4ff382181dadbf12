DAWVA thd bench

* A 1 MHz tone at 0.6 Vpp differential output. The deck sizes the tone from
* the gain at 1 MHz of this corner and sample, settles for 2 us, and resizes
* it once if compression leaves the swing more than 0.5% off. It writes the
* last 4 us for measure.thd and prints the swing and the supply power over
* the same span.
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
* The negative side is the same sine turned by 180 degrees, so that one
* amplitude sets both sides when the deck resizes it.
vip sp 0 dc 0.65 sin(0.65 {tone} 1meg) ac 0.5
vin sn 0 dc 0.65 sin(0.65 {tone} 1meg 0 0 180) ac -0.5
rsp sp inp 200
rsn sn inn 200

* Control pins through 50 ohm
xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

* Macro and ADC load
xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp cgn cgn cga cga cgb cgb vdsref vdsref vbt vbt dawva_core
xadc outp outn 0 bench_adc_load

.control
save vdd sp sn outp outn vdd#branch

* Size the tone from the gain at 1 MHz
ac lin 1 1meg 1meg
let gain = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
let tone = 0.15 / gain
set tone = "$&tone"
alter @vip[sin] = [ 0.65 $tone 1meg ]
alter @vin[sin] = [ 0.65 $tone 1meg 0 0 180 ]

* Run the tone
* A step of at most 2 ns keeps the 1 ns resampling within 2e-5 of the
* tone's amplitude, below the 1e-4 that measure.thd allows.
tran 1n 6u 0 2n
let vout = v(outp) - v(outn)
meas tran output_max max vout from=2u to=6u
meas tran output_min min vout from=2u to=6u
let swing = output_max - output_min
set swing = "$&swing"

* Resize it once for compression
let swing_error = abs($swing / 0.6 - 1)
if swing_error > 0.005
  let tone = $tone * 0.6 / $swing
  set tone = "$&tone"
  alter @vip[sin] = [ 0.65 $tone 1meg ]
  alter @vin[sin] = [ 0.65 $tone 1meg 0 0 180 ]
  tran 1n 6u 0 2n
  let vout = v(outp) - v(outn)
  meas tran output_max max vout from=2u to=6u
  meas tran output_min min vout from=2u to=6u
  let swing = output_max - output_min
  set swing = "$&swing"
end
let input_vpp = 4 * $tone
echo "input_vpp = $&input_vpp"
echo "output_vpp = $swing"

* Measure the supply power
let power = -v(vdd) * i(vdd)
meas tran supply_power avg power from=2u to=6u
let power_mw = supply_power * 1e3
echo "power_mw = $&power_mw"

* Write the record
linearize vout
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
.end
