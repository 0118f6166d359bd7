.subckt pixel PD COL RST RSTB SEL VBP VCP VCN VDD VSS

Xamplifier PD OUT VBP VCP VCN VDD VSS ctia

* feedback capacitor
* Two 3.7 um squares in series give 10.6 fF typical, 9.5 to 11.6 fF over the corners, with
* twice the area of a single 10.6 fF square, so their mismatch adds to half of its 0.39 %.
XCfeedback_input PD middle cap_cmim w=3.7u l=3.7u
XCfeedback_output middle OUT cap_cmim w=3.7u l=3.7u

* reset
XMreset OUT RST PD VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* The dummy's gate turns on late, through a dummy drive after the row's level shifter, so the
* switch has opened first. It takes most of the charge that the reset switch and the
* middle-node switch leave on the integrating node, and the released level sits 14 to 23 mV
* above the reset level over the corners.
XMreset_dummy PD RSTB PD VSS sg13_hv_nmos w=0.32u l=0.45u ng=1 m=1 as=0.166p ad=0.166p ps=1.58u pd=1.58u
* The middle node of the feedback capacitor has no DC path, so it is reset with the amplifier.
XMreset_middle middle RST OUT VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* source follower in its own n-well
* 4/0.8 keeps about 21 uS at 2 uA for the column settling
XMfollower follower_drain OUT COL COL sg13_hv_pmos w=4u l=0.8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMselect follower_drain SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pixel
