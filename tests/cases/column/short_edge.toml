# Column cycle with a control edge of 50 ps
period = 30.0
# control edges (PRE, EQ, WE, DIN, sense enables) and word-line edges
edge = 0.05
word_line_edge = 1.0
precharge_width = 6.0
precharge_width_min = 5.0
precharge_width_max = 8.0
# PRE falling to the word line starting to rise
word_line_gap = 1.0
# small tail to large tail
large_tail_delay = 1.0
# word line and both tails fall together
word_line_fall = 19.0
# EQ stays high from here through any idle time until the next precharge, which it overlaps by one edge
equalize_start = 20.5
# the dummy word line falls while EQ is high and keeps the half level
dummy_fall = 24.0
