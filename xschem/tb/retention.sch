v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retention bench of the column: a 0 and a 1 held against their worst bitline states} -600 -900 0 0 0.4 0.4 {}
T {Sources of the control signals, word lines and VR come from the stimulus file that the build writes} -600 -850 0 0 0.25 0.25 {}
C {column.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -160 0 0 {name=l_vdd lab=VDD}
C {lab_pin.sym} -120 -140 0 0 {name=l_vss lab=GND}
C {lab_pin.sym} -120 -120 0 0 {name=l_vwll lab=VWLL}
C {lab_pin.sym} -120 -100 0 0 {name=l_plate lab=PLATE}
C {lab_pin.sym} -120 -80 0 0 {name=l_bll lab=BLL}
C {lab_pin.sym} -120 -60 0 0 {name=l_blr lab=BLR}
C {ipin.sym} -120 -40 0 0 {name=l_wll lab=WLL[63:0]}
C {ipin.sym} -120 -20 0 0 {name=l_wlr lab=WLR[63:0]}
C {ipin.sym} -120 0 0 0 {name=l_dwl lab=DWL}
C {ipin.sym} -120 20 0 0 {name=l_dwr lab=DWR}
C {ipin.sym} -120 40 0 0 {name=l_pre lab=PRE}
C {ipin.sym} -120 60 0 0 {name=l_eq lab=EQ}
C {ipin.sym} -120 80 0 0 {name=l_sense_small lab=SENSE_SMALL}
C {ipin.sym} -120 100 0 0 {name=l_sense_large lab=SENSE_LARGE}
C {ipin.sym} -120 120 0 0 {name=l_we lab=WE}
C {ipin.sym} -120 140 0 0 {name=l_din lab=DIN}
C {ipin.sym} -120 160 0 0 {name=l_vr lab=VR}
C {lab_pin.sym} 120 -160 0 1 {name=l_dout lab=DOUT}
C {vsource.sym} 400 300 0 0 {name=vvdd value=\{vdd\}}
C {lab_pin.sym} 400 270 0 0 {name=l_vvdd_p lab=VDD}
C {gnd.sym} 400 330 0 0 {name=l_vvdd_m}
C {vsource.sym} 520 300 0 0 {name=vplate value=\{plate_level\}}
C {lab_pin.sym} 520 270 0 0 {name=l_vplate_p lab=PLATE}
C {gnd.sym} 520 330 0 0 {name=l_vplate_m}
C {vsource.sym} 640 300 0 0 {name=vvwll value=\{vwll\}}
C {lab_pin.sym} 640 270 0 0 {name=l_vvwll_p lab=VWLL}
C {gnd.sym} 640 330 0 0 {name=l_vvwll_m}
C {capa.sym} 760 300 0 0 {name=cwire_left value=\{bitline_wire\} m=1}
C {lab_pin.sym} 760 270 0 0 {name=l_cwire_left_p lab=BLL}
C {gnd.sym} 760 330 0 0 {name=l_cwire_left_m}
C {capa.sym} 880 300 0 0 {name=cwire_right value=\{bitline_wire\} m=1}
C {lab_pin.sym} 880 270 0 0 {name=l_cwire_right_p lab=BLR}
C {gnd.sym} 880 330 0 0 {name=l_cwire_right_m}
C {capa.sym} 1000 300 0 0 {name=cdout value=5f m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l_cdout_p lab=DOUT}
C {gnd.sym} 1000 330 0 0 {name=l_cdout_m}
C {code_shown.sym} -600 450 0 0 {name=figures only_toplevel=false value=".include retention_stimulus.spice
.tran 0.1n \{t_stop\} 0 10n
.control
run
let difference = v(xdut.xsense.latch_right) - v(xdut.xsense.latch_left)
let hold_us = (v(time_hold_zero_end)[0] - v(time_hold_zero_begin)[0]) * 1e6
let required_signal_mv = v(required_signal)[0] * 1000
print hold_us required_signal_mv
* a 0 in row 9 with the left bitline high, the right dummy with its bitline low
let begin = v(time_hold_zero_begin)[0]
let end = v(time_hold_zero_end)[0]
meas tran cell_start find v(xdut.xleft[4].sn1) at=$&begin
meas tran dummy_start find v(xdut.xright_dummy.sn0) at=$&begin
meas tran cell_end find v(xdut.xleft[4].sn1) at=$&end
meas tran dummy_end find v(xdut.xright_dummy.sn0) at=$&end
let difference_start_zero_mv = (dummy_start - cell_start) * 1000
let difference_end_zero_mv = (dummy_end - cell_end) * 1000
let sense = v(time_zero_sense)[0]
meas tran signal_zero find difference at=$&sense
let signal_zero_mv = signal_zero * 1000
print difference_start_zero_mv difference_end_zero_mv signal_zero_mv
* a 1 in row 5 with the left bitline low, the right dummy with its bitline high
let begin = v(time_hold_one_begin)[0]
let end = v(time_hold_one_end)[0]
meas tran cell_start find v(xdut.xleft[2].sn1) at=$&begin
meas tran dummy_start find v(xdut.xright_dummy.sn0) at=$&begin
meas tran cell_end find v(xdut.xleft[2].sn1) at=$&end
meas tran dummy_end find v(xdut.xright_dummy.sn0) at=$&end
let difference_start_one_mv = (cell_start - dummy_start) * 1000
let difference_end_one_mv = (cell_end - dummy_end) * 1000
let sense = v(time_one_sense)[0]
meas tran signal_one find difference at=$&sense
let signal_one_mv = -signal_one * 1000
print difference_start_one_mv difference_end_one_mv signal_one_mv
.endc
"}
