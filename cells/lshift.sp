.subckt lshift IN INB OUT OUTB VDDL VDD VSS

* cross-coupled latch
* The pMOS are long and narrow so the pull-downs, driven only by VDDL, win.
* At 1.08 V against 3.45 V the pull-down carries 11 to 18 times the pMOS current.
XMP1 NODEA NODEB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 NODEB NODEA VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 NODEA IN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMN2 NODEB INB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* output drivers
* Both outputs come from NODEB, whose falling edge is the fast one. Taken from
* NODEA and NODEB, OUT would trail OUTB by the 3 ns latch flip. OUTB follows OUT
* by one more small inverter, so a sampling gate's nMOS half always opens while
* its pMOS half still ties the hold node to the column. The nMOS charge then
* splits by the two capacitances whatever the column level, and only the pMOS
* half's charge depends on how it turns off.
XMP5 NODEC NODEB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5 NODEC NODEB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Twice the size the 0.1 pF switch gate needs for speed alone. A slower gate edge
* moves the instant each switch half turns off with the column level, and the
* sampled pedestal with it.
XMP3 OUT NODEC VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN3 OUT NODEC VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* one inverter of delay for OUTB
XMP6 NODED NODEC VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN6 NODED NODEC VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 OUTB NODED VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN4 OUTB NODED VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire load
CWA NODEA VSS 2f
CWB NODEB VSS 2f
CWC NODEC VSS 1f
CWD NODED VSS 1f

.ends lshift
