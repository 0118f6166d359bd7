loop gain of the pixel CTIA
.include "$header"
.include "$netlist"
.include "$root/tb/photodiode.sp"
.include "$pixel"

* A node between capacitors, as in a pixel netlist's split feedback capacitor, has no DC
* path while reset is open. A shunt of 10 Tohm from every node defines it, and ngspice
* adds it to the matrix without a noise source.
.option rshunt=1e13

.param vac=1 iac=0 hold=$hold photodiode_bias=0.66

* supplies and reference
Vdd vdd 0 dc {vdd}
Vreference_supply reference_supply 0 dc {vdd}
Ireference reference_supply iref dc 1u
Xbias iref vbp vcp vcn vbcol vccol vdd 0 bias

* pixel with the photodiode dark, so the hold carries only leakage
Xpixel pd col rst rstb sel vbp vcp vcn vdd 0 pixel_loop
Xphotodiode pd 0 photodiode cpd=$cpd iphoto=0 bias={photodiode_bias}
Vrst rst 0 dc $rst
Vrstb rstb 0 dc $rstb
Vsel sel 0 dc {vdd}

* column
* The column line is a wire of 1 pF at every corner. A MIM of 1 pF would fall to 0.9 pF at bcs.
Xcolumn_source col vbcol vccol vdd colsrc
Ccolumn col 0 1p
$column_load

.control
* photodiode sized at its own level
op
let photodiode_level = v(pd)
alterparam photodiode_bias = $$&photodiode_level
$settle_hold
reset
op
echo "op out $$&v(xpixel.$output)"
echo "op in $$&v(pd)"
echo "op drain $$&v(xpixel.xamplifier.drain)"
echo "op current $$&i(v.xpixel.vinput_sense)"
echo "op photodiode $$&v(xphotodiode.capacitance)"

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
