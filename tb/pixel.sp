feedback capacitance and reset level of the pixel

.include cells/bias.sp
.include cells/colsrc.sp

.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18

* supplies
VDD vdd 0 {vdd}

* reference current through 1 G of output resistance, as in the channel benches
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g

XBIAS iref vbp vcp vcn vbcol vccol vdd 0 bias
XCOLUMN col vbcol vccol vdd colsrc
* The column line is a wire of 1 pF at every corner.
CCOLUMN col 0 1p

* photodiode as its junction capacitance and a known photocurrent
CPHOTODIODE pd 0 20f
IPHOTO pd 0 1n

* reset released at 1 us, row selected throughout
VRST rst 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
VRSTB rstb 0 pwl(0 0 1u 0 1.005u {vdd})
VSEL sel 0 {vdd}

XDUT pd col rst rstb sel vbp vcp vcn vdd 0 pixel

.save v(xdut.out) v(pd) v(col)

.control
tran 2n 5u
* The reset transient is over by 2 us, and OUT then rises by about 0.28 V to 5 us.
let reset_V = -1
let start_V = -1
let end_V = -1
meas tran reset_V find v(xdut.out) at=0.99u
meas tran start_V find v(xdut.out) at=2u
meas tran end_V find v(xdut.out) at=5u
if reset_V <= 0 or start_V <= 0 or end_V <= start_V
  echo pixel: the reset level or the integration slope measurement failed
  quit 1
end
let cf = 1e-9*3e-6/(end_V - start_V)*1e15
echo "cf_fF = $&cf"
.endc
.end
