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

* sampling gates
* The level shifter opens the signal gate's nMOS half about 3 ns before its pMOS half, so the
* sample keeps the pMOS half's lag. The lag is taken in that state, with the nMOS half open, the
* pMOS half closed and both dummies on as they are while the sample is held. The reset gate
* tracks the column, as it does up to the reset sample.
VRESET_SAMPLE_GATE reset_sample_gate 0 {vdd}
VRESET_SAMPLE_GATE_BAR reset_sample_gate_bar 0 0
VRESET_SAMPLE_DUMMY_N reset_sample_dummy_n 0 0
VRESET_SAMPLE_DUMMY_P reset_sample_dummy_p 0 {vdd}
VSIGNAL_SAMPLE_GATE signal_sample_gate 0 0
VSIGNAL_SAMPLE_GATE_BAR signal_sample_gate_bar 0 0
VSIGNAL_SAMPLE_DUMMY_N signal_sample_dummy_n 0 {vdd}
VSIGNAL_SAMPLE_DUMMY_P signal_sample_dummy_p 0 0
XCDS col reset_sample_gate reset_sample_gate_bar signal_sample_gate signal_sample_gate_bar
+ reset_sample_dummy_n reset_sample_dummy_p signal_sample_dummy_n signal_sample_dummy_p vr vs vdd 0 cds

* column drive for the lag, off the column until the control section lowers its resistance
VCOLUMN column_drive 0 dc 1.5 ac 1
RCOLUMN column_drive col 1t

.save v(vdd) v(col) v(vs) v(rst) v(reset_gate) v(reset_gate_bar) v(reset_gate_late)

.control
let frequency = 1e6
let omega = 2*pi*frequency
let slope = 1e5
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

* lag through the signal gate's pMOS half at both ends of the span and at 18 levels from 41 to
* 755 mV above dark, inside the fit range as the sweep's exposures are
* ngspice passes a vector to a command at six significant digits, so the span starts at the
* dark level rounded to 1 mV, and every level lies on a whole millivolt.
setplot const
let start = floor($dark_value*1e3 + 0.5)/1e3
echo "span_start_V = $&start"
let points = 20
let moves = 0.041 + 0.042*(vector(points) - 1)
let moves[0] = 0
let moves[points - 1] = span
let levels = vector(points)
let lags = vector(points)
alter rcolumn = 1m
let index = 0
while index < points
  let level = start + moves[index]
  alter vcolumn dc = $&level
  ac lin 1 $&frequency $&frequency
  set ac_plot = $curplot
  let lag = -1
  let lag = -imag(v(vs)/v(col))/omega*slope
  setplot const
  let lag_point = {$ac_plot}.lag
  if lag_point <= 0
    echo lag: the lag measurement failed at $&level V
    quit 1
  end
  let levels[index] = level
  let lags[index] = lag_point
  let index = index + 1
end

* column level against the lag, full precision
setscale levels
wrdata lag.txt lags
.endc
.end
