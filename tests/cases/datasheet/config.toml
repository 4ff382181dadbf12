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
about = "output swing of the thd bench"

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
