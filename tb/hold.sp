hold of both samples while the next row moves the column

.include cells/pixel.sp
.include cells/channel.sp
.include tb/photodiode.sp

* The change over 45 us moved by 0.2 uV at tt and under 0.1 uV at ff_hot when the charge tolerance
* went from 1e-18 to 1e-14.
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-14

* frame edges at the sequencer's times for t_int of 290 clocks, then the next row
.param frame_start = 0.5u
.param gates_close = 0.9u
.param release = 1.9u
.param reset_sample = 2.9u
.param signal_sample = 8.7u
.param frame_end = 9.2u
.param next_select = 14u
.param next_release = 20u
.param next_end = 36u
.param edge = 3n

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current through 1 G of output resistance and 1 pF of pad
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g
CREFERENCE iref 0 1p

* photodiodes and column line
XPHOTODIODE pd 0 photodiode cpd=20f iphoto=1n bias=0.66
* The next row integrates 3 nA, so the column climbs from its reset level to the top of
* the span and beyond within its frame. Its photodiode is a plain 20 fF and the current,
* because a second junction model sent the operating point to NaN at slow and cold corners,
* and only the column that this row drives matters here.
CPHOTODIODE_NEXT pd_next 0 20f
IPHOTODIODE_NEXT pd_next 0 3n
CCOLUMN col 0 1p

* channel, with RST high and SEL low between frames as the sequencer holds them
XCHANNEL pd col vr vs iref rst sel shr shs vddl vdd 0 channel
.ic v(vr)=1.5 v(vs)=1.5

* operating point
* ngspice reached this bench's operating point only through its transient fallback at the cold
* corners, which left the decoupled bias lines settling into the frame and each level shifter's
* latch to chance, and at 3.45 V and -20 C not at all. Each latch is set as its input holds it
* before the first edge, and the reference, bias lines, column and integrating nodes near their
* levels, and each bootstrap node as the open gates hold it.
.nodeset v(xchannel.xshift_reset.nodea)=0 v(xchannel.xshift_reset.nodeb)={vdd}
.nodeset v(xchannel.xshift_select.nodea)={vdd} v(xchannel.xshift_select.nodeb)=0
.nodeset v(xchannel.xshift_reset_sample.nodea)={vdd} v(xchannel.xshift_reset_sample.nodeb)=0
.nodeset v(xchannel.xshift_signal_sample.nodea)={vdd} v(xchannel.xshift_signal_sample.nodeb)=0
.nodeset v(xshift_rst_next.nodea)=0 v(xshift_rst_next.nodeb)={vdd}
.nodeset v(xshift_sel_next.nodea)={vdd} v(xshift_sel_next.nodeb)=0
.nodeset v(iref)=1.7 v(xchannel.vbp)={vdd-1.1} v(xchannel.vcp)={vdd-2} v(xchannel.vcn)=1
.nodeset v(xchannel.vbcol)={vdd-0.7} v(xchannel.vccol)={vdd-0.85} v(col)={vdd} v(xchannel.xcolsrc.middle)={vdd}
.nodeset v(pd)=0.7 v(xchannel.xpixel.out)=0.7 v(xchannel.xpixel.middle)=0.7
.nodeset v(pd_next)=0.7 v(xpixel_next.out)=0.7 v(xpixel_next.middle)=0.7
.nodeset v(xchannel.xcds.signal_gate)=0 v(xchannel.xcds.signal_boost_top)={vdd} v(xchannel.xcds.signal_boost_bottom)=0
+ v(xchannel.xcds.signal_connect)={vdd} v(xchannel.xcds.signal_clock_bar)={vdd} v(xchannel.xcds.signal_pull)=0
.nodeset v(xchannel.xcds.reset_gate)=0 v(xchannel.xcds.reset_boost_top)={vdd} v(xchannel.xcds.reset_boost_bottom)=0
+ v(xchannel.xcds.reset_connect)={vdd} v(xchannel.xcds.reset_clock_bar)={vdd} v(xchannel.xcds.reset_pull)=0
.csparam supply={vdd}

VRST rst_drive 0 PWL(0 {vddl} {release} {vddl} {release+edge} 0 {frame_end} 0 {frame_end+edge} {vddl})
VSEL sel_drive 0 PWL(0 0 {frame_start} 0 {frame_start+edge} {vddl} {frame_end} {vddl} {frame_end+edge} 0)
VSHR shr_drive 0 PWL(0 0 {gates_close} 0 {gates_close+edge} {vddl} {reset_sample} {vddl} {reset_sample+edge} 0)
VSHS shs_drive 0 PWL(0 0 {gates_close} 0 {gates_close+edge} {vddl} {signal_sample} {vddl} {signal_sample+edge} 0)
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k

* next row of the column, driven as the channel drives its own pixel
XPIXEL_NEXT pd_next col next_reset_gate next_dummy_gate next_select_gate
+ xchannel.vbp xchannel.vcp xchannel.vcn vdd 0 pixel
VRST_NEXT next_rst_drive 0 PWL(0 {vddl} {next_release} {vddl} {next_release+edge} 0 {next_end} 0
+ {next_end+edge} {vddl})
VSEL_NEXT next_sel_drive 0 PWL(0 0 {next_select} 0 {next_select+edge} {vddl} {next_end} {vddl}
+ {next_end+edge} 0)
RRST_NEXT next_rst_drive next_rst 1k
RSEL_NEXT next_sel_drive next_sel 1k
XBUFFER_RST_NEXT next_reset_logic next_rst vddl 0 sg13g2_buf_1
XINVERT_RST_NEXT next_reset_logic_bar next_reset_logic vddl 0 sg13g2_inv_1
XSHIFT_RST_NEXT next_reset_logic next_reset_logic_bar next_reset_gate next_reset_gate_bar next_reset_gate_late vddl vdd 0 lshift
XDRIVE_DUMMY_NEXT next_reset_gate_bar next_dummy_gate vdd 0 dummy_drive
XBUFFER_SEL_NEXT next_select_logic next_sel vddl 0 sg13g2_buf_1
XINVERT_SEL_NEXT next_select_logic_bar next_select_logic vddl 0 sg13g2_inv_1
XSHIFT_SEL_NEXT next_select_logic next_select_logic_bar next_select_gate next_select_gate_bar next_select_gate_late vddl vdd 0 lshift

.save v(col) v(vr) v(vs)
.save v(xchannel.reset_gate) v(xchannel.reset_gate_bar) v(xchannel.reset_gate_late)
.save v(xchannel.select_gate) v(xchannel.select_gate_bar) v(xchannel.select_gate_late)
.save v(xchannel.reset_sample_gate) v(xchannel.reset_sample_gate_bar) v(xchannel.reset_sample_gate_late)
.save v(xchannel.signal_sample_gate) v(xchannel.signal_sample_gate_bar) v(xchannel.signal_sample_gate_late)
.save v(next_reset_gate) v(next_reset_gate_bar) v(next_reset_gate_late)
.save v(next_select_gate) v(next_select_gate_bar) v(next_select_gate_late)

.control
* The first point is taken 0.1 us after the signal gate has opened.
let t_open = 8.8e-6
let t_end = t_open + 45e-6
let t_stop = t_end + 20e-9
* The controls are bench sources, so the steps may grow to 20 ns between their edges.
tran 5n $&t_stop 0 20n

* level shifters before the first edge, RST high and the rest low
foreach node xchannel.reset_gate xchannel.reset_gate_late xchannel.select_gate_bar xchannel.reset_sample_gate_bar xchannel.signal_sample_gate_bar next_reset_gate next_reset_gate_late next_select_gate_bar
  let level = -1
  meas tran level find v($node) at=0.4u
  if level < 0.9*supply
    echo hold: $node is not at VDD before the first edge
    quit 1
  end
end
foreach node xchannel.reset_gate_bar xchannel.select_gate xchannel.select_gate_late xchannel.reset_sample_gate xchannel.reset_sample_gate_late xchannel.signal_sample_gate xchannel.signal_sample_gate_late next_reset_gate_bar next_select_gate next_select_gate_late
  let level = -100
  meas tran level find v($node) at=0.4u
  if level < -10 or level > 0.1*supply
    echo hold: $node is not at VSS before the first edge
    quit 1
  end
end

let held = v(vs) - v(vr)
let start_level = -100
let end_level = -100
let reset_start = -100
let reset_end = -100
let column_low = -100
let column_high = -100
meas tran start_level find held at=$&t_open
meas tran end_level find held at=$&t_end
meas tran reset_start find v(vr) at=$&t_open
meas tran reset_end find v(vr) at=$&t_end
meas tran column_low min v(col) from=$&t_open to=$&t_end
meas tran column_high max v(col) from=$&t_open to=$&t_end
if start_level < -10 or end_level < -10 or reset_start < -10 or reset_end < -10 or column_low < -10 or column_high < -10
  echo hold: a measure failed
  quit 1
end

let change_uV = 1e6*(end_level - start_level)
let reset_drift_uV_per_us = 1e6*(reset_end - reset_start)/45
let held_mV = 1e3*start_level
let column_low_V = column_low
let column_high_V = column_high
print change_uV reset_drift_uV_per_us held_mV column_low_V column_high_V
.endc

.end
