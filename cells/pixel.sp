.subckt pixel PD COL RST RSTB SEL VBP VCP VCN VDD VSS

Xamplifier PD OUT VBP VCP VCN VDD VSS ctia

* 2.6 um square is 10.6 fF typical with its edge, 9.5 to 11.6 fF over the corners
XCfeedback PD OUT cap_cmim w=2.6u l=2.6u

* reset
XMreset OUT RST PD VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* The dummy is a third of the switch, not half, because most of the released channel charge
* leaves through the output side and its 0.49 pF load. A half-size dummy left -44 mV of
* pedestal, a third leaves +8 to -10 mV for 2 to 20 ns edges.
XMreset_dummy PD RSTB PD VSS sg13_hv_nmos w=0.2u l=0.45u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* source follower in its own n-well
* 4/0.8 keeps about 21 uS at 2 uA for the column settling
XMfollower follower_drain OUT COL COL sg13_hv_pmos w=4u l=0.8u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMselect follower_drain SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire load
Cinput PD VSS 1f
Coutput OUT VSS 2f
Cfollower_drain follower_drain VSS 1f
.ends pixel
