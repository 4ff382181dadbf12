DAWVA gain_parts bench

* Splits the gain at 1 MHz into factors that multiply to it exactly, each
* printed in dB: the resistor ratio of the load half over Rref, the main
* devices' gm over the replica's chord gm (parted into the ratio of their
* drain voltages and the rest, the curvature of gm against the gate
* voltage), the replica's chord gm times Rref,
* the output impedance against the load string, the signal current lost
* into the triode devices, and the pole at 1 MHz. It reads device operating
* points, so it runs on the schematic without mismatch only.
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
vip sp cm dc 0 ac 0.5
vin sn cm dc 0 ac -0.5
rsp sp inp 200
rsn sn inn 200

* Control pins through 50 ohm
xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}

* Macro, ADC load and output current probes
xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp cgn cgn cga cga cgb cgb vdsref vdsref vbt vbt dawva_core
xadc outp outn 0 bench_adc_load
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

* Load string probe at 0.55 V and a readable copy of gain_code
vcode code 0 {gain_code}
iprobe probep proben dc 100u
xprobe probep proben vocm s0 s1 s2 0 dawva_load

.control
save code outp outn inp inn probep proben xdut.xamp.gb xdut.xamp.ga xdut.xamp.dp xdut.xamp.dn xdut.xamp.da xdut.xamp.db
op
let nominal = 10 ^ (4 * v(code) / 20)

* Take the resistor ratio
let r_half = (v(proben) - v(probep)) / 200e-6
let i_rref = (@n.xdut.xamp.xrep.xit.nsg13_lv_pmos[ids] + @n.xdut.xamp.xrep.xib.nsg13_lv_nmos[ids]) / 2
let rref = (v(xdut.xamp.gb) - v(xdut.xamp.ga)) / i_rref
let resistor_ratio = 16 * r_half / rref / nominal

* Take the main and replica transconductances
* The 16 units of a side are alike without mismatch, so one unit stands for them
let gm_main = 8 * (@n.xdut.xamp.xgm.xtp1.nsg13_lv_nmos[gm] + @n.xdut.xamp.xgm.xtn1.nsg13_lv_nmos[gm])
let i_difference = @n.xdut.xamp.xrep.xtb.nsg13_lv_nmos[ids] - @n.xdut.xamp.xrep.xta.nsg13_lv_nmos[ids]
let chord = i_difference / (v(xdut.xamp.gb) - v(xdut.xamp.ga))
let tangent_over_chord = gm_main / (16 * chord)
let chord_times_rref = chord * rref

* Part the gm ratio into drain voltage and curvature, since gm = k VDS in triode
let drain_offset = (v(xdut.xamp.dp) + v(xdut.xamp.dn)) / (v(xdut.xamp.da) + v(xdut.xamp.db))
let curvature = tangent_over_chord / drain_offset
set op_run = $curplot

* Measure the gain
ac dec 10 10k 1meg
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_10k find gain at=10k
meas ac gain_1m find gain at=1meg
set gain_run = $curplot

* Measure the differential output impedance with the inputs quiet
alter vip ac=0
alter vin ac=0
alter izp ac=0.5u
alter izn ac=-0.5u
ac dec 10 10k 1meg
let z_out = mag((v(outp) - v(outn)) / 0.5u)
meas ac z_10k find z_out at=10k
let output_impedance = z_10k / (2 * {$op_run}.r_half)

* Put the rest on the signal current lost before the cascodes
let current_loss = {$gain_run}.gain_10k / ({$op_run}.gm_main * z_10k / 2)
let pole = {$gain_run}.gain_1m / {$gain_run}.gain_10k

* Print every factor in dB
let resistor_ratio_db = 20 * log10({$op_run}.resistor_ratio)
let drain_offset_db = 20 * log10({$op_run}.drain_offset)
let curvature_db = 20 * log10({$op_run}.curvature)
let chord_times_rref_db = 20 * log10({$op_run}.chord_times_rref)
let output_impedance_db = 20 * log10(output_impedance)
let current_loss_db = 20 * log10(current_loss)
let pole_db = 20 * log10(pole)
let gain_error_db = 20 * log10({$gain_run}.gain_1m / {$op_run}.nominal)
let z_out_kohm = z_10k / 1e3
echo "resistor_ratio_db = $&resistor_ratio_db"
echo "drain_offset_db = $&drain_offset_db"
echo "curvature_db = $&curvature_db"
echo "chord_times_rref_db = $&chord_times_rref_db"
echo "output_impedance_db = $&output_impedance_db"
echo "current_loss_db = $&current_loss_db"
echo "pole_db = $&pole_db"
echo "gain_error_db = $&gain_error_db"
echo "z_out_kohm = $&z_out_kohm"
.endc
.end
