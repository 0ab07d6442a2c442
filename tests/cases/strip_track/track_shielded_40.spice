* track_shielded_40, extracted by Magic
.subckt track_shielded_40 SHIELD T PLANE
Cw0 PLANE SHIELD 5.4e-15
Cw1 PLANE T 2.4e-15
Cw2 PLANE untied_substrate 4.8e-15
Cw3 SHIELD T 8.1e-15
Cw4 T untied_substrate 5e-18
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends track_shielded_40
