.subckt ctia IN OUT VBP VCP VCN VDD VSS

* input and cascode
* 5/0.9 keeps the input in moderate inversion at 1.5 uA with 4.5 um2 of gate for 1/f noise and 9.2 fF of Cgg
XMinput drain IN VSS VSS sg13_hv_nmos w=5u l=0.9u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* long and wide so the gain holds 80 dB at the lowest reset level (0.56 V at ff_hot)
XMcascode OUT VCN drain VSS sg13_hv_nmos w=12u l=5u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* load
* three units of the bias replicas, the load at about 0.38 V overdrive for low noise current
XMload_cascode OUT VCP source VDD sg13_hv_pmos w=3u l=4u ng=3 m=1 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMload source VBP VDD VDD sg13_hv_pmos w=3u l=5u ng=3 m=1 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* 0.49 pF keeps the reset crossover near 7 MHz, well below the pole at the cascode source
XCload OUT VSS cap_cmim w=18u l=18u
.ends ctia
