v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Closed ring of substrate tap on VSS, with no devices} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VSS}
