current and compliance of the column source

.include cells/bias.sp

* supplies
VDD vdd 0 {vdd}

* reference current through 1 G of output resistance, as in the channel benches
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g

XBIAS iref vbp vcp vcn vbcol vccol vdd 0 bias
XDUT col vbcol vccol vdd colsrc

* column held at the middle of its range, 1.1 to 2.8 V over the corners
VCOL col 0 1.9

.control
op
let operating_current = i(vcol)
let operating_supply = v(vdd)
set middle_value = "$&operating_current"
set supply_value = "$&operating_supply"
dc vcol 0 $supply_value 1m
let middle_current = $middle_value
let supply = $supply_value
let target = 0.99*middle_current
let column_current = i(vcol)
let column_limit_V = -1
meas dc column_limit_V when column_current=$&target cross=last
if middle_current <= 0 or column_limit_V <= 0
  echo colsrc: the current or the compliance measurement failed
  quit 1
end
let current = middle_current*1e6
let compliance = (supply - column_limit_V)*1e3
echo "current_uA = $&current"
echo "compliance_mV = $&compliance"
.endc
.end
