Design review
=============

The plan was reviewed before design work by reading and hand calculation, with only the
specification, the plan, the locked limits and the kit to hand. Each finding below is a failing
case worked through the plan. A second reading of the plan added S1 and S2, which were then run
as benches. The last column names the bench or make target that shows each case, and every figure in
it is from the schematic of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With reset open the amplifier input has no DC path. At 85 C the dark current pulls the
       input below 0.1 V, the input device turns off and .noise reads a dead amplifier.
     - serious
     - The loop and noise benches hold the integrating point with a 100 G resistor
       (noisy=0) across Cf in their own copy of the pixel.
     - loop and noise benches, which stop with an error unless OUT lies inside the span and
       the input device carries current
   * - R2
     - A square-law wide-swing VCN leaves a weak-inversion input device at 1.2 kT/q of Vds,
       so the DC gain falls to about 59 dB and the finite-gain nonlinearity grows tenfold.
     - serious
     - VCN comes from a replica that sets the input device's Vds, and the input device runs
       in moderate inversion.
     - loop bench prints the input device's Vds over kT/q and the DC gain at the reset level
       and at the top of the span, at every corner
   * - R3
     - The default abstol of 1 pA is 0.1 % of the photocurrent, and reltol 1e-3 on 2 V nodes
       adds errors as large as the whole nonlinearity limit at the first fitted point.
     - serious
     - The sweep runs at abstol 1e-15, vntol 1e-7, chgtol 1e-18 and reltol 1e-5.
     - make sweep-tight reruns the typical sweep ten times tighter; the first fitted point
       moved by 0.6 uV (under 5 uV) and the nonlinearity from 0.05855 to 0.05859 %
   * - R4
     - The nonlinearity budget in percent hides that 0.005 % is 3 uV at the first fitted point,
       and the SHS gate's on-resistance lag moves samples by 30 to 117 uV.
     - serious
     - The budget is restated in microvolts at the first fitted point, and the SHS gate is
       sized so its lag varies by under 12 uV over the column range.
     - sweep bench prints each point's deviation in percent and microvolts
   * - R5
     - A weak-inversion input device of W/L 50 has 27 to 44 fF of input capacitance, and an
       undecoupled VBP adds noise current, so read noise reaches 1.4 to 1.6 mV.
     - serious
     - The input device runs in moderate inversion (W/L 5 to 10), the load at 0.3 V overdrive
       or more, and VBP and VBCOL carry 2 pF or more of MIM decoupling.
     - noise bench lists its five largest contributors at each corner
   * - R6
     - RST released 0.4 us before SHR opens leaves 1.1 mV of the reset pedestal unsettled on
       2.2 pF of column and sampling capacitance.
     - serious
     - RST is released at 1.4 us, 1 us before SHR opens, and the reset switch has a dummy of
       0.32/0.45 against the switch's 0.6/0.45. It takes the charge of the reset switch and of
       the middle-node switch, and a dummy drive turns it on after both have opened (see
       C8 and Design failures).
     - settle bench includes the release at every corner
   * - R7
     - A top sweep point of 528 clocks drives the column to 2.84 V at ss_cold, leaving 0.31 V
       for a source that needs 0.30 V.
     - serious
     - Sweep steps of 29 clocks with the top at 464 clocks.
     - sweep bench prints the smallest Vds of the column source over the frames
   * - R8
     - A 50 MHz clock with real edges in the analog netlist puts 2e5 time points into each
       sweep and puts CI far over its time.
     - serious
     - The clock stays inside the cosimulation, only the four control lines cross into the
       circuit, and frames run back to back.
     - make timing times one typical sweep (about 9 minutes of one core), and the README
       records the CI time (about 10 minutes on 8 cores)
   * - R9
     - The dark-current shot noise was taken at 27 C, where it is negligible, but at 85 C it is
       0.21 mV for 9 us, and a bench current source is silent in .noise.
     - minor
     - Added by hand at the run's temperature, with the figure at 4095 clocks beside it.
     - noise bench
   * - R10
     - The bcs corner scales the MIM area term by 0.9, so a 0.5 pF sampling capacitor falls
       below the specification's 0.5 pF.
     - minor
     - The sampling capacitors are 0.56 pF.
     - cds bench prints both capacitors at every corner
   * - R11
     - With t_int in whole clocks, 90 % of a 4096-code model sweep lies in saturation, where
       the model is never compared.
     - minor
     - The model sweep takes real-valued exposures over 0 to 9.28 us.
     - the model bench runs 4096 real-valued exposures at each corner (make model-sweep)
   * - S1
     - The locked corners pair slow transistors with large capacitors and fast ones with small
       capacitors. The CTIA load is a MIM capacitor, so slow transistors with bcs capacitors
       give the highest crossover with the slowest second pole.
     - serious
     - The crossings ss with bcs passives and ff with wcs passives are run for loop, settle,
       noise and frame.
     - the configuration crossings, with its own rows for frame, loop, noise, settle and the
       block benches; the worst margin is 68.5 degrees at ss with bcs capacitors and -20 C
   * - S2
     - If the sequencer compares its counter with the live t_int, a value written during a frame
       either never matches (SHS stays closed for 82 us) or matches at once.
     - serious
     - t_int is latched when start is accepted, start is ignored while busy, and t_int may
       change at any other time.
     - make logic runs the directed sequencer test, which writes t_int during a frame and
       fails 20 checks when the counter is compared with the live port, and the logic bench
       writes t_int during frames and starts frames while busy

Review of the first cut
-----------------------

The first cut was read block by block and bench by bench, and its loop, noise, level shifter
and sweep benches were run at the locked corners and at the crossings that they do not pair.
Each case below was fixed at its cause and keeps a bench, a row or a test. Figures marked
extracted come from the drawn pixel and column source with the schematic CDS, bias and level
shifters, in the runs that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The settle bench started the hold capacitors 0.8 V from the column, and their charge
       shared into the 1 pF column, so the column itself moved only about 0.42 V and the
       column source never slewed the full span.
     - serious
     - The column now steps by 0.8 V in each direction inside a 2 us window, up through a
       photocurrent pulse whose charge a first run calibrates and down through the reset, with
       both hold capacitors on it, and the reset release is the third case.
     - settle bench at every corner and crossing, which stops unless the step up is 0.8 V
       within 2 mV; 0.0007 % at tt, extracted (run A of the README)
   * - C2
     - The bench column line was a MIM sized for 1 pF at tt, so 0.9 pF at every bcs corner.
     - minor
     - Every bench loads the column with a plain 1 pF capacitor, the wire that the
       specification gives.
     - frame, sweep, settle, loop and noise benches
   * - C3
     - The photodiode was sized at 0.9 V of reverse bias, but PD sits at 0.56 to 0.74 V, so
       the 10 fF case ran at 10.3 to 10.8 fF.
     - minor
     - The photodiode takes its bias as a parameter. The loop and noise benches set it from a
       first operating point and the settle bench from the reset level.
     - loop and noise benches print the photodiode's capacitance and stop if it is 1 % off;
       10.00 and 30.00 fF at every corner (run A of the README)
   * - C4
     - The loop and noise benches checked the input device's current at the amplifier's VDD
       port, which carries the load current whatever the input device does.
     - minor
     - The loop bench senses the amplifier's VSS port and the noise bench the pixel's ground
       less the column source's current.
     - loop and noise benches stop unless the sensed current lies within half and twice
       1.5 uA. A loop run at tt with 1.4 uA drawn from PD in reset read 1.50 uA at the old
       sense and 0.10 uA at the new one; that run is not kept as a test
   * - C5
     - 1.5 pA flowed into the integrating node after the reset release at ss, 3.45 V and
       -20 C, although the devices on that node leak 0.02 to 0.04 fA.
     - minor
     - The current came from ngspice's Newton tolerance on a node without a DC path (see
       Design failures), not from a device. The settle bench now measures the drift of the
       released pixel output with no photocurrent at every corner and crossing.
     - rows release_drift and release_drift_crossed, at most 10 uV/us (0.1 pA on Cf);
       -0.27 uV/us at that crossing, extracted (run B of the README)
   * - C6
     - The sweep at slow transistors with bcs passives, 3.15 V and -20 C read 0.1977 % against
       0.20 %, a gain compression from the signal gate.
     - serious
     - The pixel output and the column were straight to 0.002 and 0.008 % there, so the bend
       came from the signal gate, whose nMOS half turns off inside that corner's column range.
       Each level shifter now opens the nMOS half one inverter before the pMOS half, so the
       nMOS charge splits by the capacitances on the two sides at every level, and the dummies
       are 0.775 and 0.25 of their switches, sized on a bench of the pedestal against the
       column level.
     - row nl_crossed of signoff/crossings.toml, 0.055 % at that crossing, extracted (run B
       of the README); the other crossings by make crossing-sweeps, recorded in Error budget
   * - C7
     - The noise bench took its runner and helpers from the loop bench.
     - minor
     - The shared helpers are a module of their own, with tests.
     - pytest
   * - C8
     - The pixel's reset dummy was driven straight from the level shifter's complement, and
       the CDS bench's operating point converged only through ngspice's transient fallback.
     - minor
     - The released level moved from 117 to 69 mV at tt when the dummy's edge came 1 ns
       later and stayed there up to 10 ns, so the dummy is now driven through a dummy drive
       after the row's level shifter and resized to 0.32 um. The CDS bench holds its
       reset hold node on 1 G to a source.
     - rows reset_pedestal and reset_dummy_timing of the reset bench at every corner: 14 to
       23 mV, moving by at most 0.007 mV when the dummy's edge comes 5 ns later, extracted;
       the CDS bench's run.log shows no fallback at any corner or crossing

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed tree was read block by block, and the frame bench was rerun at ff_hot with a stop
80 us after the frame and at ss_cold with the gate nodes saved. Each case below was fixed at its
cause where a fix was found, and keeps a bench or a row. Each figure names the command or the
record that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - After SEL falls the column source pulls COL to VDD, and each gate's pMOS half leaks
       into its hold node at 85 C, so VS - VR fell 4.4 mV in 40 us at ff_hot.
     - serious
     - The leak is two currents through each 40/0.4 pMOS half: gate-induced drain leakage
       from its n-well, which falls with the hold level, and subthreshold current once the
       column sits at VDD. A split pMOS half removes the second and leaves the first, whose
       product with the ramp lag spread is fixed for a transmission gate (Error budget,
       Recorded attempts on the hold). The gates stay as drawn, the model carries each
       node's drift, and the every-corner row stays open.
     - hold bench, rows hold_typ (50 uV at tt) and hold_all (230 uV) and hold_crossed;
       -20.5 uV at tt and -2.89 mV at ff_hot, extracted (run A of the README); hold_all is pending
   * - D2
     - The model's integrator was tabulated against 1 nA times the time since the release,
       so it read 6.9 mV high at 100 pA and 14 mV high at 10 pA.
     - serious
     - The release transient is tabulated against time and the integrator against charge from
       1 us after the release, the column's tracking lag is applied at the actual slope, and
       the model bench compares five frames at 0.1 nA.
     - row model_agree_low, 0.322 mV at tt, 0.171 mV at ss_cold and 2.115 mV at ff_hot,
       extracted (run A of the README); pending at ff_hot
   * - D3
     - RST and SEL were low between frames, so OUT saturated and PD sat on its forward clamp,
       and the idle column parked at VDD.
     - medium
     - The sequencer holds RST high in reset and between frames and raises it again where SEL
       falls.
     - make logic (the directed test and the self-checking bench read a frame after 45 to
       50 us of idle), row logic_idle, and the idle bench, whose frame after 20 us of idle
       reads 0.0007, 0.00005 and 0.0084 mV from one back to back at tt, ss_cold and
       ff_hot (row idle_frame, run A of the README)
   * - D4
     - The sampling gates' order rested on 0.1 to 0.3 ns between the nMOS half, the pMOS half
       and the dummies, and no row watched it.
     - medium
     - The level shifter puts OUTB about 3 ns after OUT, and the pMOS dummies are driven from
       OUT_LATE, so each edge can move by 0.5 ns without reaching the next.
     - gate order bench on the drawn CDS and level shifters, rows gate_order_dummy and
       gate_order_pmos at 1 mV; at most 0.515 mV at the three corners, extracted
       (run A of the README)
   * - D5
     - The sweep's first fitted point lay at 56 to 62 mV, so the fit range from 40 mV was never
       sampled, and its top stopped short of 760 mV at some corners.
     - serious
     - The sweep calibrates its slope and offset on two frames and places more frames evenly
       from the low end to the top of the fit range at whatever gain the corner gives, now 20
       from the lowest whole clock at or above 40.05 mV to 755 mV.
     - rows sweep_low_end (46 mV) and sweep_high_end (730 mV) at every corner and at the
       crossing of slow transistors with bcs capacitors; 40.1 to 41.6 mV and 754.1 to
       755.8 mV, extracted (runs A and B of the README)
   * - D6
     - The nonlinearity read 0.089 % at tt with 4 % of margin, and the deviation bowed one way
       at tt and ff_hot and the other at ss_cold.
     - serious
     - The skew of D4 lets the nMOS half's charge share out by capacitance alone, and the nMOS
       dummies are sized to the hold node's capacitive share (0.375), so the cancellation holds
       at every level and corner (Error budget, Recorded attempts on nonlinearity).
     - rows nl_typ and nl_all, 0.036 % at tt, 0.036 % at ss_cold and 0.089 % at ff_hot and
       0.055 % slow with bcs capacitors and cold on the 23-frame sweep, extracted (runs A and B
       of the README)
   * - D7
     - The model bench took a function from the noise bench, and R6 above described the first
       cut's pixel dummy.
     - minor
     - The function is in tb/bench.py, and R6 describes the late-driven 0.32 um dummy.
     - pytest

Review of the whole channel drawn
---------------------------------

The fully drawn channel was read with its benches, configurations and documents, CI was rerun
in a clean clone, and one frame was run with ngspice's accounting. The cases below are fixed
at their cause and keep a make target, a row or a run, and a miss that stays open is named. The
review's other cases stand with the hold, the linearity margins and the model, and are not in
this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E2
     - The lag row took the spread of the signal gate's lag from 1.1 to 2.8 V with both halves
       closed, a range wider than any corner's span. It counted the constant part, which CDS
       removes, and the linear part, which the fit's gain takes up, and not the pMOS half alone
       that the sample kept.
     - medium
     - The lag bench closes the signal gate of a copy of the CDS block, ramps its column at
       0.1 V/us over each corner's span above its dark reset sample, and reads the lag where the
       column crosses each level. Its rows hold the residual from an EMVA 1288 line, at 56 mV,
       to the budget's 12 uV. The former gate's pMOS half missed at ff_hot, 12.5 uV, and fast
       with wcs capacitors, 15.8 uV. The bootstrapped gate of E6 removes that at its cause.
     - rows lag_residual and lag_residual_crossed, under 0.001 uV at every corner and crossing,
       extracted (runs A and B of the README), and the lag tests in pytest
   * - E4
     - The tighter-tolerance sweep tightened only the .options line and kept xtrtol at 7, and it
       computed its own exposures, so a target that moved ended the comparison instead of
       comparing. Its last figures came from the first cut.
     - medium
     - The comparison reruns the sweep on the loose run's exposures at tt and ff_hot, once at
       the settings from before the cut with trtol and xtrtol at 1, and once ten times tighter
       than the sweep's own in reltol, vntol and charge, each with 5 ns steps. abstol 1e-16 and
       trtol 1 at reltol 1e-6 stop the transient, which Design failures records.
     - make sweep-tight (run F of the README), every bound met, with every fitted point within
       1.7 uV at tt and 2.4 uV at ff_hot of both reruns, the nonlinearity within 0.0002 % and
       the conversion gain within 0.0001 uV/e- (Simulation cost)
   * - E6
     - VS - VR changed by -2.9 mV in 45 us at ff_hot and by -2.65 and -1.98 mV at the 85 C
       crossings against 230 uV, from the gate-induced leakage of each gate's 40/0.4 pMOS half
       in its n-well at VDD and the subthreshold current from a column at VDD. The hold bench's
       operating point did not converge at slow, 3.45 V and -20 C.
     - serious
     - Each sample is taken by one bootstrapped nMOS, so each hold node touches only n+ in the
       substrate. The split gates with a narrow or lowered hold-side pMOS that were tried first
       are recorded in Error budget and Design failures.
     - rows hold_typ, hold_all and hold_crossed, 0.3, 0.2 and 0.0 uV at tt, ss_cold and ff_hot
       and -0.1 to 0.3 uV at the five crossings, extracted (runs A and B of the README)
   * - E7
     - CI took 53 to 57 minutes and 369 to 396 core-minutes on 8 cores, so a 2-core machine
       would need more than three hours against CI's two.
     - serious
     - Each long bench was profiled, and its time points were cut at their causes: bench control
       lines in place of the cosimulation outside the frame bench, charge tolerances sized to
       each bench, longer steps where nothing is sampled, no re-parse in the gate order bench,
       and two lanes of signoff runs that never exceed the cores.
     - make profile and Simulation cost, with every figure against the reference run; the clean
       CI run, 14 minutes 24 seconds and 104 core-minutes on 8 cores (runs A, B and C of the
       README)
   * - E9
     - The hold bench's operating point converged only through ngspice's transient fallback at
       ss_cold and slow with bcs capacitors and cold, and not at all at slow, 3.45 V and -20 C,
       and the gate order bench's only through it at tt and ss_cold. The fallback leaves each
       level shifter's latch to chance, and in the hold bench it left the decoupled bias lines
       settling into the frame.
     - medium
     - Each bench sets its latches as their inputs hold them, and the hold bench also its bias
       lines and integrating nodes. The open hold nodes are held for the operating point, and
       every bootstrap node of the CDS block is set as the open gate holds it. The hold,
       pedestal, lag and settle benches stop unless every level shifter output starts as its
       input sets it. The settle bench and the model bench's hold cells, whose fallback came
       with the bootstrapped gates, take the same fix (Design failures). The frame, idle, sweep,
       reset and level shifter benches converge directly and carry no such check yet. The gate
       order bench went with the transmission gates.
     - every transient bench of runs A and B of the README, none with the fallback in its log
   * - E10
     - The signal sample carries the column's recovery from the reset sample at short t_int, so
       dark output follows t_int, and at 2 nA nonlinearity exceeds 0.20 % at ff_hot.
     - medium
     - A dark frame at each t_int (Datasheet, Timing).
     - no row
