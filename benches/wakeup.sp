DAWVA wakeup bench

* PD falls at 0.2125 us, midway between rising CLK edges, with 20 mV DC
* across the inputs and code 3 set. One sequencer drives two cores, one with
* 2 pF across its outputs and one with 4 pF from each output to VOCM, and
* each core writes its own record for measure.settle. The sequencer is
* shared so that its transistors are simulated once, and its outputs carry
* the pins of both cores. A third record holds the first core's output with
* READY for the datasheet. The run stops at 6.25 us, which leaves
* measure.settle its 1 us hold after a settling time of up to 5 us.
.include build/ctrl/dawva_ctrl.sp
.include circuits/dawva_core.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref1 iref1 vref bench_iref
xiref2 iref2 vref bench_iref

* 20 mV differential at 0.65 V common mode through 200 ohm
vip sp 0 0.66
vin sn 0 0.64
rsp1 sp inp1 200
rsn1 sn inn1 200
rsp2 sp inp2 200
rsn2 sn inn2 200

* Digital pins through 50 ohm with 1 ns edges
xclock clk 0 bench_clock supply={vdd}
vpd pd_drive 0 pwl(0 {vdd} 0.2125u {vdd} 0.2135u 0)
vgain gain_drive 0 {vdd}
rpd pd_drive pd 50
rg0 gain_drive g0 50
rg1 gain_drive g1 50

* Sequencer
xctrl clk pd g1 g0 en enb rst ready s0 s1 s2 vdd 0 dawva_ctrl

* Core with the differential ADC load
xdut1 inp1 inn1 outp1 outn1 vocm iref1 enb rst s0 s1 s2 vdd 0
+ cgp1 cgp1 cgn1 cgn1 cga1 cga1 cgb1 cgb1 vdsref1 vdsref1 vbt1 vbt1 dawva_core
xadc1 outp1 outn1 0 bench_adc_load

* Core with the common-mode ADC load
xdut2 inp2 inn2 outp2 outn2 vocm iref2 enb rst s0 s1 s2 vdd 0
+ cgp2 cgp2 cgn2 cgn2 cga2 cga2 cgb2 cgb2 vdsref2 vdsref2 vbt2 vbt2 dawva_core
xadc2 outp2 outn2 vocm 0 bench_adc_load_common

.control
* Skip gmin stepping and fall back on 1 us of transient in 10 ns steps
* With the macro powered down, gmin stepping fails at tt and ss_cold after
* about 45 s, source stepping fails there too, and the transient converges.
* Source stepping converges at ff_hot, where a transient alone failed.
optran 1 0 1 10n 1u 0

save outp1 outn1 outp2 outn2 ready rst
tran 5n 6.25u 0 5n
meas tran ready_rise when v(ready)=0.6 rise=1
let ready_us = ready_rise * 1e6
echo "ready_us = $&ready_us"

* Find the largest output across the reset switch
* The window starts 1 us after PD falls and ends when RST falls
meas tran reset_end when v(rst)=0.6 fall=1
let reset_window = (time ge 1.2125e-6) and (time le reset_end)
let reset_vout_mv = vecmax(abs(v(outp1) - v(outn1)) * reset_window) * 1e3
let reset_common_mv = vecmax(abs(v(outp2) - v(outn2)) * reset_window) * 1e3
if reset_common_mv > reset_vout_mv
  let reset_vout_mv = reset_common_mv
end
echo "reset_vout_mv = $&reset_vout_mv"

* Write the records
set wr_singlescale
set wr_vecnames
let vout = v(outp1) - v(outn1)
wrdata wakeup_differential.txt vout
let vout = v(outp2) - v(outn2)
wrdata wakeup_common.txt vout
let vout = v(outp1) - v(outn1)
let ready_v = v(ready)
wrdata wakeup_ready.txt vout ready_v
.endc
.end
