# SKY130 table with a unit glued to a rule value
base = "sky130"
replace = { "rules.poly_space" = "0.21um" }
