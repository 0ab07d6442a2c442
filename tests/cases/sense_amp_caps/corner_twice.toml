[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 30

[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 30
