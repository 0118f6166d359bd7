block curve of the channel for its model
.include "$header"
.include "$netlist"
$pixel_include
.include "$stdcells"
.include "$root/cells/channel.sp"
.include "$root/tb/photodiode.sp"

.options method=gear $tolerances

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g
CREFERENCE iref 0 1p

* photodiode and column line
XPHOTODIODE pd 0 photodiode cpd=20f iphoto=$photocurrent bias=0.66
CCOLUMN column 0 1p

* channel
XCHANNEL pd column vr vs iref rst sel shr shs vddl vdd 0 channel
.ic v(vr)=1.5 v(vs)=1.5 v(xchannel.xpixel.middle)=1

* dark current of the photodiode at its operating level
XDARK dark 0 photodiode cpd=20f iphoto=0 bias=0.66
VDARK dark 0 0.66

* control lines
VRST rst_drive 0 $rst
RRST rst_drive rst 1k
VSEL sel_drive 0 $sel
RSEL sel_drive sel 1k
VSHR shr_drive 0 $shr
RSHR shr_drive shr 1k
VSHS shs_drive 0 $shs
RSHS shs_drive shs 1k

.save v(xchannel.xpixel.out) v(column) v(vr) v(vs) i(vdark)

.control
tran $step $stop 0 $largest
let dark = i(vdark)[0]
echo "dark_current $$&dark"
linearize v(xchannel.xpixel.out) v(column) v(vr) v(vs)
wrdata $name.txt v(xchannel.xpixel.out) v(column) v(vr) v(vs)
.endc

.end
