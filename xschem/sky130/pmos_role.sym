v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="tcleval(X@name @pinlist [kit_value model.@role ] L=[kit_value @length ] W=[kit_value @width ] [junction_cards [kit_value @width ] @junction ] nf=1 m=1)"
template="name=M1 role=core_pmos junction=0.29"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -20 0 2.5 0 {}
L 4 2.5 -15 2.5 15 {}
L 4 20 -30 20 -17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
P 4 4 15 17.5 10 15 10 20 15 17.5 {fill=true}
A 4 0 0 2.5 0 360 {}
T {@name} -2.5 -35 0 1 0.2 0.2 {}
T {@role} -2.5 -20 0 1 0.15 0.15 {layer=13}
T {D} 22.5 -27.5 0 0 0.1 0.1 {layer=7}
T {S} 22.5 20 0 0 0.1 0.1 {layer=7}
T {B} 22.5 -7.5 0 0 0.1 0.1 {layer=7}
T {G} -17.5 -12.5 0 0 0.1 0.1 {layer=7}
