a frame of the channel after a long idle against frames back to back

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp
.include tb/frame_circuit.sp

.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.save v(col) v(vr) v(vs) v(sel) v(shs) v(xchannel.xpixel.out)

.control
* three frames of 290 clocks, the second back to back with the first and the third accepted
* 20 us after the second one ends
echo 0 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s > stimulus.txt
echo 50n 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s >> stimulus.txt
echo 510n 1s 1s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> stimulus.txt
echo 9.35u 1s 0s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> stimulus.txt
echo 38.05u 1s 1s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> stimulus.txt
echo 38.15u 1s 0s 0s 0s 0s 1s 0s 0s 1s 0s 0s 0s 1s 0s >> stimulus.txt

* ngspice lowers trtol to 1 whenever XSPICE parts are present, which costs 1.7 times
* the run time here. At tt the usual 7 moves the CDS output by less than 1 uV.
set xtrtol=7
tran 5n 47.2u

let levels = vector(3)
let idle_top = -100
let frame = 0
while frame < 3
  let edge = frame + 1
  let frame_end = -1
  meas tran frame_end when v(sel)=0.5 fall=$&edge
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
