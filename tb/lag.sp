ramp lag of the signal gate over the corner's column span

.include tb/photodiode.sp

.options method=gear reltol=1e-4 vntol=1e-7 chgtol=1e-15

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current through 1 G of output resistance and 1 pF of pad
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g
CREFERENCE iref 0 1p

* dark photodiode and column line
XPHOTODIODE pd 0 photodiode cpd=20f iphoto=0
CCOLUMN col 0 1p

* pixel selected, with its bias and the column source
XBIAS iref vbp vcp vcn vbcol vccol vdd 0 bias
XCOLUMN col vbcol vccol vdd colsrc
XPIXEL pd col reset_gate reset_dummy_gate select_gate vbp vcp vcn vdd 0 pixel
VSELECT select_gate 0 {vdd}

* reset line as in the channel, released once for the reset sample
VRST rst_drive 0 PWL(0 {vddl} 0.5u {vddl} 0.503u 0)
RRST rst_drive rst 1k
XBUFFER_RESET reset_logic rst vddl 0 sg13g2_buf_1
XINVERT_RESET reset_logic_bar reset_logic vddl 0 sg13g2_inv_1
XSHIFT_RESET reset_logic reset_logic_bar reset_gate reset_gate_bar reset_gate_late vddl vdd 0 lshift
XDRIVE_RESET_DUMMY reset_gate_bar reset_dummy_gate vdd 0 dummy_drive
CWIRE_RESET_GATE reset_gate 0 5f
CWIRE_RESET_GATE_BAR reset_gate_bar 0 2f
CWIRE_RESET_DUMMY_GATE reset_dummy_gate 0 5f

* operating point in reset
.nodeset v(xshift_reset.nodea)=0 v(xshift_reset.nodeb)={vdd}
.nodeset v(reset_logic)={vddl} v(reset_logic_bar)=0 v(pd)=0.7 v(xpixel.out)=0.7 v(xpixel.middle)=0.7

* sampling gates of the channel, closed before the release as the sequencer closes them
VSAMPLE_GATE sample_gate_drive 0 PWL(0 0 0.2u 0 0.203u {vdd})
RSAMPLE_GATE sample_gate_drive sample_gate 1k
XCDS col sample_gate sample_gate vr vs vdd 0 cds

* lag copy of the CDS block on its own column, its signal gate closed by a level shifter
* The column starts 0.1 V below the dark level, which the control section sets once it has
* measured it, waits 1.5 us with the gate closed and then climbs at 0.1 V/us, the 1 nA column's
* slope rounded up, through the follower's 50 k onto the 1 pF line, so that the ramp has settled
* before it crosses the dark level.
VLAG_START lag_start 0 dc 1.5
VLAG_RAMP lag_drive lag_start PWL(0 -0.1 2u -0.1 11.5u 0.85)
RLAG_COLUMN lag_drive lag_column 50k
CLAG_COLUMN lag_column 0 1p
VLAG_SHS lag_shs_drive 0 PWL(0 0 0.5u 0 {0.5u+3n} {vddl})
RLAG_SHS lag_shs_drive lag_shs 1k
XBUFFER_LAG lag_logic lag_shs vddl 0 sg13g2_buf_1
XINVERT_LAG lag_logic_bar lag_logic vddl 0 sg13g2_inv_1
XSHIFT_LAG lag_logic lag_logic_bar lag_gate lag_gate_bar lag_gate_late vddl vdd 0 lshift
XLAG lag_column 0 lag_gate lag_reset lag_signal vdd 0 cds
* The lag copy's open reset hold node is defined by 1 G to the column's start.
RLAG_RESET lag_reset lag_start 1g

* lag copy's operating point, its gate open
.ic v(lag_signal)=1.5 v(lag_reset)=1.5 v(vr)=1.5 v(vs)=1.5
.nodeset v(lag_logic)=0 v(lag_logic_bar)={vddl} v(xshift_lag.nodea)={vdd} v(xshift_lag.nodeb)=0 v(lag_gate)=0
.nodeset v(xlag.signal_gate)=0 v(xlag.signal_boost_top)={vdd} v(xlag.signal_boost_bottom)=0
+ v(xlag.signal_connect)={vdd} v(xlag.signal_clock_bar)={vdd} v(xlag.signal_pull)=0
.nodeset v(xlag.reset_gate)=0 v(xlag.reset_boost_top)={vdd} v(xlag.reset_boost_bottom)=0
+ v(xlag.reset_connect)={vdd} v(xlag.reset_clock_bar)={vdd} v(xlag.reset_pull)=0
.nodeset v(xcds.signal_gate)=0 v(xcds.signal_boost_top)={vdd} v(xcds.signal_boost_bottom)=0
+ v(xcds.signal_connect)={vdd} v(xcds.signal_clock_bar)={vdd} v(xcds.signal_pull)=0
.nodeset v(xcds.reset_gate)=0 v(xcds.reset_boost_top)={vdd} v(xcds.reset_boost_bottom)=0
+ v(xcds.reset_connect)={vdd} v(xcds.reset_clock_bar)={vdd} v(xcds.reset_pull)=0

.save v(vdd) v(col) v(rst) v(reset_gate) v(reset_gate_bar) v(reset_gate_late)
.save v(lag_column) v(lag_signal) v(lag_gate) v(lag_gate_bar) v(lag_gate_late)

.control
let span = 0.8

* dark level at the operating point in reset and at the reset sample 1 us after the release
tran 1n 1.6u
let gate_before = -1
let gate_bar_before = -1
let gate_late_before = -1
meas tran gate_before find v(reset_gate) at=0.45u
meas tran gate_bar_before find v(reset_gate_bar) at=0.45u
meas tran gate_late_before find v(reset_gate_late) at=0.45u
if gate_before < 0 or gate_bar_before < 0 or gate_late_before < 0
  echo lag: a level shifter output was not measured
  quit 1
end
if gate_before < 0.9*v(vdd)[0] or gate_bar_before > 0.1*v(vdd)[0] or gate_late_before < 0.9*v(vdd)[0]
  echo lag: the reset level shifter does not start in the state that RST sets
  quit 1
end
let release = -1
meas tran release when v(rst)=0.5 fall=1
if release < 0
  echo lag: the reset release is missing
  quit 1
end
let reset_sample_time = release + 1u
let reset_sample = -1
meas tran reset_sample find v(col) at=$&reset_sample_time
if reset_sample <= 0
  echo lag: the column at the reset sample was not measured
  quit 1
end
let dark_reset_V = v(col)[0]
let dark_column_V = reset_sample
let release_step_mV = 1e3*(reset_sample - dark_reset_V)
set dark_value = "$&reset_sample"
echo "dark_reset_V = $&dark_reset_V"
echo "dark_column_V = $&dark_column_V"
echo "release_step_mV = $&release_step_mV"

* lag of the closed signal gate behind the column ramp at both ends of the span and at 18
* levels from 41 to 755 mV above dark, inside the fit range as the sweep's exposures are
* ngspice passes a vector to a command at six significant digits, so the span starts at the
* dark level rounded to 1 mV, and every level lies on a whole millivolt.
setplot const
let start = floor($dark_value*1e3 + 0.5)/1e3
echo "span_start_V = $&start"
alter vlag_start dc = $&start
tran 2n 11.5u
foreach node lag_gate lag_gate_late
  let output = -100
  meas tran output find v($node) at=0.4u
  if output < -10 or output > 0.1*v(vdd)[0]
    echo lag: $node of the lag copy's level shifter is not at VSS before its first edge
    quit 1
  end
end
let output = -1
meas tran output find v(lag_gate_bar) at=0.4u
if output < 0.9*v(vdd)[0]
  echo lag: lag_gate_bar of the lag copy's level shifter is not at VDD before its first edge
  quit 1
end
* The lag is read off the difference, since meas returns a node's level to 1 uV.
let lag_wave = v(lag_column) - v(lag_signal)
let points = 20
let moves = 0.041 + 0.042*(vector(points) - 1)
let moves[0] = 0
let moves[points - 1] = span
let levels = vector(points)
let lags = vector(points)
let index = 0
while index < points
  let target = start + moves[index]
  let crossing = -1
  let held = -100
  meas tran crossing when v(lag_column)=$&target rise=1 td=2.5u
  if crossing < 2.5e-6
    echo lag: the column ramp did not reach $&target V after the gate settled
    quit 1
  end
  meas tran held find lag_wave at=$&crossing
  if held < -10
    echo lag: the lag at $&target V was not measured
    quit 1
  end
  let levels[index] = target
  let lags[index] = held
  if lags[index] <= 0
    echo lag: the signal node does not lag the rising column at $&target V
    quit 1
  end
  let index = index + 1
end

* column level against the lag, full precision
setscale levels
wrdata lag.txt lags
.endc
.end
