v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=BLL dir=inout}
T {BLL} -55 -55 0 0 0.15 0.15 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=BLR dir=inout}
T {BLR} -55 -35 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=LEFT dir=inout}
T {LEFT} -55 -15 0 0 0.15 0.15 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RIGHT dir=inout}
T {RIGHT} -55 5 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GATE dir=in}
T {GATE} -55 25 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {VSS} -55 45 0 0 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
