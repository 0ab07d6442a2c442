v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 7 -60 -40 -40 -40 {}
L 7 -60 -20 -40 -20 {}
L 7 -60 0 -40 0 {}
L 7 -60 20 -40 20 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=BL dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=WL0 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=WL1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=PLATE dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {BL} -35 -45 0 0 0.2 0.2 {}
T {WL0} -35 -25 0 0 0.2 0.2 {}
T {WL1} -35 -5 0 0 0.2 0.2 {}
T {PLATE} -35 15 0 0 0.2 0.2 {}
T {VSS} -35 35 0 0 0.2 0.2 {}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
