integration time sweep of the channel at 1 nA

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp
.include tb/channel_circuit.sp

* At the first fitted point 1 pA of residual current is a relative deviation as large as
* the whole limit, so the currents are resolved far below the photocurrent. A charge tolerance
* of 1e-16 moved no fitted point by more than 0.3 uV against 1e-18 and takes a third fewer
* time points at the control edges, and reltol 1e-4 moved the points by up to 11 uV.
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-16

* Both sampling capacitors float until the first frame closes their gates, and the
* operating point does not converge at reltol 1e-5 unless they start at a column level.
* RST is high from the start, so the middle node of the feedback capacitor is held by its
* reset switch. An initial condition on it as well left a step at the start that stopped
* the transient at reltol 1e-6.
.ic v(vr)=1.5 v(vs)=1.5

* control lines
* The lines take the sequencer's edge times, 10 ns after its clock edges, from the control
* section. The frame bench runs the sequencer itself.
VRST rst_drive 0 PWL(0 {vddl} 1 {vddl})
VSEL sel_drive 0 PWL(0 0 1 0)
VSHR shr_drive 0 PWL(0 0 1 0)
VSHS shs_drive 0 PWL(0 0 1 0)
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k
.csparam logic_high={vddl}

* The drawn pixel is extracted flat, so the input device's drain is the net xamplifier_drain.
.save v(col) v(vr) v(vs) v(rst) v(sel) v(shs) v(vdd) v(xchannel.xpixel.xamplifier_drain)

.control
* Frames run back to back as the sequencer runs them with start held high. A frame of t_int
* clocks is accepted 146 + t_int clocks after the one before, and its lines move 10 ns after
* the accepting edge: SEL up, both gates closed 20 clocks later, RST released at 70, SHR open
* at 120, SHS open t_int clocks after SHR, SEL down and RST up 25 clocks after SHS.
let clock_period = 20e-9
let first_accept = 520e-9
let output_delay = 10e-9
let edge = 3e-9
let overhead_clocks = 146
let calibration_frames = 3
let fitted_targets = 20
let frames = calibration_frames + fitted_targets
let t_int_clocks = vector(frames)
let t_int_clocks[1] = 30
let t_int_clocks[2] = 300
* The first target is the lowest whole clock predicted at or above 40.05 mV, which keeps the
* first fitted point above the fit range's 40 mV floor by more than the calibration's error at
* the low end, and within a clock's step of it.
let low_target = 40.05e-3
let high_target = 755e-3
let longest = 300e-6

* The lines are built twice, first for the calibration frames and then for every frame once the
* calibration has set the exposures. ngspice chains a PWL source's breakpoints from corner to
* corner, so the first list also carries the next frame's edges up to its reset sample, which do
* not depend on its exposure, and the chain carries on into the second list after the stop.
let complete_frames = calibration_frames
let pass = 0
while pass < 2
  let accept = first_accept
  set rst_points = ( 0 $&logic_high )
  set sel_points = ( 0 0 )
  set shr_points = ( 0 0 )
  set shs_points = ( 0 0 )
  let frame = 0
  while frame < complete_frames + 1 and frame < frames
    let start = accept + output_delay
    let closing = start + 20*clock_period
    let release = start + 70*clock_period
    let reset_open = start + 120*clock_period
    let start_top = start + edge
    let closing_top = closing + edge
    let release_bottom = release + edge
    let reset_open_bottom = reset_open + edge
    set sel_points = ( $sel_points $&start 0 $&start_top $&logic_high )
    set shr_points = ( $shr_points $&closing 0 $&closing_top $&logic_high $&reset_open $&logic_high $&reset_open_bottom 0 )
    set shs_points = ( $shs_points $&closing 0 $&closing_top $&logic_high )
    set rst_points = ( $rst_points $&release $&logic_high $&release_bottom 0 )
    if frame < complete_frames
      let signal_open = reset_open + t_int_clocks[frame]*clock_period
      let frame_end = start + (overhead_clocks - 1 + t_int_clocks[frame])*clock_period
      let signal_open_bottom = signal_open + edge
      * A corner's time reaches the source as a number of six digits, exact to the nanosecond
      * below 1 ms, so each exposure is read back from the numbers that the source gets.
      let exposure_written = $&signal_open - $&reset_open
      if abs(exposure_written - t_int_clocks[frame]*clock_period) > 1e-15
        echo sweep: the lines of frame $&frame give an exposure of $&exposure_written s
        quit 1
      end
      let frame_end_edge = frame_end + edge
      set sel_points = ( $sel_points $&frame_end $&logic_high $&frame_end_edge 0 )
      set shs_points = ( $shs_points $&signal_open $&logic_high $&signal_open_bottom 0 )
      set rst_points = ( $rst_points $&frame_end 0 $&frame_end_edge $&logic_high )
      let accept = accept + (overhead_clocks + t_int_clocks[frame])*clock_period
    end
    let frame = frame + 1
  end
  alter vrst pwl = [ $rst_points ]
  alter vsel pwl = [ $sel_points ]
  alter vshr pwl = [ $shr_points ]
  alter vshs pwl = [ $shs_points ]

  if pass = 0
    * calibration frames, stopped between the last one's end and the next one's start
    let calibration_stop = frame_end + 10e-9
    stop when time > $&calibration_stop
    * The release transient settles for a microsecond before the reset sample, and steps of
    * 50 ns there left 3.6 uV more on the reset sample than steps of 5 ns. ngspice has no
    * step cap that changes within a run, so 5 ns holds throughout.
    tran 5n $&longest 0 5n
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
    let calibration = 0
    while calibration < 3
      let edge_count = calibration + 1
      let held_at = -1
      meas tran held_at when v(sel)=0.5 fall=$&edge_count
      if held_at < 0
        echo sweep: the end of calibration frame $&calibration is missing
        quit 1
      end
      let sample_index = floor(mean(time le held_at)*length(time) + 0.5) - 1
      let calibration_levels[calibration] = v(vs)[sample_index] - v(vr)[sample_index]
      let calibration = calibration + 1
    end
    let volts_per_clock = (calibration_levels[2] - calibration_levels[1])/(t_int_clocks[2] - t_int_clocks[1])
    let offset = calibration_levels[1] - calibration_levels[0] - volts_per_clock*t_int_clocks[1]
    if volts_per_clock < 0.5e-3 or volts_per_clock > 5e-3
      echo sweep: the calibration frames give $&volts_per_clock V per clock
      quit 1
    end

    * exposures from the low end of the span to the high end
    let t_int_clocks[calibration_frames] = ceil((low_target - offset)/volts_per_clock)
    let target = 1
    while target < fitted_targets
      let level = low_target + (high_target - low_target)*target/(fitted_targets - 1)
      let t_int_clocks[calibration_frames + target] = floor((level - offset)/volts_per_clock + 0.5)
      let target = target + 1
    end
    let complete_frames = frames
  end
  let pass = pass + 1
end
let stop = frame_end + 200e-9
if stop > longest
  echo sweep: the exposures need $&stop s, beyond the $&longest s run
  quit 1
end
echo sweep of $&frames frames ending at $&frame_end s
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
  let edge_count = frame + 1
  let frame_end = -1
  let release = -1
  let signal_open = -1
  meas tran frame_end when v(sel)=0.5 fall=$&edge_count
  meas tran release when v(rst)=0.5 fall=$&edge_count
  meas tran signal_open when v(shs)=0.5 fall=$&edge_count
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
