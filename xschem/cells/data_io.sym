v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -60 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DIN dir=in}
T {DIN} -75 -45 0 0 0.15 0.15 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RESET dir=in}
T {RESET} -75 -25 0 0 0.15 0.15 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SET dir=in}
T {SET} -75 -5 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SENSE_LARGE dir=in}
T {SENSE_LARGE} -75 15 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDD dir=inout}
T {VDD} -75 35 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {VSS} -75 55 0 0 0.15 0.15 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DIN_B dir=out}
T {DIN_B} 75 -45 0 1 0.15 0.15 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DOUT dir=out}
T {DOUT} 75 -25 0 1 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
