signal gate pedestal against the order of its edges

* The rows read the pedestal's shifts to a tenth of their 1 mV limit. A charge tolerance of
* 1e-14 and 5 ns steps away from the edges moved no shift by more than 0.04 mV against 1e-18
* and 1 ns at tt and ff_hot.
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-14


* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* column as the follower drives it, about 50 k at 2 uA, on the 1 pF line
VCOLUMN column_source 0 2
RCOLUMN column_source col 50k
CCOLUMN col 0 1p

* The nMOS half, the pMOS half and the dummies each take their edge from a shifter of their
* own, so that the pMOS half's edge and the dummies' can be moved against the nMOS half's.
* Each logic input closes the gate from the start and opens it at 0.6 us.
* The control section moves the pMOS and dummy edges with alter, which keeps the parsed circuit,
* where alterparam and reset parsed the whole netlist again for each of the twelve runs.
VNMOS nmos_drive 0 PWL(0 {vddl} 0.6u {vddl} {0.6u+3n} 0)
VPMOS pmos_drive 0 PWL(0 {vddl} 0.6u {vddl} {0.6u+3n} 0)
VDUMMY dummy_drive 0 PWL(0 {vddl} 0.6u {vddl} {0.6u+3n} 0)
.csparam logic_high={vddl}
RNMOS nmos_drive nmos_logic_in 1k
RPMOS pmos_drive pmos_logic_in 1k
RDUMMY dummy_drive dummy_logic_in 1k

XBUFFER_NMOS nmos_logic nmos_logic_in vddl 0 sg13g2_buf_1
XINVERT_NMOS nmos_logic_bar nmos_logic vddl 0 sg13g2_inv_1
XSHIFT_NMOS nmos_logic nmos_logic_bar signal_gate nmos_spare_bar nmos_spare_late vddl vdd 0 lshift
XBUFFER_PMOS pmos_logic pmos_logic_in vddl 0 sg13g2_buf_1
XINVERT_PMOS pmos_logic_bar pmos_logic vddl 0 sg13g2_inv_1
XSHIFT_PMOS pmos_logic pmos_logic_bar pmos_spare signal_gate_bar pmos_spare_late vddl vdd 0 lshift
XBUFFER_DUMMY dummy_logic dummy_logic_in vddl 0 sg13g2_buf_1
XINVERT_DUMMY dummy_logic_bar dummy_logic vddl 0 sg13g2_inv_1
XSHIFT_DUMMY dummy_logic dummy_logic_bar dummy_spare dummy_gate_bar dummy_gate_late vddl vdd 0 lshift
XDRIVE_SIGNAL_DUMMY_N dummy_gate_bar signal_dummy_n vdd 0 dummy_drive
XDRIVE_SIGNAL_DUMMY_P dummy_gate_late signal_dummy_p vdd 0 dummy_drive

* The spare outputs carry the other half's gate load, as each shifter does in the channel,
* through a second signal gate on its own column.
RCOLUMN_SPARE column_source column_spare 50k
CCOLUMN_SPARE column_spare 0 1p
XSPARE column_spare 0 vdd pmos_spare nmos_spare_bar vdd 0 0 vdd spare_reset spare_signal vdd 0 cds
RSPARE_RESET spare_reset column_source 1g
RSPARE_SIGNAL spare_signal column_source 1g

* reset gate open throughout with its dummies on
XCDS col 0 vdd signal_gate signal_gate_bar vdd 0 signal_dummy_n signal_dummy_p vr vs vdd 0 cds
VHOLD_RESET reset_hold 0 1.5
RHOLD_RESET vr reset_hold 1g

* operating point
* The two open reset hold nodes kept Newton from converging at a current tolerance of 1e-15,
* even from the exact solution, and ngspice's transient fallback then left the latches' state
* to chance and VR at 0.15 V. Both nodes are held at 1.5 V for the operating point, and each
* latch and its logic input are set as the drive lines hold them before the first edge.
.ic v(vr)=1.5 v(spare_reset)=1.5
.nodeset v(nmos_logic)={vddl} v(nmos_logic_bar)=0 v(xshift_nmos.nodea)=0 v(xshift_nmos.nodeb)={vdd}
.nodeset v(pmos_logic)={vddl} v(pmos_logic_bar)=0 v(xshift_pmos.nodea)=0 v(xshift_pmos.nodeb)={vdd}
.nodeset v(dummy_logic)={vddl} v(dummy_logic_bar)=0 v(xshift_dummy.nodea)=0 v(xshift_dummy.nodeb)={vdd}
.csparam supply={vdd}

.save v(vs) v(col)
.save v(signal_gate) v(nmos_spare_bar) v(nmos_spare_late)
.save v(pmos_spare) v(signal_gate_bar) v(pmos_spare_late)
.save v(dummy_spare) v(dummy_gate_bar) v(dummy_gate_late)

.control
let levels = vector(3)
let levels[0] = 1.3
let levels[1] = 2.0
let levels[2] = 2.7
let cases = 4
let pmos_shifts = 0*vector(4)
let dummy_delays = 0*vector(4)
let pmos_shifts[2] = -0.5e-9
let pmos_shifts[3] = 0.5e-9
let dummy_delays[1] = 5e-9
let dummy_worst = 0
let pmos_worst = 0
let index = 0
while index < 3
  let point = levels[index]
  alter vcolumn dc = $&point
  let pedestals = vector(4)
  let case = 0
  while case < cases
    let shift = pmos_shifts[case]
    let delay = dummy_delays[case]
    let pmos_open = 0.6e-6 + shift
    let pmos_low = pmos_open + 3e-9
    let dummy_open = 0.6e-6 + delay
    let dummy_low = dummy_open + 3e-9
    set pmos_points = ( 0 $&logic_high $&pmos_open $&logic_high $&pmos_low 0 )
    set dummy_points = ( 0 $&logic_high $&dummy_open $&logic_high $&dummy_low 0 )
    alter vpmos pwl = [ $pmos_points ]
    alter vdummy pwl = [ $dummy_points ]
    tran 1n 1u 0 5n
    * level shifters before the first edge, every input high
    foreach node signal_gate nmos_spare_late pmos_spare pmos_spare_late dummy_spare dummy_gate_late
      let level = -1
      meas tran level find v($node) at=0.5u
      if level < 0.9*supply
        echo gate_order: $node is not at VDD before the first edge at $&point V
        quit 1
      end
    end
    foreach node nmos_spare_bar signal_gate_bar dummy_gate_bar
      let level = -100
      meas tran level find v($node) at=0.5u
      if level < -10 or level > 0.1*supply
        echo gate_order: $node is not at VSS before the first edge at $&point V
        quit 1
      end
    end
    let held = -100
    let column = -100
    meas tran held find v(vs) at=0.95u
    meas tran column find v(col) at=0.95u
    if held < -10 or column < -10
      echo gate_order: the held level at $&point V was not measured
      quit 1
    end
    let pedestals[case] = 1e3*(held - column)
    let case = case + 1
  end
  let pedestal = pedestals[0]
  let dummy_shift = pedestals[1] - pedestals[0]
  let early_shift = pedestals[2] - pedestals[0]
  let late_shift = pedestals[3] - pedestals[0]
  echo "column $&point V: pedestal $&pedestal mV, dummies 5 ns late $&dummy_shift mV, pMOS 0.5 ns early $&early_shift mV, late $&late_shift mV"
  if abs(dummy_shift) > abs(dummy_worst)
    let dummy_worst = dummy_shift
  end
  if abs(early_shift) > abs(pmos_worst)
    let pmos_worst = early_shift
  end
  if abs(late_shift) > abs(pmos_worst)
    let pmos_worst = late_shift
  end
  let index = index + 1
end
echo "dummy_late_shift_mV = $&dummy_worst"
echo "pmos_shift_mV = $&pmos_worst"
.endc
.end
