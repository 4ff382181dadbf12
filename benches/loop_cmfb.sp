DAWVA loop_cmfb bench

* Tian's method at VBT, between the CMFB diode (VBT) and the trim sinks
* (VBT_LOOP). The output common-mode node is the dominant pole, so a larger
* common-mode load slows the loop and adds margin.
* Two macros run side by side, one with 2 pF across its outputs and one
* with 4 pF from each output to VOCM, and each prints its pm_deg and its
* loop gain at 1 kHz.

.param gain_code=3
.include circuits/dawva_core.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref1 iref1 vref bench_iref
xiref2 iref2 vref bench_iref

* Inputs at 0.65 V common mode through 200 ohm
vcm cm 0 0.65
rsp1 cm inp1 200
rsn1 cm inn1 200
rsp2 cm inp2 200
rsn2 cm inn2 200

* Control pins through 50 ohm
xpins1 enb1 rst1 s01 s11 s21 0 bench_static_pins code={gain_code} supply={vdd}
xpins2 enb2 rst2 s02 s12 s22 0 bench_static_pins code={gain_code} supply={vdd}

* Loop probes
vt1 vbt_loop1 vbt1 dc 0 ac 0
it1 0 vbt1 dc 0 ac 0
vt2 vbt_loop2 vbt2 dc 0 ac 0
it2 0 vbt2 dc 0 ac 0

* Macro with the differential ADC load
xdut1 inp1 inn1 outp1 outn1 vocm iref1 enb1 rst1 s01 s11 s21 vdd 0
+ cgp1 cgp1 cgn1 cgn1 cga1 cga1 cgb1 cgb1 vdsref1 vdsref1 vbt1 vbt_loop1 dawva_core
xadc1 outp1 outn1 0 bench_adc_load

* Macro with the common-mode ADC load
xdut2 inp2 inn2 outp2 outn2 vocm iref2 enb2 rst2 s02 s12 s22 vdd 0
+ cgp2 cgp2 cgn2 cgn2 cga2 cga2 cgb2 cgb2 vdsref2 vdsref2 vbt2 vbt_loop2 dawva_core
xadc2 outp2 outn2 vocm 0 bench_adc_load_common

.control
save vbt1 vbt2 vt1#branch vt2#branch
define tian(va, ib) ((va/(va+1))*((1+ib)/ib)-1)/(-(va/(va+1))-((1+ib)/ib)+2)
op

* Open each loop in turn
foreach load 1 2
  alter vt$load ac=1
  ac dec 40 1k 2g
  set voltage_run = $curplot
  alter vt$load ac=0
  alter it$load ac=1
  ac dec 40 1k 2g
  alter it$load ac=0
  let t = tian({$voltage_run}.v(vbt$load), i(vt$load))
  let tmag = mag(t)
  let tphase = 180 + cph(t) * 180 / pi
  meas ac ugf when tmag=1 fall=1
  meas ac pm find tphase when tmag=1 fall=1
  meas ac t1k find tmag at=1k
  let ugf_mhz = ugf / 1e6
  let t1k_db = 20 * log10(t1k)

  * Wrap the margin into -180..180, since cph can start a turn away
  let pm_wrapped = pm - 360 * floor((pm + 180) / 360)
  echo "pm_deg = $&pm_wrapped"
  echo "ugf_mhz_load$load = $&ugf_mhz"
  echo "loop_gain_1khz_db_load$load = $&t1k_db"
end
.endc
.end
