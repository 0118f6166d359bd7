a frame of the channel after a long idle against frames back to back

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp
.include tb/channel_circuit.sp

* The row is a difference of two frames with the same edges, and a charge tolerance of 1e-14
* with steps of up to 20 ns between the edges moves it by under 1 uV against 1e-18 and 5 ns.
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-14

* Both sampling capacitors float until the first frame closes their gates. RST is high from the
* start, so the middle node of the feedback capacitor is held by its reset switch.
.ic v(vr)=1.5 v(vs)=1.5

* control lines
* Three frames of 290 clocks at the sequencer's edge times, 10 ns after its clock edges. The
* second is accepted one clock after the first ends, and the third 20 us after the second ends.
.param exposure = 5.8u
.param first = 0.53u
.param second = {first + 8.72u}
.param third = {second + 8.72u + 20.1u}
.param edge = 3n
.param closing = 0.4u
.param release = 1.4u
.param reset_sample = 2.4u
.param ending = {2.9u + exposure}
VRST rst_drive 0 PWL(0 {vddl}
+ {first+release} {vddl} {first+release+edge} 0 {first+ending} 0 {first+ending+edge} {vddl}
+ {second+release} {vddl} {second+release+edge} 0 {second+ending} 0 {second+ending+edge} {vddl}
+ {third+release} {vddl} {third+release+edge} 0 {third+ending} 0 {third+ending+edge} {vddl})
VSEL sel_drive 0 PWL(0 0
+ {first} 0 {first+edge} {vddl} {first+ending} {vddl} {first+ending+edge} 0
+ {second} 0 {second+edge} {vddl} {second+ending} {vddl} {second+ending+edge} 0
+ {third} 0 {third+edge} {vddl} {third+ending} {vddl} {third+ending+edge} 0)
VSHR shr_drive 0 PWL(0 0
+ {first+closing} 0 {first+closing+edge} {vddl} {first+reset_sample} {vddl} {first+reset_sample+edge} 0
+ {second+closing} 0 {second+closing+edge} {vddl} {second+reset_sample} {vddl} {second+reset_sample+edge} 0
+ {third+closing} 0 {third+closing+edge} {vddl} {third+reset_sample} {vddl} {third+reset_sample+edge} 0)
VSHS shs_drive 0 PWL(0 0
+ {first+closing} 0 {first+closing+edge} {vddl} {first+reset_sample+exposure} {vddl}
+ {first+reset_sample+exposure+edge} 0
+ {second+closing} 0 {second+closing+edge} {vddl} {second+reset_sample+exposure} {vddl}
+ {second+reset_sample+exposure+edge} 0
+ {third+closing} 0 {third+closing+edge} {vddl} {third+reset_sample+exposure} {vddl}
+ {third+reset_sample+exposure+edge} 0)
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k

.save v(vr) v(vs) v(sel) v(xchannel.xpixel.out)

.control
tran 5n 46.8u 0 20n

let levels = vector(3)
let idle_top = -100
let frame = 0
while frame < 3
  let edge_count = frame + 1
  let frame_end = -1
  meas tran frame_end when v(sel)=0.5 fall=$&edge_count
  if frame_end < 0
    echo idle: the end of frame $&frame is missing
    quit 1
  end
  * meas rounds to 1 uV, so both held samples are read from the last point before the frame ends
  let sample_index = floor(mean(time le frame_end)*length(time) + 0.5) - 1
  let levels[frame] = v(vs)[sample_index] - v(vr)[sample_index]
  let frame = frame + 1
end

* the pixel output between the frames, which the reset holds at its reset level
let first_end = -1
let second_start = -1
meas tran first_end when v(sel)=0.5 fall=2
meas tran second_start when v(sel)=0.5 rise=3
if first_end < 0 or second_start < 0
  echo idle: the idle edges are missing
  quit 1
end
meas tran idle_top max v(xchannel.xpixel.out) from=$&first_end to=$&second_start
if idle_top < -10
  echo idle: the pixel output between the frames was not measured
  quit 1
end

let idle_us = 1e6*(second_start - first_end)
let back_to_back_mV = 1e3*levels[1]
let first_shift_mV = 1e3*(levels[0] - levels[1])
let idle_shift_mV = 1e3*(levels[2] - levels[1])
let idle_pixel_top_V = idle_top
print idle_us back_to_back_mV first_shift_mV idle_shift_mV idle_pixel_top_V
.endc

.end
