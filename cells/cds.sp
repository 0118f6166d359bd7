.subckt cds COL SHR SHRB SHS SHSB VR VS VDD VSS

* reset sample gate
* It copies the signal gate so that the two pedestals cancel in the dark frame.
XMRN COL SHR VR VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMRP COL SHRB VR VDD sg13_hv_pmos w=40u l=0.4u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMRND VR RESET_DUMMY_N VR VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRPD VR RESET_DUMMY_P VR VDD sg13_hv_pmos w=18u l=0.4u ng=4 m=1 as=4.77p ad=3.42p ps=29.12u pd=19.52u
* 19.3 um square gives 0.56 pF typical and 0.506 pF at the bcs corner
XCR VR VSS cap_cmim w=19.3u l=19.3u

* reset dummy drive
* Each dummy gate follows the complement of its switch through two inverters,
* so a dummy turns on only after its switch has opened. Driven directly, a dummy
* can cross its threshold before the switch opens and draw its charge from the
* column, at a point within the gate edge that moves with the column level.
XMRD1P RESET_DELAY_N SHRB VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRD1N RESET_DELAY_N SHRB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRD2P RESET_DUMMY_N RESET_DELAY_N VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRD2N RESET_DUMMY_N RESET_DELAY_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRD3P RESET_DELAY_P SHR VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRD3N RESET_DELAY_P SHR VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRD4P RESET_DUMMY_P RESET_DELAY_P VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRD4N RESET_DUMMY_P RESET_DELAY_P VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* signal sample gate
* The signal sample takes a 0.1 V/us ramp, so its lag R C slope moves with the
* on-resistance. The pMOS carries the whole range and the nMOS only lowers the
* resistance below 1.5 V, which keeps R within 140 to 270 ohm from 1.1 to 2.8 V
* and the lag spread under 7 uV at the three corners (11 uV slow and hot).
* A wider nMOS flattens R no further but adds channel charge that turns off
* inside the column range.
* The dummies are 0.8 of the nMOS switch and 0.45 of the pMOS switch, not half,
* because the nMOS leaves more than half of its channel charge on the hold side
* and the pMOS less. Half-size dummies left a pedestal that moved with the column
* level and bent the tt sweep by 0.12 %, against 0.06 % with these.
XMSN COL SHS VS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMSP COL SHSB VS VDD sg13_hv_pmos w=40u l=0.4u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMSND VS SIGNAL_DUMMY_N VS VSS sg13_hv_nmos w=8u l=0.45u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSPD VS SIGNAL_DUMMY_P VS VDD sg13_hv_pmos w=18u l=0.4u ng=4 m=1 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XCS VS VSS cap_cmim w=19.3u l=19.3u

* signal dummy drive
XMSD1P SIGNAL_DELAY_N SHSB VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSD1N SIGNAL_DELAY_N SHSB VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSD2P SIGNAL_DUMMY_N SIGNAL_DELAY_N VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSD2N SIGNAL_DUMMY_N SIGNAL_DELAY_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSD3P SIGNAL_DELAY_P SHS VDD VDD sg13_hv_pmos w=0.6u l=1u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSD3N SIGNAL_DELAY_P SHS VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSD4P SIGNAL_DUMMY_P SIGNAL_DELAY_P VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSD4N SIGNAL_DUMMY_P SIGNAL_DELAY_P VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
CWRDN RESET_DELAY_N VSS 1f
CWRDP RESET_DELAY_P VSS 1f
CWRGN RESET_DUMMY_N VSS 2f
CWRGP RESET_DUMMY_P VSS 2f
CWSDN SIGNAL_DELAY_N VSS 1f
CWSDP SIGNAL_DELAY_P VSS 1f
CWSGN SIGNAL_DUMMY_N VSS 2f
CWSGP SIGNAL_DUMMY_P VSS 2f

.ends cds
