v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirrored pair of one-transistor cells sharing one bitline contact} 0 -300 0 0 0.3 0.3 {}
T {Device names and sizes come from the kit table through the role symbols} 0 -270 0 0 0.2 0.2 {}
N 100 0 220 0 {lab=BL}
N 220 -50 220 0 {lab=BL}
N 220 0 220 50 {lab=BL}
N 100 -80 180 -80 {lab=WL0}
N 100 80 180 80 {lab=WL1}
N 220 -80 260 -80 {lab=VSS}
N 220 80 260 80 {lab=VSS}
N 220 -140 220 -110 {lab=SN0}
N 220 -140 380 -140 {lab=SN0}
N 380 -200 460 -200 {lab=SN0}
N 460 -200 460 -140 {lab=SN0}
N 380 -140 460 -140 {lab=SN0}
N 300 -170 340 -170 {lab=PLATE}
N 220 110 220 140 {lab=SN1}
N 220 140 380 140 {lab=SN1}
N 380 200 460 200 {lab=SN1}
N 460 140 460 200 {lab=SN1}
N 380 140 460 140 {lab=SN1}
N 300 170 340 170 {lab=PLATE}
C {iopin.sym} 100 0 2 0 {name=p1 lab=BL}
C {ipin.sym} 100 -80 0 0 {name=p2 lab=WL0}
C {ipin.sym} 100 80 0 0 {name=p3 lab=WL1}
C {ipin.sym} 300 -170 0 0 {name=p4 lab=PLATE}
C {iopin.sym} 100 250 2 0 {name=p5 lab=VSS}
C {nmos_role.sym} 200 -80 2 1 {name=pass0 role=pass width=storage_cell.pass_width length=storage_cell.pass_length}
C {nmos_role.sym} 360 -170 0 0 {name=capacitor0 role=storage_capacitor width=storage_cell.capacitor_width length=storage_cell.capacitor_length junction=none}
C {nmos_role.sym} 200 80 0 0 {name=pass1 role=pass width=storage_cell.pass_width length=storage_cell.pass_length}
C {nmos_role.sym} 360 170 2 1 {name=capacitor1 role=storage_capacitor width=storage_cell.capacitor_width length=storage_cell.capacitor_length junction=none}
C {lab_pin.sym} 260 -80 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 260 80 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 380 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 380 170 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 -140 0 0 {name=l5 lab=SN0}
C {lab_pin.sym} 220 140 0 0 {name=l6 lab=SN1}
C {lab_pin.sym} 340 170 0 0 {name=l7 lab=PLATE}
