# Limits of the datasheet tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "gain_error"
figure = "ac.gain_error_db"
min = -0.5
max = 0.5
unit = "dB"
about = "gain at 1 MHz less its nominal"
at = { gain_code = [0, 3] }

[[spec]]
name = "gain_error_mismatch"
figure = "ac.gain_error_db"
min = -0.8
max = 0.8
unit = "dB"
about = "12 dB gain error, every mismatch sample"
at = { gain_code = 3 }
corners = ["ss_cold"]
samples = 3

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -46
unit = "dB"
about = "THD at 0.6 Vpp"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_db"
max = -52
unit = "dB"
about = "the same condition, stretch goal"
stretch = true

[[spec]]
name = "active_power"
figure = "thd.power_mw"
max = 1.4
unit = "mW"
about = "supply power at typical"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
min = -0.25
max = 0.25
unit = "dB"
about = "model gain less the transistors'"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
about = "failed checks in the sequencer bench"
corners = ["tt"]
