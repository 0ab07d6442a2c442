* track_strip_40, extracted by Magic
.subckt track_strip_40 SHIELD L R PLANE
Cw0 L PLANE 2.4e-15
Cw1 L R 4e-15
Cw2 L SHIELD 4.1e-15
Cw3 L untied_substrate 5e-18
Cw4 PLANE R 2.4e-15
Cw5 PLANE SHIELD 5.4e-15
Cw6 R SHIELD 4.1e-15
Cw7 R untied_substrate 5e-18
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends track_strip_40
