v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Data inverter, output latch clocked by the large tail, and output inverter of a column slice} -400 -760 0 0 0.3 0.3 {}
T {Device names and sizes come from the kit table through the role symbols} -400 -730 0 0 0.2 0.2 {}
T {RESET and SET reach the latch only while SENSE_LARGE is high, because the latch nodes can sag past the buffers' threshold before sense} -400 -700 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=DIN}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=RESET}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=SET}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=SENSE_LARGE}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
C {opin.sym} -400 -420 0 0 {name=p7 lab=DIN_B}
C {opin.sym} -400 -390 0 0 {name=p8 lab=DOUT}
C {nmos_role.sym} 0 -600 0 0 {name=data_inverter_n role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 20 -630 0 1 {name=l_data_inverter_n_1 lab=DIN_B}
C {lab_pin.sym} -20 -600 0 0 {name=l_data_inverter_n_2 lab=DIN}
C {lab_pin.sym} 20 -570 0 1 {name=l_data_inverter_n_3 lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l_data_inverter_n_4 lab=VSS}
C {pmos_role.sym} 220 -600 0 0 {name=data_inverter_p role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 240 -630 0 1 {name=l_data_inverter_p_1 lab=DIN_B}
C {lab_pin.sym} 200 -600 0 0 {name=l_data_inverter_p_2 lab=DIN}
C {lab_pin.sym} 240 -570 0 1 {name=l_data_inverter_p_3 lab=VDD}
C {lab_pin.sym} 240 -600 0 1 {name=l_data_inverter_p_4 lab=VDD}
C {nmos_role.sym} 440 -600 0 0 {name=q_n_reset role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 460 -630 0 1 {name=l_q_n_reset_1 lab=Q}
C {lab_pin.sym} 420 -600 0 0 {name=l_q_n_reset_2 lab=RESET}
C {lab_pin.sym} 460 -570 0 1 {name=l_q_n_reset_3 lab=RESET_STACK}
C {lab_pin.sym} 460 -600 0 1 {name=l_q_n_reset_4 lab=VSS}
C {nmos_role.sym} 660 -600 0 0 {name=q_n_hold role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 680 -630 0 1 {name=l_q_n_hold_1 lab=Q}
C {lab_pin.sym} 640 -600 0 0 {name=l_q_n_hold_2 lab=Q_B}
C {lab_pin.sym} 680 -570 0 1 {name=l_q_n_hold_3 lab=VSS}
C {lab_pin.sym} 680 -600 0 1 {name=l_q_n_hold_4 lab=VSS}
C {pmos_role.sym} 880 -600 0 0 {name=q_p_reset role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 900 -630 0 1 {name=l_q_p_reset_1 lab=Q_STACK}
C {lab_pin.sym} 860 -600 0 0 {name=l_q_p_reset_2 lab=RESET}
C {lab_pin.sym} 900 -570 0 1 {name=l_q_p_reset_3 lab=VDD}
C {lab_pin.sym} 900 -600 0 1 {name=l_q_p_reset_4 lab=VDD}
C {pmos_role.sym} 1100 -600 0 0 {name=q_p_hold role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 1120 -630 0 1 {name=l_q_p_hold_1 lab=Q}
C {lab_pin.sym} 1080 -600 0 0 {name=l_q_p_hold_2 lab=Q_B}
C {lab_pin.sym} 1120 -570 0 1 {name=l_q_p_hold_3 lab=Q_STACK}
C {lab_pin.sym} 1120 -600 0 1 {name=l_q_p_hold_4 lab=VDD}
C {nmos_role.sym} 0 -460 0 0 {name=q_b_n_set role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 20 -490 0 1 {name=l_q_b_n_set_1 lab=Q_B}
C {lab_pin.sym} -20 -460 0 0 {name=l_q_b_n_set_2 lab=SET}
C {lab_pin.sym} 20 -430 0 1 {name=l_q_b_n_set_3 lab=SET_STACK}
C {lab_pin.sym} 20 -460 0 1 {name=l_q_b_n_set_4 lab=VSS}
C {nmos_role.sym} 220 -460 0 0 {name=q_b_n_hold role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 240 -490 0 1 {name=l_q_b_n_hold_1 lab=Q_B}
C {lab_pin.sym} 200 -460 0 0 {name=l_q_b_n_hold_2 lab=Q}
C {lab_pin.sym} 240 -430 0 1 {name=l_q_b_n_hold_3 lab=VSS}
C {lab_pin.sym} 240 -460 0 1 {name=l_q_b_n_hold_4 lab=VSS}
C {pmos_role.sym} 440 -460 0 0 {name=q_b_p_set role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 460 -490 0 1 {name=l_q_b_p_set_1 lab=Q_B_STACK}
C {lab_pin.sym} 420 -460 0 0 {name=l_q_b_p_set_2 lab=SET}
C {lab_pin.sym} 460 -430 0 1 {name=l_q_b_p_set_3 lab=VDD}
C {lab_pin.sym} 460 -460 0 1 {name=l_q_b_p_set_4 lab=VDD}
C {pmos_role.sym} 660 -460 0 0 {name=q_b_p_hold role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 680 -490 0 1 {name=l_q_b_p_hold_1 lab=Q_B}
C {lab_pin.sym} 640 -460 0 0 {name=l_q_b_p_hold_2 lab=Q}
C {lab_pin.sym} 680 -430 0 1 {name=l_q_b_p_hold_3 lab=Q_B_STACK}
C {lab_pin.sym} 680 -460 0 1 {name=l_q_b_p_hold_4 lab=VDD}
C {nmos_role.sym} 880 -460 0 0 {name=output_n role=core_nmos width=sense_amp.output_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 900 -490 0 1 {name=l_output_n_1 lab=DOUT}
C {lab_pin.sym} 860 -460 0 0 {name=l_output_n_2 lab=Q_B}
C {lab_pin.sym} 900 -430 0 1 {name=l_output_n_3 lab=VSS}
C {lab_pin.sym} 900 -460 0 1 {name=l_output_n_4 lab=VSS}
C {pmos_role.sym} 1100 -460 0 0 {name=output_p role=core_pmos width=sense_amp.output_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 1120 -490 0 1 {name=l_output_p_1 lab=DOUT}
C {lab_pin.sym} 1080 -460 0 0 {name=l_output_p_2 lab=Q_B}
C {lab_pin.sym} 1120 -430 0 1 {name=l_output_p_3 lab=VDD}
C {lab_pin.sym} 1120 -460 0 1 {name=l_output_p_4 lab=VDD}
C {nmos_role.sym} 0 -320 0 0 {name=q_n_reset_enable role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 20 -350 0 1 {name=l_q_n_reset_enable_1 lab=RESET_STACK}
C {lab_pin.sym} -20 -320 0 0 {name=l_q_n_reset_enable_2 lab=SENSE_LARGE}
C {lab_pin.sym} 20 -290 0 1 {name=l_q_n_reset_enable_3 lab=VSS}
C {lab_pin.sym} 20 -320 0 1 {name=l_q_n_reset_enable_4 lab=VSS}
C {pmos_role.sym} 220 -320 0 0 {name=q_p_reset_enable role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 240 -350 0 1 {name=l_q_p_reset_enable_1 lab=Q_STACK}
C {lab_pin.sym} 200 -320 0 0 {name=l_q_p_reset_enable_2 lab=SENSE_LARGE}
C {lab_pin.sym} 240 -290 0 1 {name=l_q_p_reset_enable_3 lab=VDD}
C {lab_pin.sym} 240 -320 0 1 {name=l_q_p_reset_enable_4 lab=VDD}
C {nmos_role.sym} 440 -320 0 0 {name=q_b_n_set_enable role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 460 -350 0 1 {name=l_q_b_n_set_enable_1 lab=SET_STACK}
C {lab_pin.sym} 420 -320 0 0 {name=l_q_b_n_set_enable_2 lab=SENSE_LARGE}
C {lab_pin.sym} 460 -290 0 1 {name=l_q_b_n_set_enable_3 lab=VSS}
C {lab_pin.sym} 460 -320 0 1 {name=l_q_b_n_set_enable_4 lab=VSS}
C {pmos_role.sym} 660 -320 0 0 {name=q_b_p_set_enable role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 680 -350 0 1 {name=l_q_b_p_set_enable_1 lab=Q_B_STACK}
C {lab_pin.sym} 640 -320 0 0 {name=l_q_b_p_set_enable_2 lab=SENSE_LARGE}
C {lab_pin.sym} 680 -290 0 1 {name=l_q_b_p_set_enable_3 lab=VDD}
C {lab_pin.sym} 680 -320 0 1 {name=l_q_b_p_set_enable_4 lab=VDD}
