v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Margin bench of the column: a 0 and a 1 against the dummy, less the latch offset} -600 -900 0 0 0.4 0.4 {}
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
C {code_shown.sym} -600 450 0 0 {name=figures only_toplevel=false value=".include margin_stimulus.spice
* latch nodes set for a latch-only step, and left to PRE in a read
.param latch_common = \{vdd\} latch_input = 0
.ic v(xdut.xsense.latch_left)=\{latch_only ? latch_common - latch_input / 2 : vdd\}
.ic v(xdut.xsense.latch_right)=\{latch_only ? latch_common + latch_input / 2 : vdd\}
.ic v(xdut.xsense.tail)=\{vdd\}
* row 9 holds a 0 from the start, row 5 gets a 1 from the priming write
.ic v(xdut.xleft[4].sn1)=0
.tran 0.1n \{t_stop\} 0 10n
.control
run
let difference = v(xdut.xsense.latch_right) - v(xdut.xsense.latch_left)
let common = (v(xdut.xsense.latch_right) + v(xdut.xsense.latch_left)) / 2
let sense = v(time_zero_sense)[0]
meas tran signal_zero find difference at=$&sense
meas tran common_zero find common at=$&sense
let sense = v(time_one_sense)[0]
meas tran signal_one find difference at=$&sense
meas tran common_one find common at=$&sense
let signal_one = -signal_one
let settled = v(time_prime_equalized)[0] + 0.5e-9
meas tran dummy find v(xdut.xright_dummy.sn0) at=$&settled
let dummy_mv = dummy * 1000
print dummy_mv
let signal_zero_mv = signal_zero * 1000
let signal_one_mv = signal_one * 1000
print signal_zero_mv signal_one_mv
set signal_zero = $&signal_zero
set signal_one = $&signal_one
let latch_common = (common_zero + common_one) / 2
set latch_common = $&latch_common
* latch offset: latch-only steps from the read's common level, by bisection on the input
alterparam latch_only = 1
alterparam latch_common = $latch_common
set low = -0.1
set high = 0.1
repeat 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam latch_input = $middle
  reset
  tran 10p 2.5n 0 50p
  let decision = v(xdut.xsense.latch_right) - v(xdut.xsense.latch_left)
  meas tran resolved find decision at=2.4n
  if resolved > 0
    set high = $middle
  else
    set low = $middle
  end
end
let offset = ($low + $high) / 2
let offset_mv = offset * 1000
print offset_mv
* margin: the worse of a 0 and a 1, each less the offset in its own direction
let margin_zero = $signal_zero - offset
let margin_one = $signal_one + offset
let margin_mv = margin_zero * 1000
if margin_one < margin_zero
  let margin_mv = margin_one * 1000
end
print margin_mv
.endc
"}
