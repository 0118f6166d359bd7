pedestal of the signal sample against the column level

* With its reset gate open the operating point did not converge at 1.1 V and tt at a current
* tolerance of 1e-15, even from its exact solution. At 1e-14 it converges at every level and
* no pedestal moved by more than 0.001 mV.
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-18

.param level = 1.5

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* column as the follower drives it, about 50 k at 2 uA, on the 1 pF line
VCOLUMN column_source 0 {level}
RCOLUMN column_source col 50k
CCOLUMN col 0 1p

* signal gate closed from the start and opened at 1.2 us, the reset gate open throughout
VSHS shs_drive 0 PWL(0 {vddl} 1.2u {vddl} {1.2u+3n} 0)
RSHS shs_drive shs 1k
XBUFFER_SIGNAL signal_logic shs vddl 0 sg13g2_buf_1
XINVERT_SIGNAL signal_logic_bar signal_logic vddl 0 sg13g2_inv_1
XSHIFT_SIGNAL signal_logic signal_logic_bar signal_gate signal_gate_bar signal_gate_late vddl vdd 0 lshift
XBUFFER_RESET reset_logic 0 vddl 0 sg13g2_buf_1
XINVERT_RESET reset_logic_bar reset_logic vddl 0 sg13g2_inv_1
XSHIFT_RESET reset_logic reset_logic_bar reset_gate reset_gate_bar reset_gate_late vddl vdd 0 lshift
XCDS col reset_gate reset_gate_bar signal_gate signal_gate_bar reset_dummy_n reset_dummy_p
+ signal_dummy_n signal_dummy_p vr vs vdd 0 cds
XDRIVE_RESET_DUMMY_N reset_gate_bar reset_dummy_n vdd 0 dummy_drive
XDRIVE_RESET_DUMMY_P reset_gate_late reset_dummy_p vdd 0 dummy_drive
XDRIVE_SIGNAL_DUMMY_N signal_gate_bar signal_dummy_n vdd 0 dummy_drive
XDRIVE_SIGNAL_DUMMY_P signal_gate_late signal_dummy_p vdd 0 dummy_drive
* The reset hold node floats with its gate open, so 1 G to a source defines it.
VHOLD_RESET reset_hold 0 1.5
RHOLD_RESET vr reset_hold 1g

* operating point
* As in the gate order bench, the open reset hold node is held at 1.5 V for the operating point,
* and each latch and its logic input are set as their lines hold them before the first edge.
.ic v(vr)=1.5
.nodeset v(signal_logic)={vddl} v(signal_logic_bar)=0 v(xshift_signal.nodea)=0 v(xshift_signal.nodeb)={vdd}
.nodeset v(reset_logic)=0 v(reset_logic_bar)={vddl} v(xshift_reset.nodea)={vdd} v(xshift_reset.nodeb)=0
.csparam supply={vdd}

.save v(vs) v(col)
.save v(signal_gate) v(signal_gate_bar) v(signal_gate_late) v(reset_gate) v(reset_gate_bar) v(reset_gate_late)

.control
let first = 1.0
let levels = 20
let index = 0
while index < levels
  let point = first + 0.1*index
  alterparam level = $&point
  reset
  tran 2n 1.6u
  * level shifters before the first edge, SHS high and the reset gate's input low
  foreach node signal_gate signal_gate_late reset_gate_bar
    let level = -1
    meas tran level find v($node) at=1.1u
    if level < 0.9*supply
      echo pedestal: $node is not at VDD before the first edge at $&point V
      quit 1
    end
  end
  foreach node signal_gate_bar reset_gate reset_gate_late
    let level = -100
    meas tran level find v($node) at=1.1u
    if level < -10 or level > 0.1*supply
      echo pedestal: $node is not at VSS before the first edge at $&point V
      quit 1
    end
  end
  let held = -100
  let column = -100
  meas tran held find v(vs) at=1.55u
  meas tran column find v(col) at=1.55u
  if held < -10 or column < -10
    echo pedestal: the held level at $&point V was not measured
    quit 1
  end
  let pedestal = 1e3*(held - column)
  echo "pedestal at $&point V: $&pedestal mV"
  let index = index + 1
end
.endc
.end
