v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-transfer devices between the bitlines and the latch nodes} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=BLL}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=BLR}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=LEFT}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=RIGHT}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=GATE}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
C {nmos_role.sym} 0 -600 0 0 {name=transfer_left role=core_nmos width=sense_amp.transfer_width length=sense_amp.transfer_length}
C {lab_pin.sym} 20 -630 0 1 {name=l_transfer_left_1 lab=LEFT}
C {lab_pin.sym} -20 -600 0 0 {name=l_transfer_left_2 lab=GATE}
C {lab_pin.sym} 20 -570 0 1 {name=l_transfer_left_3 lab=BLL}
C {lab_pin.sym} 20 -600 0 1 {name=l_transfer_left_4 lab=VSS}
C {nmos_role.sym} 220 -600 0 0 {name=transfer_right role=core_nmos width=sense_amp.transfer_width length=sense_amp.transfer_length}
C {lab_pin.sym} 240 -630 0 1 {name=l_transfer_right_1 lab=RIGHT}
C {lab_pin.sym} 200 -600 0 0 {name=l_transfer_right_2 lab=GATE}
C {lab_pin.sym} 240 -570 0 1 {name=l_transfer_right_3 lab=BLR}
C {lab_pin.sym} 240 -600 0 1 {name=l_transfer_right_4 lab=VSS}
