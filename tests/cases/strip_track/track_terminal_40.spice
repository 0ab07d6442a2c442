* track_terminal_40, extracted by Magic
.subckt track_terminal_40 SHIELD T PLANE
Cw0 PLANE SHIELD 3.6e-15
Cw1 PLANE T 1.6f
Cw3 SHIELD T 9.7e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends track_terminal_40
