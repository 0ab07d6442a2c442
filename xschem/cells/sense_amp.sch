v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-transfer sense amplifier between two open bitlines} -400 -760 0 0 0.3 0.3 {}
T {Device names and sizes come from the kit table through the role symbols} -400 -730 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=BLL}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=BLR}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=PRE}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=EQ}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=SENSE_SMALL}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=SENSE_LARGE}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=WE}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=DIN}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=DIN_B}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=VR}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=VSS}
C {opin.sym} -400 -240 0 0 {name=p13 lab=RESET}
C {opin.sym} -400 -210 0 0 {name=p14 lab=SET}
C {nmos_role.sym} 0 -600 0 0 {name=transfer_left role=core_nmos width=sense_amp.transfer_width length=sense_amp.transfer_length}
C {lab_pin.sym} 20 -630 0 1 {name=l_transfer_left_1 lab=LATCH_LEFT}
C {lab_pin.sym} -20 -600 0 0 {name=l_transfer_left_2 lab=TRANSFER_GATE}
C {lab_pin.sym} 20 -570 0 1 {name=l_transfer_left_3 lab=BLL}
C {lab_pin.sym} 20 -600 0 1 {name=l_transfer_left_4 lab=VSS}
C {nmos_role.sym} 220 -600 0 0 {name=transfer_right role=core_nmos width=sense_amp.transfer_width length=sense_amp.transfer_length}
C {lab_pin.sym} 240 -630 0 1 {name=l_transfer_right_1 lab=LATCH_RIGHT}
C {lab_pin.sym} 200 -600 0 0 {name=l_transfer_right_2 lab=TRANSFER_GATE}
C {lab_pin.sym} 240 -570 0 1 {name=l_transfer_right_3 lab=BLR}
C {lab_pin.sym} 240 -600 0 1 {name=l_transfer_right_4 lab=VSS}
C {pmos_role.sym} 440 -600 0 0 {name=gate_pass role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 460 -630 0 1 {name=l_gate_pass_1 lab=TRANSFER_GATE}
C {lab_pin.sym} 420 -600 0 0 {name=l_gate_pass_2 lab=EQ}
C {lab_pin.sym} 460 -570 0 1 {name=l_gate_pass_3 lab=VR}
C {lab_pin.sym} 460 -600 0 1 {name=l_gate_pass_4 lab=VDD}
C {nmos_role.sym} 660 -600 0 0 {name=gate_clear role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 680 -630 0 1 {name=l_gate_clear_1 lab=TRANSFER_GATE}
C {lab_pin.sym} 640 -600 0 0 {name=l_gate_clear_2 lab=EQ}
C {lab_pin.sym} 680 -570 0 1 {name=l_gate_clear_3 lab=VSS}
C {lab_pin.sym} 680 -600 0 1 {name=l_gate_clear_4 lab=VSS}
C {nmos_role.sym} 880 -600 0 0 {name=latch_left role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 900 -630 0 1 {name=l_latch_left_1 lab=LATCH_LEFT}
C {lab_pin.sym} 860 -600 0 0 {name=l_latch_left_2 lab=LATCH_RIGHT}
C {lab_pin.sym} 900 -570 0 1 {name=l_latch_left_3 lab=TAIL}
C {lab_pin.sym} 900 -600 0 1 {name=l_latch_left_4 lab=VSS}
C {nmos_role.sym} 1100 -600 0 0 {name=latch_right role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 1120 -630 0 1 {name=l_latch_right_1 lab=LATCH_RIGHT}
C {lab_pin.sym} 1080 -600 0 0 {name=l_latch_right_2 lab=LATCH_LEFT}
C {lab_pin.sym} 1120 -570 0 1 {name=l_latch_right_3 lab=TAIL}
C {lab_pin.sym} 1120 -600 0 1 {name=l_latch_right_4 lab=VSS}
C {nmos_role.sym} 0 -460 0 0 {name=dummy_left role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 20 -490 0 1 {name=l_dummy_left_1 lab=LATCH_LEFT}
C {lab_pin.sym} -20 -460 0 0 {name=l_dummy_left_2 lab=VSS}
C {lab_pin.sym} 20 -430 0 1 {name=l_dummy_left_3 lab=VSS}
C {lab_pin.sym} 20 -460 0 1 {name=l_dummy_left_4 lab=VSS}
C {nmos_role.sym} 220 -460 0 0 {name=dummy_right role=core_nmos width=sense_amp.latch_width length=sense_amp.latch_length}
C {lab_pin.sym} 240 -490 0 1 {name=l_dummy_right_1 lab=LATCH_RIGHT}
C {lab_pin.sym} 200 -460 0 0 {name=l_dummy_right_2 lab=VSS}
C {lab_pin.sym} 240 -430 0 1 {name=l_dummy_right_3 lab=VSS}
C {lab_pin.sym} 240 -460 0 1 {name=l_dummy_right_4 lab=VSS}
C {pmos_role.sym} 440 -460 0 0 {name=latch_pmos_left role=core_pmos width=sense_amp.latch_pmos_width length=sense_amp.latch_pmos_length}
C {lab_pin.sym} 460 -490 0 1 {name=l_latch_pmos_left_1 lab=LATCH_LEFT}
C {lab_pin.sym} 420 -460 0 0 {name=l_latch_pmos_left_2 lab=LATCH_RIGHT}
C {lab_pin.sym} 460 -430 0 1 {name=l_latch_pmos_left_3 lab=VDD}
C {lab_pin.sym} 460 -460 0 1 {name=l_latch_pmos_left_4 lab=VDD}
C {pmos_role.sym} 660 -460 0 0 {name=latch_pmos_right role=core_pmos width=sense_amp.latch_pmos_width length=sense_amp.latch_pmos_length}
C {lab_pin.sym} 680 -490 0 1 {name=l_latch_pmos_right_1 lab=LATCH_RIGHT}
C {lab_pin.sym} 640 -460 0 0 {name=l_latch_pmos_right_2 lab=LATCH_LEFT}
C {lab_pin.sym} 680 -430 0 1 {name=l_latch_pmos_right_3 lab=VDD}
C {lab_pin.sym} 680 -460 0 1 {name=l_latch_pmos_right_4 lab=VDD}
C {pmos_role.sym} 880 -460 0 0 {name=precharge_left role=core_pmos width=sense_amp.precharge_width length=sense_amp.precharge_length}
C {lab_pin.sym} 900 -490 0 1 {name=l_precharge_left_1 lab=LATCH_LEFT}
C {lab_pin.sym} 860 -460 0 0 {name=l_precharge_left_2 lab=PRE_B}
C {lab_pin.sym} 900 -430 0 1 {name=l_precharge_left_3 lab=VDD}
C {lab_pin.sym} 900 -460 0 1 {name=l_precharge_left_4 lab=VDD}
C {pmos_role.sym} 1100 -460 0 0 {name=precharge_right role=core_pmos width=sense_amp.precharge_width length=sense_amp.precharge_length}
C {lab_pin.sym} 1120 -490 0 1 {name=l_precharge_right_1 lab=LATCH_RIGHT}
C {lab_pin.sym} 1080 -460 0 0 {name=l_precharge_right_2 lab=PRE_B}
C {lab_pin.sym} 1120 -430 0 1 {name=l_precharge_right_3 lab=VDD}
C {lab_pin.sym} 1120 -460 0 1 {name=l_precharge_right_4 lab=VDD}
C {pmos_role.sym} 0 -320 0 0 {name=precharge_tail role=core_pmos width=sense_amp.precharge_width length=sense_amp.precharge_length}
C {lab_pin.sym} 20 -350 0 1 {name=l_precharge_tail_1 lab=TAIL}
C {lab_pin.sym} -20 -320 0 0 {name=l_precharge_tail_2 lab=PRE_B}
C {lab_pin.sym} 20 -290 0 1 {name=l_precharge_tail_3 lab=VDD}
C {lab_pin.sym} 20 -320 0 1 {name=l_precharge_tail_4 lab=VDD}
C {nmos_role.sym} 220 -320 0 0 {name=precharge_inverter_n role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 240 -350 0 1 {name=l_precharge_inverter_n_1 lab=PRE_B}
C {lab_pin.sym} 200 -320 0 0 {name=l_precharge_inverter_n_2 lab=PRE}
C {lab_pin.sym} 240 -290 0 1 {name=l_precharge_inverter_n_3 lab=VSS}
C {lab_pin.sym} 240 -320 0 1 {name=l_precharge_inverter_n_4 lab=VSS}
C {pmos_role.sym} 440 -320 0 0 {name=precharge_inverter_p role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 460 -350 0 1 {name=l_precharge_inverter_p_1 lab=PRE_B}
C {lab_pin.sym} 420 -320 0 0 {name=l_precharge_inverter_p_2 lab=PRE}
C {lab_pin.sym} 460 -290 0 1 {name=l_precharge_inverter_p_3 lab=VDD}
C {lab_pin.sym} 460 -320 0 1 {name=l_precharge_inverter_p_4 lab=VDD}
C {nmos_role.sym} 660 -320 0 0 {name=small_tail role=core_nmos width=sense_amp.small_tail_width length=sense_amp.small_tail_length}
C {lab_pin.sym} 680 -350 0 1 {name=l_small_tail_1 lab=TAIL}
C {lab_pin.sym} 640 -320 0 0 {name=l_small_tail_2 lab=SENSE_SMALL}
C {lab_pin.sym} 680 -290 0 1 {name=l_small_tail_3 lab=VSS}
C {lab_pin.sym} 680 -320 0 1 {name=l_small_tail_4 lab=VSS}
C {nmos_role.sym} 880 -320 0 0 {name=large_tail role=core_nmos width=sense_amp.large_tail_width length=sense_amp.large_tail_length}
C {lab_pin.sym} 900 -350 0 1 {name=l_large_tail_1 lab=TAIL}
C {lab_pin.sym} 860 -320 0 0 {name=l_large_tail_2 lab=SENSE_LARGE}
C {lab_pin.sym} 900 -290 0 1 {name=l_large_tail_3 lab=VSS}
C {lab_pin.sym} 900 -320 0 1 {name=l_large_tail_4 lab=VSS}
C {nmos_role.sym} 1100 -320 0 0 {name=equalize role=core_nmos width=sense_amp.equalize_width length=sense_amp.equalize_length}
C {lab_pin.sym} 1120 -350 0 1 {name=l_equalize_1 lab=BLL}
C {lab_pin.sym} 1080 -320 0 0 {name=l_equalize_2 lab=EQ}
C {lab_pin.sym} 1120 -290 0 1 {name=l_equalize_3 lab=BLR}
C {lab_pin.sym} 1120 -320 0 1 {name=l_equalize_4 lab=VSS}
C {nmos_role.sym} 0 -180 0 0 {name=write_enable_left role=core_nmos width=sense_amp.write_width length=sense_amp.write_length}
C {lab_pin.sym} 20 -210 0 1 {name=l_write_enable_left_1 lab=LATCH_LEFT}
C {lab_pin.sym} -20 -180 0 0 {name=l_write_enable_left_2 lab=WE}
C {lab_pin.sym} 20 -150 0 1 {name=l_write_enable_left_3 lab=WRITE_LEFT}
C {lab_pin.sym} 20 -180 0 1 {name=l_write_enable_left_4 lab=VSS}
C {nmos_role.sym} 220 -180 0 0 {name=write_data_left role=core_nmos width=sense_amp.write_width length=sense_amp.write_length}
C {lab_pin.sym} 240 -210 0 1 {name=l_write_data_left_1 lab=WRITE_LEFT}
C {lab_pin.sym} 200 -180 0 0 {name=l_write_data_left_2 lab=DIN_B}
C {lab_pin.sym} 240 -150 0 1 {name=l_write_data_left_3 lab=VSS}
C {lab_pin.sym} 240 -180 0 1 {name=l_write_data_left_4 lab=VSS}
C {nmos_role.sym} 440 -180 0 0 {name=write_enable_right role=core_nmos width=sense_amp.write_width length=sense_amp.write_length}
C {lab_pin.sym} 460 -210 0 1 {name=l_write_enable_right_1 lab=LATCH_RIGHT}
C {lab_pin.sym} 420 -180 0 0 {name=l_write_enable_right_2 lab=WE}
C {lab_pin.sym} 460 -150 0 1 {name=l_write_enable_right_3 lab=WRITE_RIGHT}
C {lab_pin.sym} 460 -180 0 1 {name=l_write_enable_right_4 lab=VSS}
C {nmos_role.sym} 660 -180 0 0 {name=write_data_right role=core_nmos width=sense_amp.write_width length=sense_amp.write_length}
C {lab_pin.sym} 680 -210 0 1 {name=l_write_data_right_1 lab=WRITE_RIGHT}
C {lab_pin.sym} 640 -180 0 0 {name=l_write_data_right_2 lab=DIN}
C {lab_pin.sym} 680 -150 0 1 {name=l_write_data_right_3 lab=VSS}
C {lab_pin.sym} 680 -180 0 1 {name=l_write_data_right_4 lab=VSS}
C {nmos_role.sym} 880 -180 0 0 {name=reset_buffer_n role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 900 -210 0 1 {name=l_reset_buffer_n_1 lab=RESET}
C {lab_pin.sym} 860 -180 0 0 {name=l_reset_buffer_n_2 lab=LATCH_LEFT}
C {lab_pin.sym} 900 -150 0 1 {name=l_reset_buffer_n_3 lab=VSS}
C {lab_pin.sym} 900 -180 0 1 {name=l_reset_buffer_n_4 lab=VSS}
C {pmos_role.sym} 1100 -180 0 0 {name=reset_buffer_p role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 1120 -210 0 1 {name=l_reset_buffer_p_1 lab=RESET}
C {lab_pin.sym} 1080 -180 0 0 {name=l_reset_buffer_p_2 lab=LATCH_LEFT}
C {lab_pin.sym} 1120 -150 0 1 {name=l_reset_buffer_p_3 lab=VDD}
C {lab_pin.sym} 1120 -180 0 1 {name=l_reset_buffer_p_4 lab=VDD}
C {nmos_role.sym} 0 -40 0 0 {name=set_buffer_n role=core_nmos width=sense_amp.logic_nmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 20 -70 0 1 {name=l_set_buffer_n_1 lab=SET}
C {lab_pin.sym} -20 -40 0 0 {name=l_set_buffer_n_2 lab=LATCH_RIGHT}
C {lab_pin.sym} 20 -10 0 1 {name=l_set_buffer_n_3 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l_set_buffer_n_4 lab=VSS}
C {pmos_role.sym} 220 -40 0 0 {name=set_buffer_p role=core_pmos width=sense_amp.logic_pmos_width length=sense_amp.logic_length}
C {lab_pin.sym} 240 -70 0 1 {name=l_set_buffer_p_1 lab=SET}
C {lab_pin.sym} 200 -40 0 0 {name=l_set_buffer_p_2 lab=LATCH_RIGHT}
C {lab_pin.sym} 240 -10 0 1 {name=l_set_buffer_p_3 lab=VDD}
C {lab_pin.sym} 240 -40 0 1 {name=l_set_buffer_p_4 lab=VDD}
