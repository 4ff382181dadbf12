DAWVA system bench

* The whole macro with its synthesised sequencer. PD falls at 0.2125 us and
* READY rises about 3.2 us later, with code 0 set from the start. G1 G0 then
* step through codes 1 to 3 every 1.5 us while a 1 MHz tone runs, and
* measure.gain compares the last period of each code with its nominal gain.
* Pin edges fall midway between rising CLK edges, so that no sample is
* taken while a pin moves.
.param tone=0.0377
.include build/ctrl/dawva_ctrl.sp
.include circuits/dawva_core.sp
.include circuits/dawva.sp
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

* Digital pins through 50 ohm with 1 ns edges
xclock clk 0 bench_clock supply={vdd}
vpd pd_drive 0 pwl(0 {vdd} 0.2125u {vdd} 0.2135u 0)
vg0 g0_drive 0 pwl(0 0 5.0125u 0 5.0135u {vdd} 6.5125u {vdd} 6.5135u 0 8.0125u 0 8.0135u {vdd})
vg1 g1_drive 0 pwl(0 0 6.5125u 0 6.5135u {vdd})
rpd pd_drive pd 50
rg0 g0_drive g0 50
rg1 g1_drive g1 50

* Macro and ADC load
xdut inp inn outp outn g1 g0 pd clk ready iref vocm vdd 0 dawva
xadc outp outn 0 bench_adc_load

.control
* Skip gmin stepping and fall back on 1 us of transient in 10 ns steps
* With the macro powered down, gmin stepping fails at tt and ss_cold after
* about 45 s, source stepping fails there too, and the transient converges.
* Source stepping converges at ff_hot, where a transient alone failed.
optran 1 0 1 10n 1u 0

save inp inn outp outn ready

* Cap the step at 4 ns, inside the 4.5 ns that measure.gain accepts at 1 MHz
tran 1n 9.5u 0 4n
meas tran ready_rise when v(ready)=0.6 rise=1
let ready_us = ready_rise * 1e6
echo "ready_us = $&ready_us"
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata system.txt vin vout
.endc
.end
