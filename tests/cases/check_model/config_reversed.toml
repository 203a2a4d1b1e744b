# The corners of config.toml in the reverse order
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "c"
process = "ff"
vdd = 1.08
temp = 125
cap = "wcs"

[[corner]]
name = "b"
process = "ff"
vdd = 1.08
temp = 125
cap = "bcs"

[[corner]]
name = "a"
process = "ss"
vdd = 1.08
temp = 125
cap = "wcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
