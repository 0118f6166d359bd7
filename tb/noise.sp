read noise of the pixel and column
.include "$header"
.include "$netlist"
.include "$root/tb/photodiode.sp"
.include "$pixel"

.param vac=0 iac=0 hold=0

* supplies and reference
Vdd vdd 0 dc {vdd}
Vreference_supply reference_supply 0 dc {vdd}
Ireference reference_supply iref dc 1u
Xbias iref vbp vcp vcn vbcol vccol vdd 0 bias

* integrating pixel, dark, held at the reset level
Xpixel pd col rst rstb sel vbp vcp vcn vdd 0 pixel_loop
Xphotodiode pd 0 photodiode cpd=$cpd iphoto=0
Iinput pd 0 dc 0 ac 1
Vrst rst 0 dc 0
Vrstb rstb 0 dc {vdd}
Vsel sel 0 dc {vdd}

* column during the signal sample
Xcolumn_source col vbcol vccol vdd colsrc
XCcolumn col 0 cap_cmim w=25.8u l=25.8u
$column_load

* copies of the feedback and sampling capacitors, measured at this corner
$capacitor_copies

.control
op
let hold_new = -(v(xpixel.$output) - v(pd))
alterparam hold = $$&hold_new
reset
op
echo "op out $$&v(xpixel.$output)"
echo "op in $$&v(pd)"
echo "op current $$&i(v.xpixel.vsupply_sense)"
echo "op dark $$&@b.xphotodiode.bdark[i]"

ac lin 1 10k 10k
let follower_gain = abs(v(col)/v(xpixel.$output))
echo "op follower_gain $$&follower_gain"
$capacitor_measures

* the spectra plot comes just before the integrated one
noise v(col) Iinput dec 40 1 1g 1
setplot previous
set wr_vecnames
wrdata $spectra all
.endc
.end
