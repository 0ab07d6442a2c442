# SKY130 table whose slow large tail finishes rising just before the word line falls
base = "sky130"
replace = { "column.sense_delay_ss" = 8.25 }
