# SKY130 table with a layer given as one number
base = "sky130"
replace = { "layers.poly" = 66 }
