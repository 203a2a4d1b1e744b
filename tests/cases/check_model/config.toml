# The included corners come first in signoff's order, then c
include = "tests/cases/check_model/config.limits.toml"

[[corner]]
name = "c"
process = "ff"
vdd = 1.08
temp = 125
cap = "wcs"
