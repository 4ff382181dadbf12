DAWVA wakeup bench

* PD falls at 0.5 us with 20 mV DC across the inputs and code 3 set. Two
* macros run side by side, one with 2 pF across its outputs and one with
* 4 pF from each output to VOCM, and each writes its own record for
* measure.settle.
.include build/ctrl/dawva_ctrl.sp
.include circuits/dawva_core.sp
.include circuits/dawva.sp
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
xclock1 clk1 0 bench_clock supply={vdd}
xclock2 clk2 0 bench_clock supply={vdd}
vpd pd_drive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vgain gain_drive 0 {vdd}
rpd1 pd_drive pd1 50
rpd2 pd_drive pd2 50
rg01 gain_drive g01 50
rg11 gain_drive g11 50
rg02 gain_drive g02 50
rg12 gain_drive g12 50

* Macro with the differential ADC load
xdut1 inp1 inn1 outp1 outn1 g11 g01 pd1 clk1 ready1 iref1 vocm vdd 0 dawva
xadc1 outp1 outn1 0 bench_adc_load

* Macro with the common-mode ADC load
xdut2 inp2 inn2 outp2 outn2 g12 g02 pd2 clk2 ready2 iref2 vocm vdd 0 dawva
xadc2 outp2 outn2 vocm 0 bench_adc_load_common

.control
save outp1 outn1 outp2 outn2 ready1
tran 2n 9.5u 0 2n
meas tran ready_rise when v(ready1)=0.6 rise=1
let ready_us = ready_rise * 1e6
echo "ready_us = $&ready_us"
set wr_singlescale
set wr_vecnames
let vout = v(outp1) - v(outn1)
wrdata wakeup_differential.txt vout
let vout = v(outp2) - v(outn2)
wrdata wakeup_common.txt vout
.endc
.end
