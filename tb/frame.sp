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
XPHOTODIODE pd 0 photodiode cpd=20f iphoto=1n
* 25.8 um square gives 1 pF
XCOLUMN col 0 cap_cmim w=25.8u l=25.8u

* channel
XCHANNEL pd col vr vs iref rst sel shr shs vddl vdd 0 channel
* Both sampling capacitors float until the first frame closes their gates, and the
* operating point does not converge at reltol 1e-5 unless they start at a column level.
.ic v(vr)=1.5 v(vs)=1.5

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

let integration_us = 1e6*(signal_open - reset_open)
echo integration time $&integration_us us
print cds_mV cg_uV_per_e power_uW
.endc

.end
