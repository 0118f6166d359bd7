.subckt cds COL SHR SHS VR VS VDD VSS

* Each sample is taken by one nMOS whose gate a bootstrap capacitor holds at the column level
* plus about 0.85 VDD while the gate is closed. Its on-resistance and channel charge then do
* not follow the column, and each hold node touches only n+ in the substrate. A pMOS half in
* an n-well at VDD leaked 77 pA at 1.2 V and 15 pA at 2.0 V at ff_hot, and the two hold nodes
* drifted apart by 2.9 mV in 45 us.

* reset sample gate
* It copies the signal gate so that the two pedestals cancel in the dark frame.
XMRESET_CLOCK_BAR_P RESET_CLOCK_BAR SHR VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMRESET_CLOCK_BAR_N RESET_CLOCK_BAR SHR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
* With this block as schematic the ff_hot sweep read 0.155 and 0.132 % with 5 and 2.5 um
* switches against 0.076 % at 10 um, though narrower ones dip the column less at the reset sample.
XMRESET_SWITCH COL RESET_GATE VR VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
* 14 um square, 0.3 pF against about 50 fF on the gate node
XCRESET_BOOST RESET_BOOST_TOP RESET_BOOST_BOTTOM cap_cmim w=14u l=14u
* Both pMOS sit in one well tied to the boosted node, which rises to the column level plus VDD.
XMRESET_CHARGE VDD RESET_GATE RESET_BOOST_TOP RESET_BOOST_TOP sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMRESET_CONNECT RESET_GATE RESET_CONNECT RESET_BOOST_TOP RESET_BOOST_TOP sg13_hv_pmos w=4u l=0.4u ng=1 m=1
* 1 um long, since it still conducts from the column while the discharge device pulls the bottom
* plate down at the sample. At 1/0.45 the column dipped 10 mV more at the reset sample at ff_hot
* than at 0.3/0.45, which the drawn row of devices does not fit.
XMRESET_INPUT COL RESET_GATE RESET_BOOST_BOTTOM VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* The clock starts the connect node down, and the boosted gate carries it up to the column level,
* which an nMOS on VDD alone would not pass near the top of the span.
XMRESET_CONNECT_CLOCK RESET_CONNECT SHR RESET_BOOST_BOTTOM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRESET_CONNECT_GATE RESET_CONNECT RESET_GATE RESET_BOOST_BOTTOM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRESET_CONNECT_OFF RESET_CONNECT SHR VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
* The upper device, its gate on VDD, keeps the boosted gate's 5.6 V off the lower one.
XMRESET_RELEASE_UPPER RESET_GATE VDD RESET_PULL VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XMRESET_RELEASE_LOWER RESET_PULL RESET_CLOCK_BAR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMRESET_DISCHARGE RESET_BOOST_BOTTOM RESET_CLOCK_BAR VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* 19.3 um square gives 0.56 pF typical and 0.506 pF at the bcs corner
XCR VR VSS cap_cmim w=19.3u l=19.3u

* signal sample gate
XMSIGNAL_CLOCK_BAR_P SIGNAL_CLOCK_BAR SHS VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMSIGNAL_CLOCK_BAR_N SIGNAL_CLOCK_BAR SHS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMSIGNAL_SWITCH COL SIGNAL_GATE VS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XCSIGNAL_BOOST SIGNAL_BOOST_TOP SIGNAL_BOOST_BOTTOM cap_cmim w=14u l=14u
XMSIGNAL_CHARGE VDD SIGNAL_GATE SIGNAL_BOOST_TOP SIGNAL_BOOST_TOP sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMSIGNAL_CONNECT SIGNAL_GATE SIGNAL_CONNECT SIGNAL_BOOST_TOP SIGNAL_BOOST_TOP sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMSIGNAL_INPUT COL SIGNAL_GATE SIGNAL_BOOST_BOTTOM VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMSIGNAL_CONNECT_CLOCK SIGNAL_CONNECT SHS SIGNAL_BOOST_BOTTOM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSIGNAL_CONNECT_GATE SIGNAL_CONNECT SIGNAL_GATE SIGNAL_BOOST_BOTTOM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSIGNAL_CONNECT_OFF SIGNAL_CONNECT SHS VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMSIGNAL_RELEASE_UPPER SIGNAL_GATE VDD SIGNAL_PULL VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XMSIGNAL_RELEASE_LOWER SIGNAL_PULL SIGNAL_CLOCK_BAR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMSIGNAL_DISCHARGE SIGNAL_BOOST_BOTTOM SIGNAL_CLOCK_BAR VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCS VS VSS cap_cmim w=19.3u l=19.3u

.ends cds
