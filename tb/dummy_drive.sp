delay of the dummy drive from its input edge to the dummy's gate

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* a 3.3 V control line with a level shifter's output edge and source resistance
VSTIM stim vss PWL(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
RSTIM stim in 500

* Each copy drives one CDS dummy gate. A rising OUT turns the nMOS dummy on and a falling OUT
* turns the pMOS dummy on.
XNMOS_DRIVE in nmos_gate vdd vss dummy_drive
XPMOS_DRIVE in pmos_gate vdd vss dummy_drive

* dummy channels held at mid-supply
VHOLD hold_source vss {vdd/2}
RHOLD hold_source hold 1k
XNMOS_DUMMY hold nmos_gate hold vss sg13_hv_nmos w=7.75u l=0.45u ng=1 m=1 as=2.64p ad=2.64p ps=16.18u pd=16.18u
XPMOS_DUMMY hold pmos_gate hold vdd sg13_hv_pmos w=10u l=0.4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.control
tran 0.01n 200n
let supply_half = v(vdd)[0]/2
let nmos_on_s = -1
let nmos_off_s = -1
let pmos_on_s = -1
let pmos_off_s = -1
meas tran nmos_on_s trig v(in) val=$&supply_half rise=1 targ v(nmos_gate) val=$&supply_half rise=1
meas tran nmos_off_s trig v(in) val=$&supply_half fall=1 targ v(nmos_gate) val=$&supply_half fall=1
meas tran pmos_on_s trig v(in) val=$&supply_half fall=1 targ v(pmos_gate) val=$&supply_half fall=1
meas tran pmos_off_s trig v(in) val=$&supply_half rise=1 targ v(pmos_gate) val=$&supply_half rise=1
if nmos_on_s <= 0 or nmos_off_s <= 0 or pmos_on_s <= 0 or pmos_off_s <= 0
  echo dummy_drive: an output edge is missing
  quit 1
end
let nmos_on = nmos_on_s*1e9
let nmos_off = nmos_off_s*1e9
let pmos_on = pmos_on_s*1e9
let pmos_off = pmos_off_s*1e9
let turn_on = min(nmos_on, pmos_on)
echo "nmos_dummy_on_ns = $&nmos_on"
echo "nmos_dummy_off_ns = $&nmos_off"
echo "pmos_dummy_on_ns = $&pmos_on"
echo "pmos_dummy_off_ns = $&pmos_off"
echo "turn_on_ns = $&turn_on"
.endc
.end
