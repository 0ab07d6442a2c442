# SKY130 table whose slow-corner small tail would fire after the word line falls
base = "sky130"
replace = { "column.sense_delay_ss" = 12.0 }
