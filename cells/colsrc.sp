.subckt colsrc COL VBCOL VCCOL VDD

* four bias units give 2.0 uA, wide and short to stay near weak inversion for 0.3 V of compliance
* junctions as drawn, both devices in one diffusion
XMcascode COL VCCOL middle VDD sg13_hv_pmos w=24u l=1u ng=4 m=1 as=4.56p ad=4.56p ps=25.52u pd=25.52u
XMsource middle VBCOL VDD VDD sg13_hv_pmos w=24u l=1u ng=4 m=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u
.ends colsrc
