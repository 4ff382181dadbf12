# A configuration for the mismatch breakdown tests

include = "signoff/dawva.limits.toml"

[spice]
options = "method=gear"

[[cell]]
name = "pair_cell"
schematic = "circuits/pair_cell.sp"
bench = "ac"
reason = "held by the ac bench"

[[cell]]
name = "bias_cell"
schematic  =  "circuits/bias_cell.sp"  # spaced
bench = "ac"
reason = "held by the ac bench"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
