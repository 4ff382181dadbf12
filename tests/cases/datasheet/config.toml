# Configuration of the datasheet tests

include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"
cell = ["dawva_amp"]

[[bench]]
name = "logic"
command = "bash scripts/run_logic.sh"
no_corners = "Icarus has no process corner"

[[spec]]
name = "thd_swing"
figure = "thd.output_vpp"
min = 0.594
max = 0.606
unit = "V"
about = "output swing of the thd bench at each code"
at = { gain_code = [0, 3] }

[[bench]]
name = "loop_aux"
deck = "benches/loop_aux.sp"

[[spec]]
name = "pm_aux"
figure = "loop_aux.pm_deg"
min = 55
unit = "deg"
about = "each auxiliary amplifier loop"
at = { gain_code = [0, 3] }

[[spec]]
name = "thd_every_code"
figure = "thd.thd_db"
max = -46
unit = "dB"
about = "THD at each code"
at = { gain_code = [0, 3] }

[[spec]]
name = "pm_aux_crossing"
figure = "loop_aux.pm_deg"
min = 55
unit = "deg"
about = "each auxiliary amplifier loop at a crossing, every mismatch sample"
at = { vdd = 1.08, temp = 0, gain_code = 0 }
corners = ["ff_hot"]
samples = 2

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"

[[spec]]
name = "powerdown_pin_current"
figure = "powerdown.pin_current_ua"
max = 1
unit = "uA"
about = "sum of the pins' currents with PD high, the worst reference supply"
