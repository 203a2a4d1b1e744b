# One corner and two rows here, and one of each in included.toml
include = "tests/cases/sweep/included.toml"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "idd"
figure = "op.idd_ua"
max = 150
unit = "uA"
