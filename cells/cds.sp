.subckt cds COL SHR SHRB SHS SHSB RESET_DUMMY_N RESET_DUMMY_P SIGNAL_DUMMY_N SIGNAL_DUMMY_P VR VS VDD VSS

* reset sample gate
* It copies the signal gate so that the two pedestals cancel in the dark frame.
XMRN COL SHR VR VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMRP COL SHRB VR VDD sg13_hv_pmos w=40u l=0.4u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMRND VR RESET_DUMMY_N VR VSS sg13_hv_nmos w=3.75u l=0.45u ng=1 m=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XMRPD VR RESET_DUMMY_P VR VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 19.3 um square gives 0.56 pF typical and 0.506 pF at the bcs corner
XCR VR VSS cap_cmim w=19.3u l=19.3u

* signal sample gate
* The signal sample takes a 0.1 V/us ramp, so its lag R C slope moves with the
* on-resistance. The pMOS carries the whole range and the nMOS only lowers the
* resistance below 1.5 V, which keeps R within 140 to 270 ohm from 1.1 to 2.8 V
* and the lag spread under 7 uV at the three corners (11 uV slow and hot).
* A wider nMOS flattens R no further but adds channel charge that turns off
* inside the column range.
* The level shifter opens the nMOS half 3 ns before the pMOS half, so the nMOS
* charge spreads through the pMOS half and splits by the capacitances on the two
* sides whatever the level. The hold node's share, 0.56 pF against itself and the
* 1 pF column, is 0.375, so the nMOS dummy is 0.375 of the nMOS switch and takes
* back that share at every level, also where the nMOS half turns off inside the
* column range at ss_cold. The pMOS dummy is 0.25 of the pMOS switch.
XMSN COL SHS VS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMSP COL SHSB VS VDD sg13_hv_pmos w=40u l=0.4u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMSND VS SIGNAL_DUMMY_N VS VSS sg13_hv_nmos w=3.75u l=0.45u ng=1 m=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XMSPD VS SIGNAL_DUMMY_P VS VDD sg13_hv_pmos w=10u l=0.4u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCS VS VSS cap_cmim w=19.3u l=19.3u

.ends cds
