# Corners for the check's pick of its corners, before those of config.toml
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "a"
process = "ss"
vdd = 1.08
temp = 125
cap = "wcs"

[[corner]]
name = "b"
process = "ff"
vdd = 1.08
temp = 125
cap = "bcs"
