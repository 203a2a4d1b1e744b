kind = "analog"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "ugf"
figure = "ac.ugf_mhz"
min = 20
unit = "MHz"

[[spec]]
name = "pm"
figure = "ac.pm_deg"
min = 55
unit = "deg
