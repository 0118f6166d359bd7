one frame of the channel at 1 nA

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp
.include tb/channel_circuit.sp
.include tb/cosimulated_sequencer.sp

* The frame runs at every mismatch sample and resolves its conversion gain to 0.01 uV/e-, a
* fifth of a millivolt, so it takes reltol 1e-4 and a charge tolerance of 1e-15, which halves
* its time points at the control edges.
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-15

.save v(col) v(vr) v(vs) v(rst) v(sel) v(shr) v(shs) v(vdd) v(vddl) v(reference_supply)
+ i(VDD) i(VDDL) i(VREFERENCE)

.control
* t_int of 290 clocks, near 60 % of the span
echo 0 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s > stimulus.txt
echo 50n 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s >> stimulus.txt
echo 510n 1s 1s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> stimulus.txt
echo 610n 1s 0s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> stimulus.txt
let t_int_clocks = 290

* ngspice lowers trtol to 1 whenever XSPICE parts are present, which costs 1.7 times
* the run time here. At tt the usual 7 moves the CDS output by less than 1 uV.
set xtrtol=7
* The run stops just after SEL falls, where the rows read the frame's last levels.
tran 5n 9.24u

* frame edges
let frame_start = -1
let frame_end = -1
let reset_open = -1
let signal_open = -1
meas tran frame_start when v(sel)=0.5 rise=1
meas tran frame_end when v(sel)=0.5 fall=1
meas tran reset_open when v(shr)=0.5 fall=1
meas tran signal_open when v(shs)=0.5 fall=1
if frame_start < 0 or frame_end < 0 or reset_open < 0 or signal_open < 0
  echo frame: a control edge is missing
  quit 1
end

* both samples held at the end of the frame
let reset_level = -100
let signal_level = -100
meas tran reset_level find v(vr) at=frame_end
meas tran signal_level find v(vs) at=frame_end
if reset_level < -10 or signal_level < -10
  echo frame: a sample measure failed
  quit 1
end
let cds_mV = 1e3*(signal_level - reset_level)
let electrons = 1e-9*t_int_clocks*20e-9/1.602176634e-19
let cg_uV_per_e = 1e6*(signal_level - reset_level)/electrons

* power from every supply over the frame
let supply_power = -(v(vdd)*i(VDD) + v(vddl)*i(VDDL) + v(reference_supply)*i(VREFERENCE))
let power_average = -1
meas tran power_average avg supply_power from=frame_start to=frame_end
if power_average < 0
  echo frame: the power measure failed
  quit 1
end
let power_uW = 1e6*power_average

* column levels
* The pedestal is the CDS output less the column's own move between the two samples, the
* difference of the two sampling gates' pedestals, which differ only by the levels they take.
* The column is read at the logic edges, which the gates follow within a nanosecond, because
* each gate's opening kicks the column by tens of millivolts.
let release = -1
meas tran release when v(rst)=0.5 fall=1
if release < 0
  echo frame: the reset release is missing
  quit 1
end
let column_at_reset_sample = -100
let column_at_signal_sample = -100
let column_top = -100
meas tran column_at_reset_sample find v(col) at=reset_open
meas tran column_at_signal_sample find v(col) at=signal_open
meas tran column_top max v(col) from=release to=signal_open
if column_at_reset_sample < -10 or column_at_signal_sample < -10 or column_top < -10
  echo frame: a column measure failed
  quit 1
end
let column_reset_V = column_at_reset_sample
let pedestal_mV = 1e3*((signal_level - reset_level) - (column_at_signal_sample - column_at_reset_sample))
* the column source's compliance from the reset release to the signal sample
let vds_colsrc_min_mV = 1e3*(v(vdd)[0] - column_top)

let integration_us = 1e6*(signal_open - reset_open)
echo integration time $&integration_us us
print cds_mV cg_uV_per_e power_uW
print column_reset_V pedestal_mV vds_colsrc_min_mV
.endc

.end
