reset pedestal of the pixel against the dummy's drive timing

.include tb/photodiode.sp

.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.param dummy_delay = 0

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
* The dark current would ramp OUT by 0.3 mV/us at 85 C, so a bench source returns it.
BDARK_CANCEL 0 pd I='10f*pow(2,(temper-27)/7)'
CCOLUMN col 0 1p

XBIAS iref vbp vcp vcn vbcol vccol vdd 0 bias
XCOLUMN col vbcol vccol vdd colsrc
XPIXEL pd col reset_gate reset_dummy_gate select_gate vbp vcp vcn vdd 0 pixel
VSELECT select_gate 0 {vdd}

* reset line as in the channel
VRST rst_drive 0 PWL(0 {vddl} 1u {vddl} 1.003u 0)
RRST rst_drive rst 1k
XBUFFER_RESET reset_logic rst vddl 0 sg13g2_buf_1
XINVERT_RESET reset_logic_bar reset_logic vddl 0 sg13g2_inv_1
XSHIFT_RESET reset_logic reset_logic_bar reset_gate reset_gate_bar reset_gate_late vddl vdd 0 lshift

* The dummy's drive comes from a second shifter, whose input can fall later than the reset's.
VLATE late_drive 0 PWL(0 {vddl} {1u+dummy_delay} {vddl} {1.003u+dummy_delay} 0)
RLATE late_drive late 1k
XBUFFER_LATE late_logic late vddl 0 sg13g2_buf_1
XINVERT_LATE late_logic_bar late_logic vddl 0 sg13g2_inv_1
XSHIFT_LATE late_logic late_logic_bar late_gate late_gate_bar late_gate_late vddl vdd 0 lshift
XDRIVE_RESET_DUMMY late_gate_bar reset_dummy_gate vdd 0 dummy_drive

.save v(xpixel.out)

.control
let cases = vector(2)
let index = 0
foreach delay 0 5e-9
  alterparam dummy_delay = $delay
  reset
  tran 1n 2.5u
  if time[length(time)-1] < 2.499e-6
    echo reset: the transient stopped early
    quit 1
  end
  let before = -1
  let after = -1
  meas tran before find v(xpixel.out) at=0.99u
  meas tran after find v(xpixel.out) at=2.4u
  if before <= 0 or after <= 0
    echo reset: a level of OUT was not measured
    quit 1
  end
  let cases[index] = 1e3*(after - before)
  let index = index + 1
end
let pedestal_mV = cases[0]
let late_shift_mV = cases[1] - cases[0]
echo "pedestal_mV = $&pedestal_mV"
echo "late_shift_mV = $&late_shift_mV"
.endc
.end
