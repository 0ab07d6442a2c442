# SKY130 table whose fast large tail just reaches the word line falling
base = "sky130"
replace = { "column.sense_delay_ff" = 8.35 }
