DAWVA startup bench

* Five starts, each settling to 1% of its final 12 dB output for 20 mV in:
* 1. VDD ramps from 0 in 1 us with PD high, and PD falls at 1.5125 us,
*    midway between rising CLK edges.
* 2, 3. The replica integrator node starts at VSS or at VDD.
* 4, 5. Both outputs, the CMFB's integrating node, start at VSS or at VDD.
* Starts 2 to 5 use cores enabled from t = 0, with .ic holding the node
* only while the operating point is solved. Starts 1 to 3 also give the
* time from EN until VDSREF and the current of the bias branch XP0 are
* within 1% of their final values, so that the bias and the replica loop
* are seen to start on their own, apart from the reset.
*
* The rail starts run first as a circuit of their own, since the CLK edges
* of the supply start would force their small steps onto every core. The
* supply start then loads from this same deck with part=2.
.param gain_code=3
.param part=1
.include build/ctrl/dawva_ctrl.sp
.include circuits/dawva_core.sp
.include circuits/dawva.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55

* 20 mV differential at 0.65 V common mode
vip sp 0 0.66
vin sn 0 0.64

.if (part == 1)

* Inputs through 200 ohm
xiref2 iref2 vref bench_iref
xiref3 iref3 vref bench_iref
xiref4 iref4 vref bench_iref
xiref5 iref5 vref bench_iref
rsp2 sp inp2 200
rsn2 sn inn2 200
rsp3 sp inp3 200
rsn3 sn inn3 200
rsp4 sp inp4 200
rsn4 sn inn4 200
rsp5 sp inp5 200
rsn5 sn inn5 200

* Enabled cores for the rail starts
xpins2 enb2 rst2 s02 s12 s22 0 bench_static_pins code={gain_code} supply={vdd}
xpins3 enb3 rst3 s03 s13 s23 0 bench_static_pins code={gain_code} supply={vdd}
xpins4 enb4 rst4 s04 s14 s24 0 bench_static_pins code={gain_code} supply={vdd}
xpins5 enb5 rst5 s05 s15 s25 0 bench_static_pins code={gain_code} supply={vdd}
xdut2 inp2 inn2 outp2 outn2 vocm iref2 enb2 rst2 s02 s12 s22 vdd 0
+ cgp2 cgp2 cgn2 cgn2 cga2 cga2 cgb2 cgb2 vdsref2 vdsref2 vbt2 vbt2 dawva_core
xdut3 inp3 inn3 outp3 outn3 vocm iref3 enb3 rst3 s03 s13 s23 vdd 0
+ cgp3 cgp3 cgn3 cgn3 cga3 cga3 cgb3 cgb3 vdsref3 vdsref3 vbt3 vbt3 dawva_core
xdut4 inp4 inn4 outp4 outn4 vocm iref4 enb4 rst4 s04 s14 s24 vdd 0
+ cgp4 cgp4 cgn4 cgn4 cga4 cga4 cgb4 cgb4 vdsref4 vdsref4 vbt4 vbt4 dawva_core
xdut5 inp5 inn5 outp5 outn5 vocm iref5 enb5 rst5 s05 s15 s25 vdd 0
+ cgp5 cgp5 cgn5 cgn5 cga5 cga5 cgb5 cgb5 vdsref5 vdsref5 vbt5 vbt5 dawva_core
xadc2 outp2 outn2 0 bench_adc_load
xadc3 outp3 outn3 0 bench_adc_load
xadc4 outp4 outn4 0 bench_adc_load
xadc5 outp5 outn5 0 bench_adc_load

* Rail starts
.ic v(xdut2.xamp.x)=0 v(xdut3.xamp.x)={vdd}
.ic v(outp4)=0 v(outn4)=0 v(outp5)={vdd} v(outn5)={vdd}

.else

* Supply ramp with the sequencer, PD following VDD until 1.5125 us
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
xiref1 iref1 vref bench_iref
rsp1 sp inp1 200
rsn1 sn inn1 200
xclock1 clk1 0 bench_clock supply={vdd} start=1u
vpd pd_drive 0 pwl(0 0 1u {vdd} 1.5125u {vdd} 1.5135u 0)
vgain gain_drive 0 {vdd}
rpd pd_drive pd1 50
rg0 gain_drive g01 50
rg1 gain_drive g11 50
xdut1 inp1 inn1 outp1 outn1 g11 g01 pd1 clk1 ready1 iref1 vocm vdd_ramp 0 dawva
xadc1 outp1 outn1 0 bench_adc_load

.endif

.control
set wr_singlescale
set wr_vecnames

* Run the rail starts
save outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 vdsref2 vdsref3
+ @n.xdut2.xbias.xp0.nsg13_lv_pmos[ids] @n.xdut3.xbias.xp0.nsg13_lv_pmos[ids]
tran 5n 7.5u 0 5n

* Write the rail records
let vout = v(outp2) - v(outn2)
let vdsref = v(vdsref2)
let ibias = @n.xdut2.xbias.xp0.nsg13_lv_pmos[ids]
wrdata startup_integrator_low.txt vout vdsref ibias
let vout = v(outp3) - v(outn3)
let vdsref = v(vdsref3)
let ibias = @n.xdut3.xbias.xp0.nsg13_lv_pmos[ids]
wrdata startup_integrator_high.txt vout vdsref ibias
let vout = v(outp4) - v(outn4)
wrdata startup_outputs_low.txt vout
let vout = v(outp5) - v(outn5)
wrdata startup_outputs_high.txt vout

* Load and run the supply start
* Find its operating point as the wakeup bench does
alterparam part=2
reset
optran 1 0 1 10n 1u 0
save outp1 outn1 xdut1.en xdut1.vdsref @n.xdut1.xcore.xbias.xp0.nsg13_lv_pmos[ids]
tran 5n 7.5u 0 5n

* Write the supply record and the time of EN
meas tran enable_rise when v(xdut1.en)=0.6 rise=1
echo "$&enable_rise" > startup_enable.txt
let vout = v(outp1) - v(outn1)
let vdsref = v(xdut1.vdsref)
let ibias = @n.xdut1.xcore.xbias.xp0.nsg13_lv_pmos[ids]
wrdata startup_supply.txt vout vdsref ibias
.endc
.end
