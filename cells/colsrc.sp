.subckt colsrc COL VBCOL VCCOL VDD

* four bias units give 2.0 uA, wide and short to stay near weak inversion for 0.3 V of compliance
XMcascode COL VCCOL middle VDD sg13_hv_pmos w=24u l=1u ng=4 m=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMsource middle VBCOL VDD VDD sg13_hv_pmos w=24u l=1u ng=4 m=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* estimated wire load
Cmiddle middle VDD 2f
.ends colsrc
