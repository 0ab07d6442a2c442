* track_shielded_20, extracted by Magic
.subckt track_shielded_20 SHIELD T PLANE
Cw0 PLANE SHIELD 2.8e-15
Cw1 PLANE T 1.2e-15
Cw2 PLANE untied_substrate 2.5e-15
Cw3 SHIELD T 4.1e-15
Cw4 T untied_substrate 5e-18
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends track_shielded_20
