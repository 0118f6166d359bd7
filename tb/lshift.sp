delay and rest current of the level shifter

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VSS vss 0 0

* logic input with real edges
VSTIM stim vss PWL(0 0 100n 0 101n {vddl} 1100n {vddl} 1101n 0)
RSTIM stim a 1k
XBUF in a vddl vss sg13g2_buf_1
XINV inb in vddl vss sg13g2_inv_1

XDUT in inb out outb out_late vddl vdd vss lshift

* load as in the channel, one sampling gate
VCOL col_source vss {vdd/2}
RCOL col_source col 50k
XLOAD col out vss hold_r hold_s vdd vss cds
* The hold nodes float while their gates are open, which stalls the operating point. A 1 T
* leak to the column defines them, with a time constant of seconds.
RHOLDR hold_r col 1t
RHOLDS hold_s col 1t

.control
tran 0.05n 2000n
let logic_half = v(vddl)[0]/2
let supply_half = v(vdd)[0]/2
let delay_rise_s = -1
let delay_fall_s = -1
let delay_outb_fall_s = -1
let delay_outb_rise_s = -1
meas tran delay_rise_s trig v(in) val=$&logic_half rise=1 targ v(out) val=$&supply_half rise=1
meas tran delay_fall_s trig v(in) val=$&logic_half fall=1 targ v(out) val=$&supply_half fall=1
meas tran delay_outb_fall_s trig v(in) val=$&logic_half rise=1 targ v(outb) val=$&supply_half fall=1
meas tran delay_outb_rise_s trig v(in) val=$&logic_half fall=1 targ v(outb) val=$&supply_half rise=1
meas tran idd_high_a avg i(VDD) from=900n to=1000n
meas tran idd_low_a avg i(VDD) from=1900n to=2000n
let failed = 0
if delay_rise_s < 0 or delay_fall_s < 0 or delay_outb_fall_s < 0 or delay_outb_rise_s < 0
  let failed = 1
end
if failed
  echo level shifter output missed an edge
  quit 1
end
let delay_rise = delay_rise_s*1e9
let delay_fall = delay_fall_s*1e9
let delay_outb_fall = delay_outb_fall_s*1e9
let delay_outb_rise = delay_outb_rise_s*1e9
let idd_rest = max(abs(idd_high_a), abs(idd_low_a))*1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_outb_fall_ns = $&delay_outb_fall"
echo "delay_outb_rise_ns = $&delay_outb_rise"
echo "idd_rest_nA = $&idd_rest"
.endc
.end
