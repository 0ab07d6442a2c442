# SG13G2 table without the array's share of the bitline wire
base = "sg13g2"
remove = ["column.array_wire_capacitance"]
