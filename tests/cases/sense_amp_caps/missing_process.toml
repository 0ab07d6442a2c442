[[corner]]
name = "tt"
vdd = 1.5
temp = 30
