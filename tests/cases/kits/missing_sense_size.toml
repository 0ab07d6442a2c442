# SG13G2 table without the latch width
base = "sg13g2"
remove = ["sense_amp.latch_width"]
