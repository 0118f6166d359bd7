supply current and levels of the bias network

.include cells/ctia.sp
.include cells/colsrc.sp

* supplies ramped from zero, so that the block also shows that it starts by itself
VDD vdd 0 pwl(0 0 1u {vdd})
VLOAD load_supply 0 pwl(0 0 1u {vdd})

* reference current through 1 G of output resistance, as in the channel benches
VREFERENCE reference_supply 0 pwl(0 0 1u {vdd})
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g

XDUT iref vbp vcp vcn vbcol vccol vdd 0 bias

* loads as in the channel: the amplifier in reset, the column source on a mid-range column and
* the lines' wiring across the pixel and the column, fed apart from the block
XAMPLIFIER pd pd vbp vcp vcn load_supply 0 ctia
XCOLUMN col vbcol vccol load_supply colsrc
VCOL col 0 1.9
CWIRE_VBP vbp 0 10f
CWIRE_VCP vcp 0 10f
CWIRE_VCN vcn 0 10f
CWIRE_VBCOL vbcol 0 5f
CWIRE_VCCOL vccol 0 5f

.save i(vdd) i(vload) i(vcol) v(vdd) v(vbp) v(vcp) v(vcn) v(vbcol) v(vccol) v(pd)

.control
tran 0.1u 60u uic
* Currents are averaged over the last 10 us, and must agree within 1 % with the 10 us before.
let supply_A = -1
let column_A = -1
let load_A = -1
let supply_early_A = -1
let supply_draw = -i(vdd)
let load_draw = -i(vload)
let column_draw = i(vcol)
meas tran supply_A avg supply_draw from=50u to=60u
meas tran supply_early_A avg supply_draw from=40u to=50u
meas tran load_A avg load_draw from=50u to=60u
meas tran column_A avg column_draw from=50u to=60u
let amplifier_A = load_A - column_A
let supply = v(vdd)[length(v(vdd)) - 1]
let vbp_level = v(vbp)[length(v(vbp)) - 1]
let vcp_level = v(vcp)[length(v(vcp)) - 1]
let vcn_level = v(vcn)[length(v(vcn)) - 1]
let vbcol_level = v(vbcol)[length(v(vbcol)) - 1]
let vccol_level = v(vccol)[length(v(vccol)) - 1]
let pd_level = v(pd)[length(v(pd)) - 1]
let drift = abs(supply_A - supply_early_A)
if supply_A <= 0 or supply_early_A <= 0 or amplifier_A <= 0 or column_A <= 0 or drift > 0.01*supply_A
  echo bias: the supply current measurement failed or had not settled
  quit 1
end
let levels = vector(5)
let levels[0] = vbp_level
let levels[1] = vcp_level
let levels[2] = vcn_level
let levels[3] = vbcol_level
let levels[4] = vccol_level
if minimum(levels) <= 0.1 or maximum(levels) >= supply - 0.1
  echo bias: a bias line sits at a rail
  quit 1
end
let supply_current = supply_A*1e6
let amplifier_current = amplifier_A*1e6
let column_current = column_A*1e6
echo "supply_current_uA = $&supply_current"
echo "amplifier_current_uA = $&amplifier_current"
echo "column_current_uA = $&column_current"
echo "vbp_V = $&vbp_level"
echo "vcp_V = $&vcp_level"
echo "vcn_V = $&vcn_level"
echo "vbcol_V = $&vbcol_level"
echo "vccol_V = $&vccol_level"
echo "amplifier_input_V = $&pd_level"
.endc
.end
