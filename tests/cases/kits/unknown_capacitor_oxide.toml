# SKY130 table with a capacitor oxide that names no device role
base = "sky130"
replace = { "storage_cell.capacitor_oxide" = "medium" }
