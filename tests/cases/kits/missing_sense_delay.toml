# SKY130 table without the sense delay of the slow corner
base = "sky130"
remove = ["column.sense_delay_ss"]
