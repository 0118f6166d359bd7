column settling into the sampling capacitors

.include cells/pixel.sp
.include tb/photodiode.sp

.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.param photocurrent = 1n
.param dark_cancel = 0
.param hold_offset = 0
.param column_start = 1.5
.param release_time = 20u

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current through 1 G of output resistance and 1 pF of pad
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g
CREFERENCE iref 0 1p

* photodiode and column line
XPHOTODIODE pd 0 photodiode cpd=20f iphoto={photocurrent}
* The release case returns the dark current to PD. At 85 C it alone ramps the
* pedestal by 0.3 mV/us, which the tail mean would read as a settling error.
BDARK_CANCEL 0 pd I='dark_cancel*10f*pow(2,(temper-27)/7)'
* 25.8 um square gives 1 pF
XCOLUMN col 0 cap_cmim w=25.8u l=25.8u

* channel blocks
XPIXEL pd col reset_gate reset_gate_bar select_gate vbp vcp vcn vdd 0 pixel
XCOLSRC col vbcol vccol vdd colsrc
XBIAS iref vbp vcp vcn vbcol vccol vdd 0 bias
XCDS col reset_sample_gate reset_sample_gate_bar signal_sample_gate signal_sample_gate_bar vr vs vdd 0 cds

* control lines
* Reset and select are asserted from the start. Both sampling gates close at 0.5 us.
* The release case drops reset 1 us before its sample.
VRST rst_drive 0 PWL(0 {vddl} {release_time} {vddl} {release_time+3n} 0)
VSEL sel_drive 0 {vddl}
VSHR shr_drive 0 PWL(0 0 0.5u 0 {0.5u+3n} {vddl})
VSHS shs_drive 0 PWL(0 0 0.5u 0 {0.5u+3n} {vddl})
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k

XBUFFER_RESET reset_logic rst vddl 0 sg13g2_buf_1
XINVERT_RESET reset_logic_bar reset_logic vddl 0 sg13g2_inv_1
XSHIFT_RESET reset_logic reset_logic_bar reset_gate reset_gate_bar vddl vdd 0 lshift
XBUFFER_SELECT select_logic sel vddl 0 sg13g2_buf_1
XINVERT_SELECT select_logic_bar select_logic vddl 0 sg13g2_inv_1
XSHIFT_SELECT select_logic select_logic_bar select_gate select_gate_bar vddl vdd 0 lshift
XBUFFER_RESET_SAMPLE reset_sample_logic shr vddl 0 sg13g2_buf_1
XINVERT_RESET_SAMPLE reset_sample_logic_bar reset_sample_logic vddl 0 sg13g2_inv_1
XSHIFT_RESET_SAMPLE reset_sample_logic reset_sample_logic_bar reset_sample_gate reset_sample_gate_bar vddl vdd 0 lshift
XBUFFER_SIGNAL_SAMPLE signal_sample_logic shs vddl 0 sg13g2_buf_1
XINVERT_SIGNAL_SAMPLE signal_sample_logic_bar signal_sample_logic vddl 0 sg13g2_inv_1
XSHIFT_SIGNAL_SAMPLE signal_sample_logic signal_sample_logic_bar signal_sample_gate signal_sample_gate_bar vddl vdd 0 lshift

* hold capacitors start away from the column
* The gate nodesets let the operating point converge with the hold nodes held
* far below the column, where it otherwise falls back to a transient operating
* point that drops the initial conditions.
.ic v(vr)={column_start+hold_offset} v(vs)={column_start+hold_offset}
.nodeset v(reset_sample_gate)=0 v(reset_sample_gate_bar)={vdd}
.nodeset v(signal_sample_gate)=0 v(signal_sample_gate_bar)={vdd}

.save v(col) v(vr) v(vs) v(pd)

.control
let t_sample = 2.5u
let t_final = 6u
let t_stop = 10u
let t_release = 5.5u
let t_track = t_release - 0.1u
let t_sample_release = t_release + 1u
let t_final_release = 10u
let t_stop_release = 14u

* column level in reset
tran 2n 0.4u
let column_level = -1
let column_level = v(col)[0]
if column_level < 0.5
  echo settle: no operating point in reset
  quit 1
end
set column_value = "$&column_level"
echo "column_reset_V = $column_value"

* step from above
alterparam column_start = $column_value
alterparam hold_offset = 0.8
reset
tran 2n $&t_stop
if time[length(time)-1] < t_stop*0.999
  echo settle: the transient stopped early
  quit 1
end
let start_error = abs(v(vs)[0] - v(col)[0] - 0.8)
if start_error > 0.02
  echo settle: the hold capacitors did not start 0.8 V above the column
  quit 1
end
wrdata settle_up.txt v(vs)

* step from below
alterparam hold_offset = -0.8
reset
tran 2n $&t_stop
if time[length(time)-1] < t_stop*0.999
  echo settle: the transient stopped early
  quit 1
end
let start_error = abs(v(vs)[0] - v(col)[0] + 0.8)
if start_error > 0.02
  echo settle: the hold capacitors did not start 0.8 V below the column
  quit 1
end
wrdata settle_down.txt v(vs)

* reset release with no photocurrent
* The hold capacitor tracks the column for 5 us before the release, as it holds the previous
* frame's reset level in a running sensor. The operating point falls back to a transient one
* at some crossings and then drops .ic, so the release case does not rely on its start.
alterparam hold_offset = 0
alterparam photocurrent = 0
alterparam dark_cancel = 1
alterparam release_time = $&t_release
reset
tran 2n $&t_stop_release
if time[length(time)-1] < t_stop_release*0.999
  echo settle: the transient stopped early
  quit 1
end
meas tran reset_track find v(vr) at=$&t_track
meas tran column_track find v(col) at=$&t_track
let track_error = abs(reset_track - column_track)
if track_error > 1m
  echo settle: the reset hold node did not track the column before the release
  quit 1
end
wrdata settle_release.txt v(vr)

echo "settle_t_sample_up_s = $&t_sample"
echo "settle_t_sample_down_s = $&t_sample"
echo "settle_t_sample_release_s = $&t_sample_release"
echo "settle_t_final_release_s = $&t_final_release"
echo "settle_t_final_s = $&t_final"
.endc
.end
