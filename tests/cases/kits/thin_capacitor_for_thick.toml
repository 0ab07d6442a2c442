# SG13G2 table whose thick-oxide capacitor names the core device
base = "sg13g2"
replace = { "devices.storage_capacitor" = "sg13_lv_nmos" }
