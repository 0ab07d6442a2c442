# SKY130 table whose plate sits on a supply the table does not have
base = "sky130"
replace = { "storage_cell.plate_supply" = "vplate" }
