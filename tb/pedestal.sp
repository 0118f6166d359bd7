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

* signal gate closed at 0.1 us and opened at 1.2 us, the reset gate open throughout
* The gates start open, as the channel holds them between frames, because the bootstrap
* capacitor takes its charge only while its gate is open.
VSHS shs_drive 0 PWL(0 0 0.1u 0 {0.1u+3n} {vddl} 1.2u {vddl} {1.2u+3n} 0)
RSHS shs_drive shs 1k
XBUFFER_SIGNAL signal_logic shs vddl 0 sg13g2_buf_1
XINVERT_SIGNAL signal_logic_bar signal_logic vddl 0 sg13g2_inv_1
XSHIFT_SIGNAL signal_logic signal_logic_bar signal_gate signal_gate_bar signal_gate_late vddl vdd 0 lshift
XBUFFER_RESET reset_logic 0 vddl 0 sg13g2_buf_1
XINVERT_RESET reset_logic_bar reset_logic vddl 0 sg13g2_inv_1
XSHIFT_RESET reset_logic reset_logic_bar reset_gate reset_gate_bar reset_gate_late vddl vdd 0 lshift
XCDS col reset_gate signal_gate vr vs vdd 0 cds
* The hold nodes float while their gates are open, so 1 G to a source defines each.
VHOLD hold_level 0 1.5
RHOLD_RESET vr hold_level 1g
RHOLD_SIGNAL vs hold_level 1g

* operating point
* Both hold nodes and each bootstrap node are held for the operating point at the levels that
* the open gates give them, and each latch and its logic input are set as their lines hold them
* before the first edge. With nodesets alone on the bootstrap nodes the operating point went to
* NaN at ss_cold and failed at one level at tt.
.ic v(vr)=1.5 v(vs)=1.5
.nodeset v(signal_logic)=0 v(signal_logic_bar)={vddl} v(xshift_signal.nodea)={vdd} v(xshift_signal.nodeb)=0
+ v(xshift_signal.nodec)={vdd} v(signal_gate)=0
.nodeset v(reset_logic)=0 v(reset_logic_bar)={vddl} v(xshift_reset.nodea)={vdd} v(xshift_reset.nodeb)=0
+ v(xshift_reset.nodec)={vdd} v(reset_gate)=0
.ic v(xcds.signal_gate)=0 v(xcds.signal_boost_top)={vdd} v(xcds.signal_boost_bottom)=0
+ v(xcds.signal_connect)={vdd} v(xcds.signal_clock_bar)={vdd} v(xcds.signal_pull)=0
.ic v(xcds.reset_gate)=0 v(xcds.reset_boost_top)={vdd} v(xcds.reset_boost_bottom)=0
+ v(xcds.reset_connect)={vdd} v(xcds.reset_clock_bar)={vdd} v(xcds.reset_pull)=0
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
  * level shifters before the first edge, both inputs low
  foreach node signal_gate_bar reset_gate_bar
    let level = -1
    meas tran level find v($node) at=0.05u
    if level < 0.9*supply
      echo pedestal: $node is not at VDD before the first edge at $&point V
      quit 1
    end
  end
  foreach node signal_gate signal_gate_late reset_gate reset_gate_late
    let level = -100
    meas tran level find v($node) at=0.05u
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
