DAWVA ac bench

* Gain at 1 MHz for the code in gain_code, -3 dB bandwidth, and the
* on-resistance of the closed gain switch from a separate load at 0.55 V.
* At the operating point it prints the output common mode, its distance from
* VOCM, the CMFB pair's share of its tail on the M side, and replica A's VDS
* over its saturation voltage.
.param gain_code=3
.include circuits/dawva_core.sp
.include circuits/dawva_bias.sp
.include circuits/dawva_load.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref iref vref bench_iref

* Input at 0.65 V common mode through 200 ohm
vcm cm 0 0.65
vip sp cm dc 0 ac 0.5
vin sn cm dc 0 ac -0.5
rsp sp inp 200
rsn sn inn 200

* Control pins through 50 ohm
xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

* Macro and ADC load
xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp cgn cgn cga cga cgb cgb vdsref vdsref vbt vbt dawva_core
xadc outp outn 0 bench_adc_load

* Monitor devices
* The drawn core's devices lose their names in extraction, so copies in the
* bench, without mismatch, take the terminal voltages of replica A and of the
* CMFB's two diode loads and report their state.
emonitor_ga monitor_ga 0 xdut.xamp.ga 0 1
emonitor_da monitor_da 0 xdut.xamp.da 0 1
xmonitor_a monitor_da monitor_ga 0 0 sg13_lv_nmos w=4.8u l=3.6u as=1.63p ad=1.63p ps=10.3u pd=10.3u mm_ok=0
emonitor_supply monitor_supply 0 xdut.vdda 0 1
emonitor_d1 monitor_d1 0 xdut.xamp.cmfb_d1 0 1
emonitor_d2 monitor_d2 0 xdut.xamp.cmfb_d2 0 1
vmonitor_m monitor_d1 monitor_m 0
vmonitor_vocm monitor_d2 monitor_vocm 0
xmonitor_m monitor_m monitor_d1 monitor_supply monitor_supply sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
xmonitor_vocm monitor_vocm monitor_d2 monitor_supply monitor_supply sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0

* Switch probe and a readable copy of gain_code
vcode code 0 {gain_code}
iprobe probep proben dc 100u
xprobe probep proben vocm s0 s1 s2 0 dawva_load

.control
save code vocm outp outn inp inn vmonitor_m#branch vmonitor_vocm#branch xprobe.ap xprobe.an xprobe.bp xprobe.bn xprobe.cp xprobe.cn
op
let code = v(code)
let nominal_db = 4 * code
set nominal = "$&nominal_db"

* Print the output common mode
let output_common_mode = (v(outp) + v(outn)) / 2
let output_common_mode_error = (output_common_mode - v(vocm)) * 1e3
echo "output_common_mode_v = $&output_common_mode"
echo "output_common_mode_error_mv = $&output_common_mode_error"

* Print how much of the CMFB's range is in use
* The share is 0.5 when the trim sinks carry their balance current, and 0 or 1
* when the CMFB has run out of range.
let cmfb_m_current = i(vmonitor_m)
let cmfb_vocm_current = i(vmonitor_vocm)
let cmfb_share = cmfb_m_current / (cmfb_m_current + cmfb_vocm_current)
echo "cmfb_m_share = $&cmfb_share"

* Print replica A's triode margin
let replica_a_margin = @n.xmonitor_a.nsg13_lv_nmos[vds] / @n.xmonitor_a.nsg13_lv_nmos[vdss]
echo "replica_a_vds_over_vdsat = $&replica_a_margin"

* Measure the closed switch
if code = 0
  let ron = (v(xprobe.an) - v(xprobe.ap)) / 100e-6
end
if code = 1
  let ron = (v(xprobe.bn) - v(xprobe.bp)) / 100e-6
end
if code = 2
  let ron = (v(xprobe.cn) - v(xprobe.cp)) / 100e-6
end
if code < 3
  echo "ron_ohm = $&ron"
end

* Sweep the gain
ac dec 40 10k 1g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_1m find gain at=1meg
meas ac gain_10k find gain at=10k
let droop = gain - gain_10k + 3
meas ac bw when droop=0 fall=1
let error = gain_1m - $nominal
let bw_mhz = bw / 1e6
echo "gain_db = $&gain_1m"
echo "gain_error_db = $&error"
echo "bw_mhz = $&bw_mhz"
.endc
.end
