# SKY130 table without the poly spacing rule
base = "sky130"
remove = ["rules.poly_space"]
