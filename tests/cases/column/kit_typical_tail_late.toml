# SKY130 table whose typical large tail just reaches the word line falling
base = "sky130"
replace = { "column.sense_delay_tt" = 8.35 }
