[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = "60"
unit = "dB"
