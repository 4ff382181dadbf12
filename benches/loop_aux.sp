DAWVA loop_aux bench

* Tian's method at each auxiliary amplifier's output. A 0 V source joins
* the amplifier (X) to the cascode gate (X_LOOP) and a current source feeds
* X. One run drives the voltage source, the other the current source, and
* the loop gain T follows from v(X) in the first and the source current in
* the second. It prints one pm_deg for each of the four loops.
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

* Loop probes
vtp cgp_loop cgp dc 0 ac 0
itp 0 cgp dc 0 ac 0
vtn cgn_loop cgn dc 0 ac 0
itn 0 cgn dc 0 ac 0
vta cga_loop cga dc 0 ac 0
ita 0 cga dc 0 ac 0
vtb cgb_loop cgb dc 0 ac 0
itb 0 cgb dc 0 ac 0

* Macro and ADC load
xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp_loop cgn cgn_loop cga cga_loop cgb cgb_loop vdsref vdsref vbt vbt dawva_core
xadc outp outn 0 bench_adc_load

.control
save cgp cgn cga cgb vtp#branch vtn#branch vta#branch vtb#branch
define tian(va, ib) ((va/(va+1))*((1+ib)/ib)-1)/(-(va/(va+1))-((1+ib)/ib)+2)
op

* Open each loop in turn
foreach loop p n a b
  alter vt$loop ac=1
  ac dec 40 1k 2g
  set voltage_run = $curplot
  alter vt$loop ac=0
  alter it$loop ac=1
  ac dec 40 1k 2g
  alter it$loop ac=0
  let t = tian({$voltage_run}.v(cg$loop), i(vt$loop))
  let tmag = mag(t)
  let tphase = 180 + cph(t) * 180 / pi
  let tdb = db(t)
  meas ac ugf when tmag=1 fall=1
  meas ac pm find tphase when tmag=1 fall=1
  meas ac t1m find tdb at=1meg
  let ugf_mhz = ugf / 1e6

  * Wrap the margin into -180..180, since cph can start a turn away
  let pm_wrapped = pm - 360 * floor((pm + 180) / 360)
  echo "pm_deg = $&pm_wrapped"
  echo "pm_deg_$loop = $&pm_wrapped"
  echo "ugf_mhz_$loop = $&ugf_mhz"
  echo "loop_gain_1mhz_db_$loop = $&t1m"
end
.endc
.end
