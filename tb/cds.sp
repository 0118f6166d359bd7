sampling capacitance of the CDS block

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* capacitance at each hold node, both gates open
VCOLA col_source_a vss {vdd/2}
RCOLA col_source_a col_a 50k
RGATEA1 vss shr_a 1k
RGATEA2 vss shs_a 1k
VPROBER probe_r vss dc {vdd/2} ac 1
VPROBES probe_s vss dc {vdd/2} ac 1
XCAP col_a shr_a shs_a probe_r probe_s vdd vss cds

.control
let frequency = 1e6
let omega = 2*pi*frequency

* hold node capacitance
ac lin 1 $&frequency $&frequency
let cr = -1
let cs = -1
let cr = abs(imag(i(vprober)))/omega*1e12
let cs = abs(imag(i(vprobes)))/omega*1e12
if cr < 0.1 or cs < 0.1
  echo cds: the hold capacitance measurement failed
  quit 1
end
echo "cr_pF = $&cr"
echo "cs_pF = $&cs"
.endc
.end
