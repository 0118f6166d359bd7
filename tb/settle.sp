column settling into the sampling capacitors

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp

* The settling error is read to a thousandth of its 0.05 % limit. A charge tolerance of 1e-14
* and 20 ns steps between the edges moved it by under 0.0001 % at tt against 1e-18 and 2 ns.
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-14

* timing, set again from the control section
.param release_time = 1u
.param step_time = 8u
.param reset_time = 18u
.param pulse_width = 0.2u
.param pulse_current = 40n
.param photodiode_bias = 0.66

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current through 1 G of output resistance and 1 pF of pad
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g
CREFERENCE iref 0 1p

* photodiode and column line
XPHOTODIODE pd 0 photodiode cpd=20f iphoto=0 bias={photodiode_bias}
* A bench source returns the dark current to PD, which would otherwise ramp the column by
* 0.3 mV/us at 85 C between the steps and move the step's size.
BDARK_CANCEL 0 pd I='10f*pow(2,(temper-27)/7)'
* A photocurrent pulse of 0.2 us moves the pixel output across the span, and the column
* follows it as a step. Its charge is set so that the column moves by 0.8 V.
IPULSE pd 0 PWL(0 0 {step_time} 0 {step_time+1n} {pulse_current} {step_time+pulse_width} {pulse_current}
+ {step_time+pulse_width+1n} 0)
* The column line is a wire of 1 pF at every corner. A MIM of 1 pF would fall to 0.9 pF at bcs.
CCOLUMN col 0 1p

* channel
XCHANNEL pd col vr vs iref rst sel shr shs vddl vdd 0 channel

* control lines
* Select is high throughout, and both sampling gates close at 0.3 us and stay closed, so both
* hold capacitors load the column. They start open because each bootstrap capacitor takes its
* charge while its gate is open, and a closed gate's boosted node has no DC level. Reset is
* released for the release case and the step up, and asserted again for the step down.
VRST rst_drive 0 PWL(0 {vddl} {release_time} {vddl} {release_time+3n} 0 {reset_time} 0 {reset_time+3n} {vddl})
VSEL sel_drive 0 {vddl}
VSHR shr_drive 0 PWL(0 0 0.3u 0 0.303u {vddl})
VSHS shs_drive 0 PWL(0 0 0.3u 0 0.303u {vddl})
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k

* operating point
* The hold nodes float with their gates open and are held at 1.5 V for the operating point,
* and each sampling latch and bootstrap node is set as the open gates hold it. Without them
* the operating point failed at the slow and cold corners.
.ic v(vr)=1.5 v(vs)=1.5
.ic v(xchannel.xshift_reset_sample.nodea)={vdd} v(xchannel.xshift_reset_sample.nodeb)=0
.ic v(xchannel.xshift_signal_sample.nodea)={vdd} v(xchannel.xshift_signal_sample.nodeb)=0
.ic v(xchannel.xcds.signal_gate)=0 v(xchannel.xcds.signal_boost_top)={vdd} v(xchannel.xcds.signal_boost_bottom)=0
+ v(xchannel.xcds.signal_connect)={vdd} v(xchannel.xcds.signal_clock_bar)={vdd} v(xchannel.xcds.signal_pull)=0
.ic v(xchannel.xcds.reset_gate)=0 v(xchannel.xcds.reset_boost_top)={vdd} v(xchannel.xcds.reset_boost_bottom)=0
+ v(xchannel.xcds.reset_connect)={vdd} v(xchannel.xcds.reset_clock_bar)={vdd} v(xchannel.xcds.reset_pull)=0

.save v(col) v(vr) v(vs) v(pd) v(xphotodiode.capacitance) v(xchannel.xpixel.out) v(vdd)
.save v(xchannel.reset_gate) v(xchannel.reset_gate_bar) v(xchannel.select_gate) v(xchannel.select_gate_bar)
.save v(xchannel.reset_sample_gate) v(xchannel.reset_sample_gate_bar)
.save v(xchannel.signal_sample_gate) v(xchannel.signal_sample_gate_bar)

.control
let span = 0.8
let t_release = 1u
let t_step = 8u
let t_reset = 18u
let t_stop = 28u
let t_calibrate = 14u
let pulse_width = 0.2u
let pulse_nominal = 40n
let t_before_release = t_release - 0.1u
let t_before_step = t_step - 0.1u
let t_top = t_step + 4u
let t_before_reset = t_reset - 0.1u
let t_bottom = t_stop - 0.1u
alterparam release_time = $&t_release
alterparam step_time = $&t_step
alterparam reset_time = $&t_reset
alterparam pulse_width = $&pulse_width
alterparam pulse_current = $&pulse_nominal
reset

* reset level of the column and PD
* Vectors belong to the plot of their analysis, so the levels are kept as variables. They are
* read 0.25 us into a transient, whose start holds the nodes that the initial conditions set,
* since a bare operating point went to NaN at ss_cold with the bootstrapped gates.
tran 1n 0.25u
let column_reset = v(col)[length(v(col))-1]
if column_reset < 0.5
  echo settle: no operating point in reset
  quit 1
end
set column_value = "$&column_reset"
let photodiode_end = v(pd)[length(v(pd))-1]
set photodiode_level = "$&photodiode_end"
echo "column_reset_V = $column_value"
alterparam photodiode_bias = $photodiode_level
reset

* pulse charge for a step of 0.8 V
tran 2n $&t_calibrate 0 20n
if time[length(time)-1] < t_calibrate*0.999
  echo settle: the transient stopped early
  quit 1
end
* level shifters before the first edge, RST and SEL high and both sampling inputs low
foreach node xchannel.reset_gate xchannel.select_gate xchannel.reset_sample_gate_bar xchannel.signal_sample_gate_bar
  let output = -1
  meas tran output find v($node) at=0.2u
  if output < 0.9*v(vdd)[0]
    echo settle: $node is not at VDD before the first edge
    quit 1
  end
end
foreach node xchannel.reset_gate_bar xchannel.select_gate_bar xchannel.reset_sample_gate xchannel.signal_sample_gate
  let output = -100
  meas tran output find v($node) at=0.2u
  if output < -10 or output > 0.1*v(vdd)[0]
    echo settle: $node is not at VSS before the first edge
    quit 1
  end
end
let photodiode_fF = 1e15*v(xphotodiode.capacitance)[0]
echo "photodiode_fF = $&photodiode_fF"
let column_before = -1
let column_after = -1
meas tran column_before find v(col) at=$&t_before_step
meas tran column_after find v(col) at=$&t_top
if column_before < 0 or column_after < 0
  echo settle: a column level of the calibrating step was not measured
  quit 1
end
let step_nominal = column_after - column_before
if step_nominal < 0.2
  echo settle: the photocurrent pulse moved the column by less than 0.2 V
  quit 1
end
let pulse_current = pulse_nominal*span/step_nominal
set pulse_value = "$&pulse_current"
alterparam pulse_current = $pulse_value
reset

* release, step up and step down
tran 2n $&t_stop 0 20n
if time[length(time)-1] < t_stop*0.999
  echo settle: the transient stopped early
  quit 1
end
let reset_track = -1
let column_track = -1
let column_before = -1
let column_top = -1
let column_before_reset = -1
let column_bottom = -1
meas tran reset_track find v(vr) at=$&t_before_release
meas tran column_track find v(col) at=$&t_before_release
meas tran column_before find v(col) at=$&t_before_step
meas tran column_top find v(col) at=$&t_top
meas tran column_before_reset find v(col) at=$&t_before_reset
meas tran column_bottom find v(col) at=$&t_bottom
if reset_track < 0 or column_track < 0 or column_before < 0 or column_top < 0 or column_before_reset < 0 or column_bottom < 0
  echo settle: a column level was not measured
  quit 1
end
let track_error = abs(reset_track - column_track)
if track_error > 1m
  echo settle: the reset hold node did not track the column before the release
  quit 1
end
let step_up = column_top - column_before
let step_down = column_before_reset - column_bottom
* The step down ends at the level in reset, below the released level by the reset pedestal.
if abs(step_up - span) > 2m or step_down < span - 2m or step_down > 2*span
  echo settle: the column did not step by 0.8 V, up $&step_up V and down $&step_down V
  quit 1
end
echo "column_top_V = $&column_top"
echo "step_up_V = $&step_up"
echo "step_down_V = $&step_down"
let pulse_nA = 1e9*$pulse_value
echo "pulse_current_nA = $&pulse_nA"
wrdata settle.txt v(vr) v(vs)

* drift of the released pixel output with no photocurrent, from 3 us to just before the step
* With no DC path at the integrating node, a current that ngspice leaves in it at its
* tolerances ramps OUT like a photocurrent. It read 1.5 pA at ss, 3.45 V and -20 C once.
let out_early = -1
let out_late = -1
meas tran out_early find v(xchannel.xpixel.out) at=3u
meas tran out_late find v(xchannel.xpixel.out) at=$&t_before_step
if out_early <= 0 or out_late <= 0
  echo settle: the released pixel output was not measured
  quit 1
end
let release_drift_uV_per_us = (out_late - out_early)/(t_before_step - 3u)
echo "release_drift_uV_per_us = $&release_drift_uV_per_us"

* sample and tail windows of each case
let t_sample = t_release + 1u
let t_final = t_release + 4u
echo "settle_t_sample_release_s = $&t_sample"
echo "settle_t_final_release_s = $&t_final"
echo "settle_t_end_release_s = $&t_step"
let t_sample = t_step + 2u
let t_final = t_step + 6u
echo "settle_t_sample_up_s = $&t_sample"
echo "settle_t_final_up_s = $&t_final"
echo "settle_t_end_up_s = $&t_reset"
let t_sample = t_reset + 2u
let t_final = t_reset + 6u
echo "settle_t_sample_down_s = $&t_sample"
echo "settle_t_final_down_s = $&t_final"
echo "settle_t_end_down_s = $&t_stop"
.endc
.end
