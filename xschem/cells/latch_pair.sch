v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled NMOS pair of the latch with a dummy device at each end} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=LEFT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=RIGHT}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=VSS}
C {nmos_role.sym} 0 -600 0 0 {name=dummy_left role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 20 -630 0 1 {name=l_dummy_left_1 lab=LEFT}
C {lab_pin.sym} -20 -600 0 0 {name=l_dummy_left_2 lab=VSS}
C {lab_pin.sym} 20 -570 0 1 {name=l_dummy_left_3 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l_dummy_left_4 lab=VSS}
C {nmos_role.sym} 220 -600 0 0 {name=latch_left role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 240 -630 0 1 {name=l_latch_left_1 lab=LEFT}
C {lab_pin.sym} 200 -600 0 0 {name=l_latch_left_2 lab=RIGHT}
C {lab_pin.sym} 240 -570 0 1 {name=l_latch_left_3 lab=TAIL}
C {lab_pin.sym} 240 -600 0 1 {name=l_latch_left_4 lab=VSS}
C {nmos_role.sym} 440 -600 0 0 {name=latch_right role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 460 -630 0 1 {name=l_latch_right_1 lab=RIGHT}
C {lab_pin.sym} 420 -600 0 0 {name=l_latch_right_2 lab=LEFT}
C {lab_pin.sym} 460 -570 0 1 {name=l_latch_right_3 lab=TAIL}
C {lab_pin.sym} 460 -600 0 1 {name=l_latch_right_4 lab=VSS}
C {nmos_role.sym} 660 -600 0 0 {name=dummy_right role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 680 -630 0 1 {name=l_dummy_right_1 lab=RIGHT}
C {lab_pin.sym} 640 -600 0 0 {name=l_dummy_right_2 lab=VSS}
C {lab_pin.sym} 680 -570 0 1 {name=l_dummy_right_3 lab=VSS}
C {lab_pin.sym} 680 -600 0 1 {name=l_dummy_right_4 lab=VSS}
