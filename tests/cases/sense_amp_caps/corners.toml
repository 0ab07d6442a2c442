# two corners of a made-up specification
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 30

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.25
temp = -35
params = {vpp = 3.0}
