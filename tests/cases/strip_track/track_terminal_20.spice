* track_terminal_20, extracted by Magic
.subckt track_terminal_20 SHIELD T PLANE
Cw0 PLANE SHIELD 1.8e-15
Cw1 PLANE T 0.8f
Cw3 SHIELD T 4.5e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends track_terminal_20
