v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read bench of the column: access time, bitline ratio, read energy} -600 -900 0 0 0.4 0.4 {}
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
C {code_shown.sym} -600 450 0 0 {name=figures only_toplevel=false value=".include read_stimulus.spice
* row 9 holds a 0 from the start, row 5 gets a 1 from the first write
.ic v(xdut.xleft[4].sn1)=0
.tran 0.1n \{t_stop\} 0 10n
.control
run
let difference = v(xdut.xsense.latch_right) - v(xdut.xsense.latch_left)
let half = v(VDD)[0] / 2
* read of a 0 (zero), and the 0 it leaves in the cell once the word line is low
let word = v(time_zero_word)[0]
let sense = v(time_zero_sense)[0]
meas tran difference_zero find difference at=$&sense
let signal_zero_mv = difference_zero * 1000
print signal_zero_mv
let before = word - 0.5e-9
meas tran precharged_zero find v(BLL) at=$&before
let precharged_zero_mv = precharged_zero * 1000
print precharged_zero_mv
meas tran dout_zero when v(DOUT)=$&half fall=1 td=$&word
let access_ns = (dout_zero - word) * 1e9
print access_ns
let settled = v(time_zero_equalized)[0] + 0.5e-9
meas tran dummy_zero find v(xdut.xright_dummy.sn0) at=$&settled
let dummy_zero_mv = dummy_zero * 1000
print dummy_zero_mv
let closed = v(time_zero_closed)[0]
meas tran restored_zero find v(xdut.xleft[4].sn1) at=$&closed
let restored_zero_mv = restored_zero * 1000
print restored_zero_mv
* read of a 1 (one)
let word = v(time_one_word)[0]
let sense = v(time_one_sense)[0]
meas tran difference_one find difference at=$&sense
let signal_one_mv = -difference_one * 1000
print signal_one_mv
let before = word - 0.5e-9
meas tran precharged_one find v(BLL) at=$&before
let precharged_one_mv = precharged_one * 1000
print precharged_one_mv
meas tran dout_one when v(DOUT)=$&half rise=1 td=$&word
let access_ns = (dout_one - word) * 1e9
print access_ns
let settled = v(time_one_equalized)[0] + 0.5e-9
meas tran dummy_one find v(xdut.xright_dummy.sn0) at=$&settled
let dummy_one_mv = dummy_one * 1000
print dummy_one_mv
* read of a 0 (idle_zero_read)
let word = v(time_idle_zero_read_word)[0]
let sense = v(time_idle_zero_read_sense)[0]
meas tran difference_idle_zero_read find difference at=$&sense
let signal_idle_zero_read_mv = difference_idle_zero_read * 1000
print signal_idle_zero_read_mv
let before = word - 0.5e-9
meas tran precharged_idle_zero_read find v(BLL) at=$&before
let precharged_idle_zero_read_mv = precharged_idle_zero_read * 1000
print precharged_idle_zero_read_mv
meas tran dout_idle_zero_read when v(DOUT)=$&half fall=1 td=$&word
let access_ns = (dout_idle_zero_read - word) * 1e9
print access_ns
let settled = v(time_idle_zero_read_equalized)[0] + 0.5e-9
meas tran dummy_idle_zero_read find v(xdut.xright_dummy.sn0) at=$&settled
let dummy_idle_zero_read_mv = dummy_idle_zero_read * 1000
print dummy_idle_zero_read_mv
let closed = v(time_idle_zero_read_closed)[0]
meas tran restored_idle_zero_read find v(xdut.xleft[4].sn1) at=$&closed
let restored_zero_mv = restored_idle_zero_read * 1000
print restored_zero_mv
* read of a 1 (idle_one_read)
let word = v(time_idle_one_read_word)[0]
let sense = v(time_idle_one_read_sense)[0]
meas tran difference_idle_one_read find difference at=$&sense
let signal_idle_one_read_mv = -difference_idle_one_read * 1000
print signal_idle_one_read_mv
let before = word - 0.5e-9
meas tran precharged_idle_one_read find v(BLL) at=$&before
let precharged_idle_one_read_mv = precharged_idle_one_read * 1000
print precharged_idle_one_read_mv
meas tran dout_idle_one_read when v(DOUT)=$&half rise=1 td=$&word
let access_ns = (dout_idle_one_read - word) * 1e9
print access_ns
let settled = v(time_idle_one_read_equalized)[0] + 0.5e-9
meas tran dummy_idle_one_read find v(xdut.xright_dummy.sn0) at=$&settled
let dummy_idle_one_read_mv = dummy_idle_one_read * 1000
print dummy_idle_one_read_mv
* transfer window: the signal 1 to 12 ns after the word line, one value a nanosecond
foreach delay 1 2 3 4 5 6 7 8 9 10 11 12
  let at = v(time_window_zero_word)[0] + $delay * 1e-9
  meas tran window find difference at=$&at
  let window_zero_mv = window * 1000
  print window_zero_mv
  let at = v(time_window_one_word)[0] + $delay * 1e-9
  meas tran window find difference at=$&at
  let window_one_mv = -window * 1000
  print window_one_mv
end
* supply energy of a read cycle, from VDD, the plate and VR
let power = -(v(VDD) * i(vvdd) + v(PLATE) * i(vplate) + v(VR) * i(v_reference))
let from = v(time_zero_start)[0]
let to = from + v(time_period)[0]
meas tran energy_zero integ power from=$&from to=$&to
let energy_fj = energy_zero * 1e15
print energy_fj
let from = v(time_one_start)[0]
let to = from + v(time_period)[0]
meas tran energy_one integ power from=$&from to=$&to
let energy_fj = energy_one * 1e15
print energy_fj
* bitline ratio from a 0 and a 1 shared onto the floating left bitline, transfer gates off;
* the word line's coupling is the same in both and drops out of the difference
let before = v(time_ratio_zero_before)[0]
let after = v(time_ratio_zero_after)[0]
meas tran zero_bitline_before find v(BLL) at=$&before
meas tran zero_bitline_after find v(BLL) at=$&after
meas tran zero_cell find v(xdut.xleft[4].sn1) at=$&before
let before = v(time_ratio_one_before)[0]
let after = v(time_ratio_one_after)[0]
meas tran one_bitline_before find v(BLL) at=$&before
meas tran one_bitline_after find v(BLL) at=$&after
meas tran one_cell find v(xdut.xleft[2].sn1) at=$&before
let shared = (one_bitline_after - one_bitline_before) - (zero_bitline_after - zero_bitline_before)
let swing = (one_cell - one_bitline_before) - (zero_cell - zero_bitline_before)
let share = shared / swing
let bitline_ratio = (1 - share) / share
print bitline_ratio
.endc
"}
