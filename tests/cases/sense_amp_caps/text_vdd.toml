[[corner]]
name = "tt"
process = "tt"
vdd = "1.5"
temp = 30
