.subckt dummy_drive IN OUT VDD VSS

* A dummy gate follows its switch's complement through two inverters, so the dummy turns on
* only after its switch has opened. The first inverter is narrow and long for its delay, 1.3 to
* 1.6 ns on either edge once drawn, where 0.6/1 and 0.3/1 devices gave 0.4 ns.
XMdelay_p delay IN VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay_n delay IN VSS VSS sg13_hv_nmos w=0.3u l=7u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoutput_p OUT delay VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoutput_n OUT delay VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dummy_drive
