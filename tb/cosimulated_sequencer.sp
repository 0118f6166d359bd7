* Both sampling capacitors float until the first frame closes their gates, and the
* operating point does not converge at reltol 1e-5 unless they start at a column level.
* The middle node of the feedback capacitor floats too until the first reset.
.ic v(vr)=1.5 v(vs)=1.5 v(xchannel.xpixel.middle)=1

* sequencer
* The clock stays digital so that its edges never become analog time points.
ACLOCK 0 clock clock_oscillator
.model clock_oscillator d_osc cntl_array=[-1 1] freq_array=[50meg 50meg] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p
ASTIMULUS [reset_n start t_int11 t_int10 t_int9 t_int8 t_int7 t_int6 t_int5 t_int4 t_int3 t_int2 t_int1 t_int0] stimulus
.model stimulus d_source input_file="stimulus.txt"
ASEQUENCER [clock reset_n start t_int11 t_int10 t_int9 t_int8 t_int7 t_int6 t_int5 t_int4 t_int3 t_int2 t_int1 t_int0]
+ [rst_digital sel_digital shr_digital shs_digital busy] sequencer
* Icarus cannot step back in time. Its outputs wait 10 ns, beyond the largest step of 2 to 5 ns,
* so ngspice never has to cut back a step that the Verilog has already passed.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10n

* control lines
ABRIDGE [rst_digital sel_digital shr_digital shs_digital] [rst_drive sel_drive shr_drive shs_drive] bridge
.model bridge dac_bridge out_low=0 out_high={vddl} t_rise=3n t_fall=3n
RRST rst_drive rst 1k
RSEL sel_drive sel 1k
RSHR shr_drive shr 1k
RSHS shs_drive shs 1k
