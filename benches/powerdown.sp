DAWVA powerdown bench

* PD stays high while CLK runs at 20 MHz. Each run averages the current that
* every external source delivers over the last 2 us of a transient, since an
* operating point would leave the sequencer's latches undecided. The first
* run holds the reference's supply at VDD, and two more at 30 mV below and
* above it. The bench prints each source's average current as a magnitude,
* their sum in each run and the worst sum. measure.nodes then prints the
* highest voltage that any pin or internal node reached in the first run.
.include build/ctrl/dawva_ctrl.sp
.include circuits/dawva_core.sp
.include circuits/dawva.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
.param reference_offset=0
vref vref 0 {vdd + reference_offset}
vocm vocm 0 0.55
xiref iref_source vref bench_iref
viref iref_source iref 0

* Inputs at 0.65 V common mode through 200 ohm
vcm cm 0 0.65
rsp cm inp 200
rsn cm inn 200

* Digital pins through 50 ohm with 1 ns edges
xclock clk 0 bench_clock supply={vdd}
vpd pd_drive 0 {vdd}
vgain gain_drive 0 {vdd}
rpd pd_drive pd 50
rg0 gain_drive g0 50
rg1 gain_drive g1 50

* Macro and ADC load
xdut inp inn outp outn g1 g0 pd clk ready iref vocm vdd 0 dawva
xadc outp outn 0 bench_adc_load

.control
save all
* Find the operating point as the wakeup bench does, since ngspice's default
* fallback failed at ss, 0 C with bcs passives
optran 1 0 1 10n 1u 0
let worst = 0

* Run the reference's supply at VDD, then 30 mV below and above it
foreach offset 0 -0.03 0.03
  alterparam reference_offset = $offset
  reset
  tran 1n 3u 0 1n

  * Average each external source's current
  meas tran vdd_average avg i(vdd) from=1u to=3u
  meas tran reference_average avg i(viref) from=1u to=3u
  meas tran common_mode_average avg i(vcm) from=1u to=3u
  meas tran vocm_average avg i(vocm) from=1u to=3u
  meas tran clock_average avg i(v.xclock.vclk) from=1u to=3u
  meas tran pd_average avg i(vpd) from=1u to=3u
  meas tran gain_average avg i(vgain) from=1u to=3u
  let vdd_ua = abs(vdd_average) * 1e6
  let reference_ua = abs(reference_average) * 1e6
  let common_mode_ua = abs(common_mode_average) * 1e6
  let vocm_ua = abs(vocm_average) * 1e6
  let clock_ua = abs(clock_average) * 1e6
  let pd_ua = abs(pd_average) * 1e6
  let gain_ua = abs(gain_average) * 1e6
  let sum_ua = vdd_ua + reference_ua + common_mode_ua + vocm_ua + clock_ua + pd_ua + gain_ua
  echo "offset $offset: vdd $&vdd_ua reference $&reference_ua common_mode $&common_mode_ua vocm $&vocm_ua clock $&clock_ua pd $&pd_ua gain $&gain_ua uA"
  if sum_ua > worst
    let worst = sum_ua
  end

  * Print the supply current and the highest nodes at VDD
  if $offset = 0
    let idd_ua = -vdd_average * 1e6
    echo "idd_ua = $&idd_ua"
    echo "pin_current_ua_nominal = $&sum_ua"
    print vecmax(all) > powerdown_nodes.txt
  end
  if $offset = -0.03
    echo "pin_current_ua_low = $&sum_ua"
  end
  if $offset = 0.03
    echo "pin_current_ua_high = $&sum_ua"
  end
end
echo "pin_current_ua = $&worst"
.endc
.end
