# Test input: the op-amp's limits with an ac bench whose deck is not there
include = "signoff/miller_opamp.limits.toml"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet/missing.sp"
