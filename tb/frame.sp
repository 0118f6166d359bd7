one frame of the channel at 1 nA

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp

.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current
* The reference comes from its own rail so that its power is counted apart, through a
* source with 1 G of output resistance and 1 pF of pad and cable.
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g
CREFERENCE iref 0 1p

* photodiode and column line
* The photodiode is sized at PD's level at tt, since no operating point of this bench holds
* the pixel in reset. Its size moves only the amplifier's feedback factor.
XPHOTODIODE pd 0 photodiode cpd=20f iphoto=1n bias=0.66
* The column line is a wire of 1 pF at every corner. A MIM of 1 pF would fall to 0.9 pF at bcs.
CCOLUMN col 0 1p

* channel
XCHANNEL pd col vr vs iref rst sel shr shs vddl vdd 0 channel
* Both sampling capacitors float until the first frame closes their gates, and the
* operating point does not converge at reltol 1e-5 unless they start at a column level.
* The middle node of the feedback capacitor floats too until the first reset.
.ic v(vr)=1.5 v(vs)=1.5 v(xchannel.xpixel.middle)=1

* sequencer
* The clock stays digital so that its edges never become analog time points.
ACLOCK 0 clock clock_oscillator
.model clock_oscillator d_osc cntl_array=[-1 1] freq_array=[50meg 50meg] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p
ASTIMULUS [reset_n start t_int11 t_int10 t_int9 t_int8 t_int7 t_int6 t_int5 t_int4 t_int3 t_int2 t_int1 t_int0] stimulus
.model stimulus d_source input_file="frame_stimulus.txt"
ASEQUENCER [clock reset_n start t_int11 t_int10 t_int9 t_int8 t_int7 t_int6 t_int5 t_int4 t_int3 t_int2 t_int1 t_int0]
+ [rst_digital sel_digital shr_digital shs_digital busy] sequencer
* Icarus cannot step back in time. Its outputs wait 10 ns, beyond the 2 ns largest step,
* so ngspice never has to cut back a step that the Verilog has already passed.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10n

* control lines
ABRIDGE [rst_digital sel_digital shr_digital shs_digital] [rst_drive sel_drive shr_drive shs_drive] bridge
.model bridge dac_bridge out_low=0 out_high={vddl} t_rise=3n t_fall=3n
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k

.save v(pd) v(col) v(vr) v(vs) v(rst) v(sel) v(shr) v(shs) v(vdd) v(vddl) v(reference_supply)
+ i(VDD) i(VDDL) i(VREFERENCE)

.control
* t_int of 290 clocks, near 60 % of the span
echo 0 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s > frame_stimulus.txt
echo 50n 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s >> frame_stimulus.txt
echo 510n 1s 1s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> frame_stimulus.txt
echo 610n 1s 0s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> frame_stimulus.txt
let t_int_clocks = 290

* ngspice lowers trtol to 1 whenever XSPICE parts are present, which costs 1.7 times
* the run time here. At tt the usual 7 moves the CDS output by less than 1 uV.
set xtrtol=7
tran 2n 9.6u

* frame edges
let frame_start = -1
let frame_end = -1
let reset_open = -1
let signal_open = -1
meas tran frame_start when v(rst)=0.5 rise=1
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
* difference of the two sampling gates' pedestals that their dummies are sized to cancel.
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
