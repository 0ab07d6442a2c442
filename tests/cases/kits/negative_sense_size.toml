# SKY130 table with a transfer device of negative width
base = "sky130"
replace = { "sense_amp.transfer_width" = -1.0 }
