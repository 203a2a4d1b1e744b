[[corner]]
name = "ff"
process = "ff"

[[spec]]
name = "pm"
figure = "ac.pm_deg"
min = 55
unit = "deg"
stretch = true
corners = ["tt"]
