delay of the level shifter loaded by one sampling gate

* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VSS vss 0 0

* logic input with real edges, through the kit's buffer and inverter as in the channel
VSTIM stim vss PWL(0 0 100n 0 101n {vddl} 1100n {vddl} 1101n 0)
RSTIM stim a 1k
XBUF in a vddl vss sg13g2_buf_1
XINV inb in vddl vss sg13g2_inv_1

XDUT in inb out outb out_late vddl vdd vss lshift

* one sampling gate of the CDS block with its hold capacitor
VCOL col_source vss {vdd/2}
RCOL col_source col 1k
XSWITCH_N col out hold vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSWITCH_P col outb hold vdd sg13_hv_pmos w=40u l=0.4u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XHOLD hold vss cap_cmim w=19.3u l=19.3u
* The hold node floats while the gate is open, which stalls the operating point. A 1 T
* leak to the column defines it, with a time constant of seconds.
RHOLD hold col 1t

* the first inverter of each dummy drive, OUT_LATE feeding the pMOS dummy's and OUTB the nMOS dummy's
XDRIVE_P_UP drive_p out_late vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRIVE_P_DOWN drive_p out_late vss vss sg13_hv_nmos w=0.3u l=7u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRIVE_N_UP drive_n outb vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRIVE_N_DOWN drive_n outb vss vss sg13_hv_nmos w=0.3u l=7u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
tran 0.05n 2000n
let logic_half = v(vddl)[0]/2
let supply = v(vdd)[0]
let supply_half = supply/2
let supply_low = 0.1*supply
let supply_high = 0.9*supply
let delay_rise_s = -1
let delay_fall_s = -1
let delay_outb_fall_s = -1
let delay_outb_rise_s = -1
let out_fall_s = -1
let outb_rise_s = -1
let skew_open_s = -1
meas tran delay_rise_s trig v(in) val=$&logic_half rise=1 targ v(out) val=$&supply_half rise=1
meas tran delay_fall_s trig v(in) val=$&logic_half fall=1 targ v(out) val=$&supply_half fall=1
meas tran delay_outb_fall_s trig v(in) val=$&logic_half rise=1 targ v(outb) val=$&supply_half fall=1
meas tran delay_outb_rise_s trig v(in) val=$&logic_half fall=1 targ v(outb) val=$&supply_half rise=1
meas tran out_fall_s trig v(out) val=$&supply_high fall=1 targ v(out) val=$&supply_low fall=1
meas tran outb_rise_s trig v(outb) val=$&supply_low rise=1 targ v(outb) val=$&supply_high rise=1
meas tran skew_open_s trig v(out) val=$&supply_half fall=1 targ v(outb) val=$&supply_half rise=1
meas tran idd_high_a avg i(VDD) from=900n to=1000n
meas tran idd_low_a avg i(VDD) from=1900n to=2000n
if delay_rise_s <= 0 or delay_fall_s <= 0 or delay_outb_fall_s <= 0 or delay_outb_rise_s <= 0 or out_fall_s <= 0 or outb_rise_s <= 0 or skew_open_s <= 0
  echo lshift_block: an output edge is missing
  quit 1
end
let delay_rise = delay_rise_s*1e9
let delay_fall = delay_fall_s*1e9
let delay_outb_fall = delay_outb_fall_s*1e9
let delay_outb_rise = delay_outb_rise_s*1e9
let out_fall = out_fall_s*1e9
let outb_rise = outb_rise_s*1e9
let skew_open = skew_open_s*1e9
let idd_rest = max(abs(idd_high_a), abs(idd_low_a))*1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_outb_fall_ns = $&delay_outb_fall"
echo "delay_outb_rise_ns = $&delay_outb_rise"
echo "out_fall_ns = $&out_fall"
echo "outb_rise_ns = $&outb_rise"
echo "skew_open_ns = $&skew_open"
echo "idd_rest_nA = $&idd_rest"
.endc
.end
