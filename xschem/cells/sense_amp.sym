v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 7 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=BLL dir=inout}
T {BLL} -75 -115 0 0 0.15 0.15 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=BLR dir=inout}
T {BLR} -75 -95 0 0 0.15 0.15 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=PRE dir=in}
T {PRE} -75 -75 0 0 0.15 0.15 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=EQ dir=in}
T {EQ} -75 -55 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SENSE_SMALL dir=in}
T {SENSE_SMALL} -75 -35 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SENSE_LARGE dir=in}
T {SENSE_LARGE} -75 -15 0 0 0.15 0.15 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=WE dir=in}
T {WE} -75 5 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=DIN dir=in}
T {DIN} -75 25 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=DIN_B dir=in}
T {DIN_B} -75 45 0 0 0.15 0.15 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VR dir=in}
T {VR} -75 65 0 0 0.15 0.15 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VDD dir=inout}
T {VDD} -75 85 0 0 0.15 0.15 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VSS dir=inout}
T {VSS} -75 105 0 0 0.15 0.15 {}
L 7 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=RESET dir=out}
T {RESET} 75 -115 0 1 0.15 0.15 {}
L 7 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=SET dir=out}
T {SET} 75 -95 0 1 0.15 0.15 {}
T {@symname} 0 -145 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
