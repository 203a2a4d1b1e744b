# Test input: the op-amp's limits with an ac bench whose deck has no title line
include = "signoff/miller_opamp.limits.toml"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet/untitled.sp"
