# configuration read by the loop bench tests
include = "signoff/vertick.limits.toml"

[library]
cells = ["bias_beta", "coarse_cell", "dco_gate"]
schematic = "circuits/{cell}.sp"

[[bench]]
name = "loop"
command = "python3 scripts/loop_bench.py"
cell = ["bias_beta", "coarse_cell", "dco_gate"]

[[bench]]
name = "bias"
deck = "benches/bias.sp"
