DAWVA loop_replica bench

* Tian's method at VDSREF, between the replica's level shift (VDSREF) and
* the four auxiliary amplifiers (VDSREF_LOOP), which are the loop's only
* load on that net.

.param gain_code=3
.include circuits/dawva_core.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref iref vref bench_iref

* Input at 0.65 V common mode through 200 ohm
vcm cm 0 0.65
rsp cm inp 200
rsn cm inn 200

* Control pins through 50 ohm
xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

* Loop probe
vtr vdsref_loop vdsref dc 0 ac 0
itr 0 vdsref dc 0 ac 0

* Macro and ADC load
xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp cgn cgn cga cga cgb cgb vdsref vdsref_loop vbt vbt dawva_core
xadc outp outn 0 bench_adc_load

.control
save vdsref vtr#branch
define tian(va, ib) ((va/(va+1))*((1+ib)/ib)-1)/(-(va/(va+1))-((1+ib)/ib)+2)
op

* Open the loop
alter vtr ac=1
ac dec 40 1k 2g
set voltage_run = $curplot
alter vtr ac=0
alter itr ac=1
ac dec 40 1k 2g
let t = tian({$voltage_run}.v(vdsref), i(vtr))
let tmag = mag(t)
let tphase = 180 + cph(t) * 180 / pi
meas ac ugf when tmag=1 fall=1
meas ac pm find tphase when tmag=1 fall=1
let ugf_mhz = ugf / 1e6

* Wrap the margin into -180..180, since cph can start a turn away
let pm_wrapped = pm - 360 * floor((pm + 180) / 360)
echo "pm_deg = $&pm_wrapped"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
