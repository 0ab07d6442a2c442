# Column cycle without word_line_gap
period = 35.0
# control edges (PRE, EQ, WE, DIN, sense enables) and word-line edges
edge = 0.2
word_line_edge = 1.0
precharge_width = 6.0
precharge_width_min = 5.0
precharge_width_max = 8.0
# PRE falling to the word line starting to rise
# small tail to large tail
large_tail_delay = 1.0
# large tail fully on to the word line falling, at least, at the longest PRE and every kit's delay
restore_time = 4.0
# word line and both tails fall together
word_line_fall = 24.0
# EQ stays high from here through any idle time until the next precharge, which it overlaps by one edge
equalize_start = 25.5
# the dummy word line falls while EQ is high and keeps the half level
dummy_fall = 29.0

# small tail after the word line crosses half its swing, one value per kit for every corner
[sense_delay]
sky130 = 9.0
sg13g2 = 9.0
