loop gain of the pixel CTIA
.include "$header"
.include "$netlist"
.include "$root/tb/photodiode.sp"
.include "$pixel"

.param vac=1 iac=0 hold=$hold

* supplies and reference
Vdd vdd 0 dc {vdd}
Vreference_supply reference_supply 0 dc {vdd}
Ireference reference_supply iref dc 1u
Xbias iref vbp vcp vcn vbcol vccol vdd 0 bias

* pixel with the photodiode dark, so the hold carries only leakage
Xpixel pd col rst rstb sel vbp vcp vcn vdd 0 pixel_loop
Xphotodiode pd 0 photodiode cpd=$cpd iphoto=0
Vrst rst 0 dc $rst
Vrstb rstb 0 dc $rstb
Vsel sel 0 dc {vdd}

* column
Xcolumn_source col vbcol vccol vdd colsrc
XCcolumn col 0 cap_cmim w=25.8u l=25.8u
$column_load

.control
op
$settle_hold
echo "op out $$&v(xpixel.$output)"
echo "op in $$&v(pd)"
echo "op drain $$&v(xpixel.xamplifier.drain)"
echo "op current $$&i(v.xpixel.vsupply_sense)"

* Tian's two injections, combined in the script
ac dec 40 1 10g
let probe_current = i(v.xpixel.vprobe)
let probe_node = v(xpixel.loop_amplifier_output)
wrdata $voltage_data real(probe_current) imag(probe_current) real(probe_node) imag(probe_node)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 10g
let probe_current = i(v.xpixel.vprobe)
let probe_node = v(xpixel.loop_amplifier_output)
wrdata $current_data real(probe_current) imag(probe_current) real(probe_node) imag(probe_node)
.endc
.end
