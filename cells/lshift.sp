.subckt lshift IN INB OUT OUTB OUT_LATE VDDL VDD VSS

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
* about 3 ns later through the delay stage, and OUT_LATE is the drive of OUTB. The
* delay once let a transmission gate's nMOS half share its charge out before its pMOS
* half opened. The bootstrapped sampling gates take OUT alone, and the pixel's reset
* dummy drive takes OUTB.
XMP5 NODEC NODEB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5 NODEC NODEB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Twice the size the 0.1 pF switch gate needs for speed alone. A slower gate edge
* moves the instant each switch half turns off with the column level, and the
* sampled pedestal with it.
XMP3 OUT NODEC VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN3 OUT NODEC VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* delay for OUTB
* The opening edge is the slow pull-down of the 0.3/5 nMOS into an 18 fF MIM, which puts OUTB
* about 3 ns after OUT over the corners. A 0.3/20 nMOS alone gave the same delay, but the
* channel's operating point then failed to converge at ss_cold.
XMP7 NODEE NODEC VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7 NODEE NODEC VSS VSS sg13_hv_nmos w=0.3u l=5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCdelay NODEE VSS cap_cmim w=3.5u l=3.5u
XMP8 NODEF NODEE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN8 NODEF NODEE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP6 OUT_LATE NODEF VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN6 OUT_LATE NODEF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 OUTB OUT_LATE VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN4 OUTB OUT_LATE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends lshift
