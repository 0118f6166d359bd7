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
ASTIMULUS [reset_n start t_int11 t_int10 t_int9 t_int8 t_int7 t_int6 t_int5 t_int4 t_int3 t_int2 t_int1 t_int0] stimulus
.model stimulus d_source input_file="sweep_stimulus.txt"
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
shell rm -f sweep.txt sweep_stimulus.txt

* stimulus
* Start is held high, so each frame is accepted one clock after the last one ends. The
* next t_int is written 110 ns into each frame, after the sequencer has latched its own.
let frames = 17
let step_clocks = 29
let clock_period = 20e-9
let first_accept = 520e-9
echo 0 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s > sweep_stimulus.txt
echo 50n 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s >> sweep_stimulus.txt
echo 510n 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s >> sweep_stimulus.txt
let frame = 0
while frame < frames
  let accept = first_accept + clock_period*(146*frame + step_clocks*frame*(frame - 1)/2)
  let change = accept + 110e-9
  let t_int_next = step_clocks*(frame + 1)
  echo -n $&change >> sweep_stimulus.txt
  if frame < frames - 1
    echo -n " 1s 1s" >> sweep_stimulus.txt
  else
    echo -n " 1s 0s" >> sweep_stimulus.txt
    let t_int_next = step_clocks*frame
  end
  let weight = 2048
  while weight >= 1
    if floor(t_int_next/weight) - 2*floor(t_int_next/(2*weight)) > 0
      echo -n " 1s" >> sweep_stimulus.txt
    else
      echo -n " 0s" >> sweep_stimulus.txt
    end
    let weight = weight/2
  end
  echo "" >> sweep_stimulus.txt
  let frame = frame + 1
end
let last_end = accept + clock_period*(145 + step_clocks*(frames - 1))
let stop = last_end + 200e-9
echo sweep of $&frames frames ending at $&last_end s

* ngspice lowers trtol to 1 whenever XSPICE parts are present, which costs 1.7 times
* the run time here. At tt the usual 7 moves each fitted sample by less than 1 uV.
set xtrtol=7
tran 5n $&stop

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
  let t_int_seconds[frame] = step_clocks*frame*clock_period
  let cds_volts[frame] = signal_level - reset_level
  let colsrc_headroom[frame] = v(vdd)[0] - column_top
  let input_headroom[frame] = input_drain_bottom
  let cds_millivolts = 1e3*cds_volts[frame]
  let clocks = step_clocks*frame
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
