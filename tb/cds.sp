sampling capacitance and ramp lag of the CDS block

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* capacitance at each hold node, both gates open
VCOLA col_source_a vss {vdd/2}
RCOLA col_source_a col_a 50k
RGATEA1 vss shr_a 1k
RGATEA2 vdd shrb_a 1k
RGATEA3 vss shs_a 1k
RGATEA4 vdd shsb_a 1k
VPROBER probe_r vss dc {vdd/2} ac 1
VPROBES probe_s vss dc {vdd/2} ac 1
* both gates open, their dummies on
XCAP col_a shr_a shrb_a shs_a shsb_a vdd vss vdd vss probe_r probe_s vdd vss cds

* signal gate closed, swept over the column range
VCOLB col_source_b vss dc {vdd/2} ac 1
RCOLB col_source_b col_b 50k
RGATEB1 vss shr_b 1k
RGATEB2 vdd shrb_b 1k
RGATEB3 vdd shs_b 1k
RGATEB4 vss shsb_b 1k
* the reset gate's dummies on and the signal gate's off
XLAG col_b shr_b shrb_b shs_b shsb_b vdd vss vss vdd vr_b vs_b vdd vss cds
* The reset hold node floats with its gate open. A path of 1 G to a column level defines its
* operating point at every corner, and at 1 MHz it is 4,000 times the hold capacitor's impedance.
VHOLDB hold_level_b vss 1.5
RHOLDB vr_b hold_level_b 1g

.control
let frequency = 1e6
let omega = 2*pi*frequency
let slope = 1e5

* hold node capacitance
ac lin 1 $&frequency $&frequency
let cr = -1
let cs = -1
let cr = abs(imag(i(vprober)))/omega*1e12
let cs = abs(imag(i(vprobes)))/omega*1e12
if cr < 0.1 or cs < 0.1
  echo cds: the hold capacitance measurement failed
  quit 1
end
set cr_value = "$&cr"
set cs_value = "$&cs"

* lag through the closed signal gate
setplot const
let lag_low = 1
let lag_high = -1
let level = 1.1
while level < 2.81
  alter vcolb dc = $&level
  ac lin 1 $&frequency $&frequency
  set sweep_plot = $curplot
  let lag = -1
  let lag = -imag(v(vs_b)/v(col_b))/omega*slope
  setplot const
  let lag_point = {$sweep_plot}.lag
  if lag_point <= 0
    echo cds: the lag measurement failed at $&level V
    quit 1
  end
  if lag_point < lag_low
    let lag_low = lag_point
  end
  if lag_point > lag_high
    let lag_high = lag_point
  end
  let level = level + 0.1
end
let lag_max = lag_high*1e6
let lag_spread = (lag_high - lag_low)*1e6
echo "cr_pF = $cr_value"
echo "cs_pF = $cs_value"
echo "lag_max_uV = $&lag_max"
echo "lag_spread_uV = $&lag_spread"
.endc
.end
