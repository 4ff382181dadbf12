DAWVA powerdown bench

* PD stays high while CLK runs at 20 MHz. The supply current is averaged
* over the last 2 us of a transient, since an operating point would leave
* the sequencer's latches undecided. measure.nodes then prints the highest
* voltage that any pin or internal node reached over the run.
.include build/ctrl/dawva_ctrl.sp
.include circuits/dawva_core.sp
.include circuits/dawva.sp
.include benches/parts.sp

* Supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref iref vref bench_iref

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
tran 1n 3u 0 1n
meas tran idd avg i(vdd) from=1u to=3u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* Write each node's highest voltage over the run for measure.nodes
print vecmax(all) > powerdown_nodes.txt
.endc
.end
