# SKY130 table without the storage capacitor device
base = "sky130"
remove = ["devices.storage_capacitor"]
