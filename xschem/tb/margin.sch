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
* latch nodes and tail precharged, row 9 holds a 0 from the start, row 5 gets a 1 from the priming write
.ic v(xdut.xsense.latch_left)=\{vdd\}
.ic v(xdut.xsense.latch_right)=\{vdd\}
.ic v(xdut.xsense.tail)=\{vdd\}
.ic v(xdut.xleft[4].sn1)=0
* offset steps: each bitline is forced to a level of its own through 10 mS while FORCE is high, the left
* one to VSS while CLEAR is high
v_force_left FORCE_LEFT 0 dc \{vdd / 2\}
v_force_right FORCE_RIGHT 0 dc \{vdd / 2\}
b_force_left BLL 0 I = 10m * v(FORCE) * (v(BLL) - v(FORCE_LEFT) * (1 - v(CLEAR)))
b_force_right BLR 0 I = 10m * v(FORCE) * (v(BLR) - v(FORCE_RIGHT))
.tran 0.1n \{t_stop\} 0 10n
.control
* The event times are levels of sources, so the run takes one step before it can read them.
stop when time > 1p
run
* reads, up to the quiet end of the last read
let pause = v(time_one_equalized)[0]
delete all
stop when time > $&pause
resume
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
* offset: bisection over -100 to +100 mV on the difference of the latch nodes where each step set it
* A bare name that matches a node, such as force, reads as its voltage, so these names avoid node names.
let target = (common_zero + common_one) / 2
let first_step = v(time_offset_start)[0]
let step_length = v(time_offset_step)[0]
let set_after = v(time_offset_set)[0] - first_step
let resolution = 0.2 / 512
let low = -0.1
let high = 0.1
* The turn-off of the transfer gates takes the nodes down by some 0.15 V and spreads their difference a
* little, so each step corrects the forced levels by what the last ones left on the nodes.
let forced_common = target + 0.15
let forced_common_last = forced_common
let set_level_last = 0
let slope = 1
let forced_input = 0
let forced_input_last = 0
let input_last = 0
let input_at_zero = 0
let gain = 1
let index = 0
let count = v(offset_steps)[0] + 1
repeat $&count
  let left = forced_common - forced_input / 2
  let right = forced_common + forced_input / 2
  alter v_force_left dc = $&left
  alter v_force_right dc = $&right
  * The stop condition stays armed after it fires, so each step deletes it and sets the next. The
  * first step only shows where the forcing leaves the nodes and stops once they are set.
  let until = first_step + (index + 1) * step_length
  if index eq 0
    let until = first_step + set_after + 0.05n
  end
  delete all
  stop when time > $&until
  resume
  let difference = v(xdut.xsense.latch_right) - v(xdut.xsense.latch_left)
  let common = (v(xdut.xsense.latch_right) + v(xdut.xsense.latch_left)) / 2
  * input and common level where the step set the nodes
  let at_time = first_step + index * step_length + set_after
  let before = time le at_time
  let point = floor(mean(before) * length(before) - 0.5)
  let share = (at_time - time[point]) / (time[point + 1] - time[point])
  let input = difference[point] + (difference[point + 1] - difference[point]) * share
  let set_level = common[point] + (common[point + 1] - common[point]) * share
  if index gt 0
    * decision at the end of the step
    let at_time = first_step + (index + 1) * step_length
    let before = time le at_time
    let point = floor(mean(before) * length(before) - 0.5)
    let share = (at_time - time[point]) / (time[point + 1] - time[point])
    let decision = difference[point] + (difference[point + 1] - difference[point]) * share
    if decision gt 0
      if input lt high
        let high = input
      end
    else
      if input gt low
        let low = input
      end
    end
    * gain and slope from steps far apart only, where the noise of a step does not count
    if abs(forced_input - forced_input_last) gt 5m
      let gain = (input - input_last) / (forced_input - forced_input_last)
    end
    if abs(forced_common - forced_common_last) gt 20m
      let slope = max(0.5, min(3, (set_level - set_level_last) / (forced_common - forced_common_last)))
    end
  end
  let forced_common_last = forced_common
  let set_level_last = set_level
  let forced_common = forced_common + (target - set_level) / slope
  let input_at_zero = input - gain * forced_input
  let forced_input_last = forced_input
  let input_last = input
  * The second decision tests 20 mV to the side of the first, which holds the offset of nearly every
  * sample (some 2 sigma), so that a search takes eight decisions and not ten; then the steps halve.
  let next_input = (low + high) / 2
  if index eq 1
    let next_input = low + 20m
    if high lt 0.1
      let next_input = high - 20m
    end
  end
  let forced_input = (next_input - input_at_zero) / gain
  let index = index + 1
  let width = high - low
  if width le resolution
    break
  end
end
let miss = abs(set_level - target)
if width gt 2 * resolution
  echo offset search failed: it ended $&width V wide
else
  if miss gt 5m
    echo offset search failed: the last step set the nodes $&miss V from the common level of the reads
  else
    let offset = (low + high) / 2
    let offset_mv = offset * 1000
    print offset_mv
    * margin: the worse of a 0 and a 1, each less the offset in its own direction
    let margin_zero = signal_zero - offset
    let margin_one = signal_one + offset
    let margin_mv = margin_zero * 1000
    if margin_one lt margin_zero
      let margin_mv = margin_one * 1000
    end
    print margin_mv
  end
end
.endc
"}
