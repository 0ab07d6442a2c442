v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 7 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VDD dir=inout}
T {VDD} -95 -165 0 0 0.15 0.15 {}
L 7 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VSS dir=inout}
T {VSS} -95 -145 0 0 0.15 0.15 {}
L 7 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VWLL dir=in}
T {VWLL} -95 -125 0 0 0.15 0.15 {}
L 7 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=PLATE dir=in}
T {PLATE} -95 -105 0 0 0.15 0.15 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=BLL dir=inout}
T {BLL} -95 -85 0 0 0.15 0.15 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BLR dir=inout}
T {BLR} -95 -65 0 0 0.15 0.15 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=WLL[63:0] dir=in}
T {WLL[63:0]} -95 -45 0 0 0.15 0.15 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=WLR[63:0] dir=in}
T {WLR[63:0]} -95 -25 0 0 0.15 0.15 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=DWL dir=in}
T {DWL} -95 -5 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=DWR dir=in}
T {DWR} -95 15 0 0 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PRE dir=in}
T {PRE} -95 35 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EQ dir=in}
T {EQ} -95 55 0 0 0.15 0.15 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SENSE_SMALL dir=in}
T {SENSE_SMALL} -95 75 0 0 0.15 0.15 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=SENSE_LARGE dir=in}
T {SENSE_LARGE} -95 95 0 0 0.15 0.15 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=WE dir=in}
T {WE} -95 115 0 0 0.15 0.15 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=DIN dir=in}
T {DIN} -95 135 0 0 0.15 0.15 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VR dir=in}
T {VR} -95 155 0 0 0.15 0.15 {}
L 7 100 -160 120 -160 {}
B 5 117.5 -162.5 122.5 -157.5 {name=DOUT dir=out}
T {DOUT} 95 -165 0 1 0.15 0.15 {}
T {@symname} 0 -195 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
