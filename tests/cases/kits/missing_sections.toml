# SKY130 table without the model sections
base = "sky130"
remove = ["simulation.sections"]
