[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
unit = "dB"
