v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
T {VSS} -55 -5 0 0 0.15 0.15 {}
T {@symname} 0 -45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
