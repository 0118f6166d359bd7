integration time sweep of the channel at 1 nA

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp

* At the first fitted point 1 pA of residual current is a relative deviation as large as
* the whole limit, so the currents and charges are resolved far below the photocurrent.
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current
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
ARESET [reset_n] reset_stimulus
.model reset_stimulus d_source input_file="sweep_reset.txt"
* Start and t_int are levels that the control section sets from the calibration frames, so the
* exposures land on both ends of the span at whatever conversion gain the corner gives.
VSTART start_level 0 PWL(0 0 1 0)
VTINT11 t_int_level11 0 PWL(0 0 1 0)
VTINT10 t_int_level10 0 PWL(0 0 1 0)
VTINT9 t_int_level9 0 PWL(0 0 1 0)
VTINT8 t_int_level8 0 PWL(0 0 1 0)
VTINT7 t_int_level7 0 PWL(0 0 1 0)
VTINT6 t_int_level6 0 PWL(0 0 1 0)
VTINT5 t_int_level5 0 PWL(0 0 1 0)
VTINT4 t_int_level4 0 PWL(0 0 1 0)
VTINT3 t_int_level3 0 PWL(0 0 1 0)
VTINT2 t_int_level2 0 PWL(0 0 1 0)
VTINT1 t_int_level1 0 PWL(0 0 1 0)
VTINT0 t_int_level0 0 PWL(0 0 1 0)
ALEVELS [start_level t_int_level11 t_int_level10 t_int_level9 t_int_level8 t_int_level7 t_int_level6
+ t_int_level5 t_int_level4 t_int_level3 t_int_level2 t_int_level1 t_int_level0]
+ [start t_int11 t_int10 t_int9 t_int8 t_int7 t_int6 t_int5 t_int4 t_int3 t_int2 t_int1 t_int0] levels
.model levels adc_bridge in_low=0.4 in_high=0.6
ASEQUENCER [clock reset_n start t_int11 t_int10 t_int9 t_int8 t_int7 t_int6 t_int5 t_int4 t_int3 t_int2 t_int1 t_int0]
+ [rst_digital sel_digital shr_digital shs_digital busy] sequencer
* Icarus cannot step back in time. Its outputs wait 10 ns, beyond the 5 ns largest step,
* so ngspice never has to cut back a step that the Verilog has already passed.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10n

* control lines
ABRIDGE [rst_digital sel_digital shr_digital shs_digital] [rst_drive sel_drive shr_drive shs_drive] bridge
.model bridge dac_bridge out_low=0 out_high={vddl} t_rise=3n t_fall=3n
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k

* The drawn pixel is extracted flat, so the input device's drain is the net xamplifier_drain.
.save v(col) v(vr) v(vs) v(rst) v(sel) v(shs) v(vdd) v(xchannel.xpixel.xamplifier_drain)

.control
shell rm -f sweep.txt sweep_reset.txt
echo 0 0s > sweep_reset.txt
echo 50n 1s >> sweep_reset.txt

* Start is held high, so each frame is accepted one clock after the last one ends, and a
* frame of t_int clocks lasts 146 + t_int clocks. Each t_int is set 110 ns after the accept
* of the frame before, once the sequencer has latched that frame's own.
let clock_period = 20e-9
let first_accept = 520e-9
let overhead_clocks = 146
let calibration_frames = 3
let fitted_targets = 11
let frames = calibration_frames + fitted_targets
let t_int_clocks = vector(frames)
let t_int_clocks[1] = 30
let t_int_clocks[2] = 300
let low_target = 43e-3
let high_target = 745e-3

* calibration frames: dark, low and middle of the span
set start_points = ( 0 0 509e-9 0 510e-9 1 )
alter vstart pwl = [ $start_points ]
let change_low = first_accept + 110e-9
let change_middle = change_low + clock_period*(overhead_clocks + t_int_clocks[0])
let after_low = change_low + 1e-9
let after_middle = change_middle + 1e-9
let bit = 0
while bit < 12
  let weight = 2^bit
  let bit_low = floor(t_int_clocks[1]/weight) - 2*floor(t_int_clocks[1]/(2*weight))
  let bit_middle = floor(t_int_clocks[2]/weight) - 2*floor(t_int_clocks[2]/(2*weight))
  set bit_points = ( 0 0 $&change_low 0 $&after_low $&bit_low $&change_middle $&bit_low $&after_middle $&bit_middle )
  alter vtint$&bit pwl = [ $bit_points ]
  let bit = bit + 1
end

* ngspice lowers trtol to 1 whenever XSPICE parts are present, which costs 1.7 times
* the run time here. At tt the usual 7 moves each fitted sample by less than 1 uV.
set xtrtol=7
let accept_middle = first_accept + clock_period*(2*overhead_clocks + t_int_clocks[1])
let calibration_stop = accept_middle + clock_period*(overhead_clocks - 21 + t_int_clocks[2])
let longest = 300e-6
stop when time > $&calibration_stop
tran 5n $&longest
if length(time) < 2
  echo sweep: the transient did not start
  quit 1
end
if time[length(time)-1] < calibration_stop
  echo sweep: the transient stopped before the calibration frames ended
  quit 1
end

* line through the two lit calibration frames
let calibration_levels = vector(3)
let frame = 0
while frame < 3
  let edge = frame + 1
  let signal_open = -1
  meas tran signal_open when v(shs)=0.5 fall=$&edge
  if signal_open < 0
    echo sweep: the signal sample of calibration frame $&frame is missing
    quit 1
  end
  let sample_index = floor(mean(time le signal_open + 50e-9)*length(time) + 0.5) - 1
  let calibration_levels[frame] = v(vs)[sample_index] - v(vr)[sample_index]
  let frame = frame + 1
end
let volts_per_clock = (calibration_levels[2] - calibration_levels[1])/(t_int_clocks[2] - t_int_clocks[1])
let offset = calibration_levels[1] - calibration_levels[0] - volts_per_clock*t_int_clocks[1]
if volts_per_clock < 0.5e-3 or volts_per_clock > 5e-3
  echo sweep: the calibration frames give $&volts_per_clock V per clock
  quit 1
end

* exposures from the low end of the span to the high end
let target = 0
while target < fitted_targets
  let level = low_target + (high_target - low_target)*target/(fitted_targets - 1)
  let t_int_clocks[calibration_frames + target] = floor((level - offset)/volts_per_clock + 0.5)
  let target = target + 1
end

* t_int levels from the first computed frame on
let accept = accept_middle + clock_period*(overhead_clocks + t_int_clocks[2])
let changes = vector(frames)
let frame = calibration_frames
while frame < frames
  let changes[frame] = accept + 110e-9
  let accept = accept + clock_period*(overhead_clocks + t_int_clocks[frame])
  let frame = frame + 1
end
let last_end = accept - clock_period
let bit = 0
while bit < 12
  let weight = 2^bit
  let value = floor(t_int_clocks[calibration_frames]/weight) - 2*floor(t_int_clocks[calibration_frames]/(2*weight))
  set bit_points = ( 0 $&value )
  let frame = calibration_frames
  while frame < frames - 1
    let next_value = floor(t_int_clocks[frame + 1]/weight) - 2*floor(t_int_clocks[frame + 1]/(2*weight))
    let change_now = changes[frame]
    let change_after = change_now + 1e-9
    set bit_points = ( $bit_points $&change_now $&value $&change_after $&next_value )
    let value = next_value
    let frame = frame + 1
  end
  alter vtint$&bit pwl = [ $bit_points ]
  let bit = bit + 1
end
let change_now = changes[frames - 1]
let change_after = change_now + 1e-9
set start_points = ( 0 1 $&change_now 1 $&change_after 0 )
alter vstart pwl = [ $start_points ]
let stop = last_end + 200e-9
if stop > longest
  echo sweep: the exposures need $&stop s, beyond the $&longest s run
  quit 1
end
echo sweep of $&frames frames ending at $&last_end s
delete all
stop when time > $&stop
resume

* frames
let t_int_seconds = vector(frames)
let cds_volts = vector(frames)
let colsrc_headroom = vector(frames)
let input_headroom = vector(frames)
let frame = 0
while frame < frames
  let edge = frame + 1
  let frame_end = -1
  let release = -1
  let signal_open = -1
  meas tran frame_end when v(sel)=0.5 fall=$&edge
  meas tran release when v(rst)=0.5 fall=$&edge
  meas tran signal_open when v(shs)=0.5 fall=$&edge
  if frame_end < 0 or release < 0 or signal_open < 0
    echo sweep: a control edge of frame $&frame is missing
    quit 1
  end
  let column_top = -100
  let input_drain_bottom = -100
  meas tran column_top max v(col) from=$&release to=$&signal_open
  meas tran input_drain_bottom min v(xchannel.xpixel.xamplifier_drain) from=$&release to=$&signal_open
  if column_top < -10 or input_drain_bottom < -10
    echo sweep: a measure of frame $&frame failed
    quit 1
  end

  * meas rounds to 1 uV, so both held samples are read from the last point before the frame ends
  let sample_index = floor(mean(time le frame_end)*length(time) + 0.5) - 1
  let reset_level = v(vr)[sample_index]
  let signal_level = v(vs)[sample_index]
  let t_int_seconds[frame] = t_int_clocks[frame]*clock_period
  let cds_volts[frame] = signal_level - reset_level
  let colsrc_headroom[frame] = v(vdd)[0] - column_top
  let input_headroom[frame] = input_drain_bottom
  let cds_millivolts = 1e3*cds_volts[frame]
  let clocks = t_int_clocks[frame]
  echo frame $&frame of $&clocks clocks gives $&cds_millivolts mV
  let frame = frame + 1
end

* t_int in seconds against the CDS output, full precision
setscale t_int_seconds
wrdata sweep.txt cds_volts

let vds_colsrc_min_mV = 1e3*vecmin(colsrc_headroom)
let vds_input_min_mV = 1e3*vecmin(input_headroom)
print vds_colsrc_min_mV vds_input_min_mV
.endc

.end
