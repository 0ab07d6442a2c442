# SG13G2 table without the plate supply of the storage capacitor
base = "sg13g2"
remove = ["storage_cell.plate_supply"]
