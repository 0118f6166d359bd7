read noise of the pixel and column
.include "$header"
.include "$netlist"
$pixel_include
.include "$root/tb/photodiode.sp"

* A node between capacitors, as in a pixel netlist's split feedback capacitor, has no DC
* path while reset is open. A shunt of 10 Tohm from every node defines it, and ngspice
* adds it to the matrix without a noise source.
.option rshunt=1e13

.param photodiode_bias=0.66 reset_on=1 hold_on=0 hold_target=0

* supplies and reference
Vdd vdd 0 dc {vdd}
Vreference_supply reference_supply 0 dc {vdd}
Ireference reference_supply iref dc 1u
Xbias iref vbp vcp vcn vbcol vccol vdd 0 bias

* pixel, dark, with its ground port sensed
Xpixel pd col rst rstb sel vbp vcp vcn vdd pixel_ground pixel
Vpixel_ground pixel_ground 0 dc 0
Xphotodiode pd 0 photodiode cpd=$cpd iphoto=0 bias={photodiode_bias}
Iinput pd 0 dc 0 ac 1
Vrst rst 0 dc {vdd*reset_on}
Vrstb rstb 0 dc {vdd*(1-reset_on)}
Vsel sel 0 dc {vdd}

* hold of the integrating point
* With the reset switch open PD has no DC path, so a current into PD holds the column at its
* reset level. The servo returns $hold_gain A/V at DC, which holds the column within a few
* microvolts of its target, and its lag network cuts that to $hold_gain_high A/V above $hold_zero Hz,
* so that the loop through the amplifier crosses over near $hold_crossover Hz, far below the 1 Hz
* start of the analysis. Behavioural sources, capacitors and resistors with noisy=0 make no noise.
Bhold_error hold_error 0 V='hold_target - v(col)'
Rhold_lag hold_error hold_lag $hold_resistor noisy=0
Rhold_lead hold_lag hold_lead $hold_lead noisy=0
Chold_lead hold_lead 0 $hold_capacitor
Bhold pd 0 I='hold_on*$hold_gain*v(hold_lag)'

* column during the signal sample, with its source's supply sensed
* The column line is a wire of 1 pF at every corner. A MIM of 1 pF would fall to 0.9 pF at bcs.
Vcolumn_supply vdd column_supply dc 0
Xcolumn_source col vbcol vccol column_supply colsrc
Ccolumn col 0 1p
$column_load

* copies of the sampling capacitors, measured at this corner
$capacitor_copies

.control
* reset levels, with the reset switch closed
* Vectors belong to the plot of their analysis, so the levels are kept as variables.
op
set column_reset = "$$&v(col)"
set photodiode_level = "$$&v(pd)"
echo "op target $$column_reset"

* integrating, held at the reset level
alterparam photodiode_bias = $$photodiode_level
alterparam hold_target = $$column_reset
alterparam hold_on = 1
alterparam reset_on = 0
reset
op
echo "op column $$&v(col)"
echo "op out $$&v(xpixel.out)"
echo "op in $$&v(pd)"
echo "op ground $$&i(vpixel_ground)"
echo "op column_current $$&i(vcolumn_supply)"
echo "op dark $$&@b.xphotodiode.bdark[i]"
echo "op hold $$&@bhold[i]"
echo "op photodiode $$&v(xphotodiode.capacitance)"

* charge gain at $charge_frequency Hz, where the amplifier integrates and the servo has no say
ac lin 1 $charge_frequency $charge_frequency
let follower_gain = abs(v(col)/v(xpixel.out))
let feedback = 1/(2*pi*$charge_frequency*abs(v(xpixel.out)))
echo "op follower_gain $$&follower_gain"
echo "op feedback $$&feedback"
$capacitor_measures

* the spectra plot comes just before the integrated one
noise v(col) Iinput dec 40 1 1g 1
setplot previous
set wr_vecnames
wrdata $spectra all
.endc
.end
