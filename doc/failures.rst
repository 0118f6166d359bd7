Design failures
===============

Each entry is a failure met while the channel was designed and drawn, with its cause and the
fix that is now in the design. Up to the entry on the leakage ramp, every figure is from the
schematic of the first cut. Later entries name their source. Each figure comes from the bench
that concerns the entry run with ``signoff sim`` at the corner named, or at tt where none is
named.

Kit diode leakage in the photodiode model
   The kit's dantenna card leaks about 71 pA at 27 C and 0.29 nA at 85 C per instance,
   whatever its size, from its soft-breakdown fit. That is four decades above the dark current
   of the photodiode model, and its shot noise alone read about 1.7 mV in .noise at 85 C. The
   bench model now writes the n+/p-substrate junction as its depletion charge from the same
   card's area and perimeter parameters, with a forward clamp, the specified dark current and
   the photocurrent. Its capacitance agrees with dantenna within 0.1 %.

CTIA gain below 80 dB at ff_hot
   With VCN set by a high-resistance poly resistor, the bcs corner at 85 C left the input
   device 0.165 V of Vds and the gain at the reset level fell to 76 to 77 dB. A long nMOS in
   triode under the cascode replica now sets the input device's Vds to 0.25 to 0.28 V at every
   corner.

Reset phase margin of 24 degrees
   A 12/8 cascode with a 150 fF load put the pole at the cascode source (about 12 MHz) below
   the 16 MHz crossover. The cascode is now 12/5 and the output load 0.49 pF, which gives 68
   to 74 degrees over the corners and crossings.

Reset pedestal of -44 mV
   With a half-size dummy and 5 ns edges, most of the reset switch's channel charge leaves
   through its output side, so the dummy over-cancels. The dummy is one third of the switch,
   which leaves +8 to -10 mV for edges of 2 to 20 ns.

Time reversal in the Icarus cosimulation
   The cosimulation block's default output delay of 1 ns was shorter than the analog step, so
   ngspice cut back a step that the Verilog had already passed, which the Icarus link cannot
   undo. The d_cosim model now has a 10 ns delay, longer than the largest time step of the
   frame and sweep benches.

Operating point at ss_cold with reltol 1e-5
   The two sampling capacitors float while their gates are open, and the operating point did
   not converge. The frame and sweep benches start them at 1.5 V with .ic.

Sweep points rounded to 1 uV
   ngspice stores meas results rounded to 1 uV and echo prints six digits, which is as large
   as the nonlinearity budget's lines at the first fitted point. The sweep bench reads the
   held samples from the waveform vectors and writes them with wrdata at eleven digits.

Sweep run time
   With XSPICE parts present ngspice forces trtol to 1, and each control edge cost about 1,600
   time points. The frame and sweep benches set xtrtol to 7. At tt every fitted point moved by
   at most 0.6 uV against a trtol 1 run, and the run time fell from 859 s to 515 s.

Oversized sweep log
   Printing per-frame vectors inside the transient plot printed them against the whole time
   scale, and run.log grew to 6.6 MB. The bench prints one line per frame.

Directed sequencer test missed its reset
   The test set rst_n low in its declaration, which produces no falling edge, so the
   asynchronous reset never ran. The test now drives the reset low at 1 ns.

Level shifter output skew
   OUT came from one latch node and OUTB from the other, so OUT trailed OUTB by the 3 ns latch
   flip. The sampling gates then injected -3 to -39 mV that moved with the column level. Both
   outputs now come from the same latch node through one small inverter.

Sampling dummies turning on inside the gate edge
   Dummies driven directly by the complement crossed their threshold at a point in the gate
   edge that moved with the column level, which bent the held level by up to 20 mV at ss_cold.
   Each dummy is now driven through two inverters inside the CDS block, so it turns on only
   after its switch has opened.

Oversized nMOS in the signal gate
   A 20 um nMOS gave a lag spread of 10.1 uV and more channel charge switching off inside the
   column range. It is 10 um.

Settle bench lost its initial condition
   With the hold nodes 0.8 V below the column the operating point failed, and the transient
   fallback dropped .ic, so the hold node started at 0.18 V. The bench now sets nodesets on the
   sampling-gate nets and stops if the start is wrong or the transient ends early.

Dark current ramping the release case
   With the photocurrent off, the 3.1 pA dark current at 85 C still ramps the pedestal by
   0.3 mV/us, so the tail's mean read 0.24 % at ff_hot. In the release case only, a bench
   source returns the dark current to the photodiode node so that the final value is defined.

Capacitance probe in the settle bench
   Every probe on the hold nodes broke the settle bench's operating point, so the hold
   capacitance is measured in the CDS block bench alone.

Sweep bent by the signal-sample pedestal
   With the level shifter's 4/2 output drivers the sampling gates' edges were slow, so the
   instant at which each half of the signal gate turned off moved along the edge with the
   column level, and the charge split between the column and the hold capacitor moved with
   it. Half-size dummies then left a pedestal whose slope changed by 1.2 % over the column
   range, and the typical sweep read 0.149 %. The drivers are now 8/4, and the dummies are 0.8
   of the nMOS switch and 0.45 of the pMOS switch on both gates, which gives 0.059 % at tt.
   The fast corner rose from 0.051 % to 0.145 % with the faster edge, inside the 0.20 %
   every-corner row but above the 0.10 % stretch row.

Leakage ramp read as a settling error
   At ss, 3.45 V and -20 C the integrating node ramps by about 0.15 mV/us after the reset
   release with no photocurrent, a constant current of about 1.5 pA into the feedback
   capacitor, and the release case read 0.116 % against the tail's mean. The settling measure
   now compares the sample with the straight line fitted to the tail, which is the settled
   trajectory under any constant current, and the case reads under 0.04 % at every crossing.
   The source of the current is not yet identified.

Lost start of the release case
   At some crossings the settle bench's operating point falls back to a transient one, which
   drops .ic, so the reset hold node started at 0.19 V and the release case measured a 1.3 V
   step instead of the pedestal. The hold node now tracks the column for 5 us before the
   release, and the bench stops unless it lies within 1 mV of the column at the release.

Integrating node current at reltol 1e-5
   The 1.5 pA that ramped the integrating node at ss, 3.45 V and -20 C came from no device.
   With a 0 V source in series with each element on the node, the currents summed to under
   1 fA and the ramp was gone, and at reltol 1e-6 it fell to 3 fA. The node has no DC path,
   so only ngspice's tolerance on its voltage, reltol times 0.74 V, bounds the current that a
   Newton solution leaves in it.
   A 0 V source in the photodiode, whose branch current is converged to abstol, removed it on
   the first cut's cells but stalled the settle bench at the cold corners for over 30 minutes,
   so it was taken out again. The drawn pixel's released output drifts by -0.16 uV/us at
   that crossing, and the settle bench holds the drift to 10 uV/us at every corner and
   crossing.

Sweep bent by the signal gate at slow transistors with bcs capacitors
   The sweep read 0.1977 % at ss, bcs, 3.15 V and -20 C. The pixel output and the column were
   straight there to 0.002 % and 0.008 %, while the held step per frame fell from 60.75 to
   60.03 mV against a steady 60.68 mV at the column. The nMOS half of the signal gate turns
   off inside that corner's column range, and the share of its charge left on the hold node
   changed with the level as it did. Dummies resized alone (1.15 and 0.6 of the switches) fixed
   that crossing but bent the fast corner to 0.186 %. Each level shifter now opens the nMOS half
   one inverter before the pMOS half, which still ties the hold node to the column, so the nMOS
   charge splits by the capacitances on the two sides whatever the level. With dummies of 0.775
   and 0.25 of the switches the crossing reads 0.091 % on the extracted core.

Floating middle node of the feedback capacitor
   With Cf split into two units, the node between them has no DC path while reset is open,
   and the frame bench's operating point failed before the first reset. The frame and sweep
   benches start it at 1 V with .ic. The loop and noise benches set rshunt to 1e13 ohm, which
   moves the gain at the top of the span by 0.26 dB at tt and leaves the margin and the noise
   as they were. A shunt of 1e15 ohm let the transient fallback find a false point with OUT
   at 0.01 V.

Reset pedestal with the middle-node switch
   The middle-node switch adds its channel charge to the reset switch's, and the dummy, driven
   straight from the level shifter's complement, turned on before the switch had opened. On the
   extracted pixel at tt the released level rose by 117 mV with that drive and by 69 mV once the
   dummy's edge came 1 ns or more later, so the pedestal moved with the drive's timing. The
   dummy is now driven through a dummy drive after the row's level shifter and is 0.32 um wide,
   which leaves 14 to 23 mV over the corners (reset bench).

Input-device check read the load current
   The loop and noise benches took the input device's current at the amplifier's VDD port,
   which carries the load current whatever the input device does. The loop bench now senses
   the amplifier's VSS port and the noise bench the pixel's ground less the column source's
   current.

CDS bench operating point at cold corners
   The hold-node sweep's operating point at 2.6 V fell back to a transient one at ss_cold and
   at the cold crossings, because the reset hold node floated on 1 T to the column. It now sits
   on 1 G to a 1.5 V source.

Noise bench hold made the operating point singular
   A weak servo alone (0.6 fA/V) left the integrating node's row near singular, and the
   operating point came out as NaN. The hold is now a stiff DC gain behind a lag network,
   which crosses over near 0.01 Hz.

Probe of an inner net of the amplifier
   The sweep bench probed the input device's drain as xamplifier.drain, which the flat
   extracted pixel names xamplifier_drain, and the run failed only after its whole transient.
   The bench now probes the extracted name.

Thick-oxide and well margins at the taps
   The first column source layout covered the block with ThickGateOx and left only the tap's
   own 0.24 um of NWell around each ntap1. The kit's DRC wants 0.62 um of NWell around a tap
   under ThickGateOx (NW.e1) and 0.27 um of oxide beyond its Activ (TGO.a), and the pixel's
   oxide ended 0.03 um short past its substrate tie row. Both layouts now draw the margins.

Implant, metal and notch rules in the pixel
   The p+ implants of the two load rows were 0.1 um apart (pSD.b), and one implant now spans
   the gap. Single-cut vias left Metal1 under 0.09 um2 (M1.d), the follower's gate contact and
   the OUT via left a 0.035 um notch (M1.b), and a 0.2 um wire beside a via left a Metal2 notch
   (M2.b). The vias are two-cut, centred and as wide as the wire.

Ideal capacitors in LVS
   LVS refused both schematics while they held their estimated wire loads. The lines left the
   drawn blocks, whose wiring now comes from extraction.

Via stack parameters
   The kit's via_stack PCell stopped with a type error when given its row and column counts as
   strings. It takes them as integers.

Dummy junction in the extracted pixel
   Magic gives the reset dummy, whose source and drain are both PD, PD's Metal1 area as its
   source junction, which adds about 2 fF to PD in the extracted netlist. The figures keep this
   pessimistic capacitance. The CDS block's dummies meet the same fault once on each hold node,
   on VR's nMOS dummy and on VS's pMOS dummy, which adds 11 to 15 fF of junction that is not
   drawn and leaves CR and CS 1.3 to 1.5 fF apart in the extracted netlist, where they agree
   within 0.2 fF without it.

Model curves from the first frame
   The model's first curves came from the first frame after the operating point, and the model
   then fell short of the extracted tt sweep by 0.18 mV at 0.58 us and 0.455 mV at 9.28 us. A
   first frame integrates 0.35 mV less over the sweep than any later one, whether the frame
   before it ran 1.5 or 10 us, which moves the later frames by only 20 uV. The block runs now
   characterise the second frame, after a frame of no exposure as in the sweep. The node that
   holds the first frame's difference was not isolated.

Follower curve broken at the reset sample
   The reset sample takes its 0.56 pF off the column, and the follower's lag along the 1 nA
   ramp falls by 3.2 mV at tt. A follower curve read across that moment put a 3 mV step into
   the model at the reset sample's level. The ramp run now opens its reset gate 0.5 us after
   the release, and the reset gate's pedestal, read against that curve, carries the lag with
   both gates closed.

Gates that open together
   With no exposure both gates open in one instant and hold the same level, while the two
   pedestals read with one gate open at a time differ by 2.7 mV. The model gives both gates the
   signal gate's pedestal when they open together, and the signal gate's run opens its gate
   alone even at the reset sample's level.

Block runs in one deck
   The four characterisation channels in one deck ran for over 11 minutes of one core, since
   the edges of each set the time steps of all. In four decks they take 20 to 130 s.

Hold-node leak at 85 C
   The model's first complete bench read 0.349 mV at ff_hot, growing with the exposure, and the
   model then took one upward drift of 58 uV/us for both held samples. That rate was only what
   the reset sample's node shows while SEL is high. Block runs of the CDS cell at ff_hot, with
   each hold node forced and both gates open, show two currents into each node through its
   40/0.4 pMOS half. Gate-induced drain leakage from the n-well gives 52 pA at a 1.1 V hold
   level, 10 pA at 2.0 V and 4.6 pA at 2.8 V, whatever the column does, and subthreshold
   current adds 0.48 to 0.65 nA once the column sits at VDD with no row selected. At tt both are
   under 3 pA. The hold bench reads -3.84 mV at ff_hot and -11.5 uV at tt over a conversion's
   45 us (schematic). The model now carries each node's drift as a function of its own level
   and the column's, from a block run at its corner, and the every-corner hold row stays open
   (Error budget, Recorded attempts on the hold).

Gate pedestals read 29 clocks apart
   With the signal gate reopened every 29 clocks, its run's column still stood up to 0.13 mV off
   the undisturbed ramp at the next sample, from the kick of each reclosing, and the model read
   0.08 to 0.19 mV low at the top of the sweep at the three corners. At every second level, 58
   clocks apart, the kick has a microsecond to die, the column stands within 0.2 uV of the ramp,
   and the worst error fell to 0.05 to 0.10 mV (``make model-sweep``).

CI over 30 minutes
   With the model bench's cosimulated sweep and the four configurations run one after another,
   a clean CI run took 37 minutes 23 seconds on 8 cores. The model bench now drives its sweep by
   bench control lines at the sequencer's edge times, which moved no frame by more than 2 uV at
   tt, and `make signoff` runs the configurations side by side. The clean run then took 21 minutes
   56 seconds.

Pedestal moved by the skew of the gate halves
   With OUTB one inverter after OUT, the pMOS half opened 0.1 ns after the nMOS half, before
   the nMOS half's charge had shared out through it. The signal gate's pedestal then moved by
   -15.3 and +2.0 mV at 2.0 V of column when the pMOS half's edge came 0.5 ns early or late
   (tt, schematic, ``signoff sim signoff/buntia.toml gate_order``), and the skew itself changes
   with the column level. Two more fast inverters (0.3 ns of skew) and a delay inverter of 1 um length
   (0.4 ns) left -8 mV. A 0.3/20 nMOS delay inverter now puts OUTB 3.1 to 3.4 ns after OUT, and
   the pMOS dummy is driven from OUT_LATE, the drive of OUTB, so that it still turns on after
   both halves. The pedestal then moves by at most 0.58 mV at the three corners.

Sweep short of the fit range's ends
   With fixed steps of 29 clocks the first fitted point lay at 56 to 62 mV and the top point
   short of 760 mV at some corners, so the fit range from 40 mV was never sampled. The sweep now
   measures the channel's slope and offset on a frame of 30 and one of 300 clocks, then places
   11 more frames evenly from 43 to 745 mV, 14 frames in all. The t_int bits are
   bench levels that the control section rewrites once, after the calibration frames.

Cosimulation lost at a second analysis
   A second transient after ``reset`` left the Icarus cosimulation with no inputs or outputs,
   so the calibrated sweep could not run as two analyses. It stops once with ``stop when``,
   rewrites the t_int levels with ``alter`` and resumes, which keeps one Icarus run.

Timing vectors counting from zero
   ngspice's ``vector(4)`` holds 0, 1, 2 and 3, not four zeros, so the gate order bench first
   shifted the pMOS half by 1 s and never opened it. The bench now starts from ``0*vector(4)``.

Dummy drive as drawn
   The dummy drive's first inverter of 0.6/1 and 0.3/1 gave 0.4 ns once drawn, against 1.3 ns in
   the schematic, because the kit's schematic devices carry estimated overlap and fringe
   capacitance that extraction replaces. It is now 0.3/2 and 0.3/7, 1.3 to 1.6 ns drawn.

Metal areas and notches in the bias, level shifter and dummy drive
   Single-contact gate heads left Metal1 pads under 0.09 um2 (M1.d), a one-ended wire left a
   lone Metal3 via pad (M3.d), Metal1 to Metal3 via stacks left 0.058 um2 of Metal2 (M2.d),
   latch wires that began at a strip's edge came 0.15 um from a gate bar (M1.b), and two pMOS
   implants stood 0.01 um apart (pSD.b). Each script now draws patches, landings and spacing
   for these.

Sweeps over their time limit in CI
   With every block extracted, one 17-frame sweep took 1726 s of user time at tt against 1201 s
   with only the pixel and column source drawn, both run side by side on a loaded machine, and
   in the first clean CI run all four sweeps passed their 45-minute limit while the eight
   configurations shared the cores. That run took 57 minutes of wall time and 369 core-minutes.
   With 14-frame sweeps of 90 minutes, the frame bench at reltol 1e-4 and the hold bench at
   20 ns steps between its edges, the next clean run passed in 53 minutes and 396 core-minutes.
   The sweep and the model bench now have 110 and 90 minutes for headroom, and CI stays over
   its aim of 30 minutes and 200 core-minutes.

Operating point lost with a long delay device
   With the level shifter's delay stage a 0.3/20 nMOS, the channel's operating point failed at
   ss_cold in the frame and sweep benches, with the delay node climbing above VDD through the
   iterations. The stage is now a 0.3/5 nMOS into an 18 fF MIM, which gives the same 3 ns and
   converges at the three corners and five crossings.

Operating point out of iterations in the gate order bench
   With three level shifters and two CDS blocks, the gate order bench's operating point failed
   at ff_hot for some column levels. A shunt of 1e15 ohm on every node helped at some levels
   only, and raising ngspice's DC iteration limits to itl1=500 and itl2=200 converged every
   level. Both channel configurations set them.

Operating point at NaN in the hold bench
   The hold bench's second pixel, with its own junction photodiode model, sent its operating
   point to NaN at ss_cold and at slow transistors with bcs capacitors and -20 C. Node guesses
   near the reference's and the integrating nodes' levels cured ss_cold, and a plain 20 fF
   capacitance with the 3 nA in place of the second row's photodiode cured the crossing. Only
   the column that this row drives matters to the bench.

A schematic fault that drawing hid
   The CDS fault gave the signal capacitor a tenth of its width in the schematic only. Once the
   CDS was drawn, every channel bench simulated the unpatched extracted block, and the fault's
   row read 0.63 pF and passed. The fault now stands in the CDS block's own configuration, whose
   LVS catches it, and the fault that must move the model patches the pixel's feedback units in
   both the schematic and the layout script.


Control-line corners lost after a resume
   The sweep bench sets its control lines from the calibration frames and resumes the run. A
   PWL source sets its next breakpoint only on reaching one of its own corners, so the corners
   written after the stop were never breakpoints, and steps of 20 and 50 ns ran into the next
   edges and stopped with the step too small.
   The lines written before the stop now carry the next frame's edges up to its reset sample,
   which do not depend on its exposure, and the chain of breakpoints carries on into the new
   lines.

Control-line times rounded to six digits
   ngspice writes a vector into a command with six significant digits, so a corner at
   123.4567 us would reach the source as 123.457 us. Every edge of the sweep lies on a whole
   nanosecond and the sweep ends before 1 ms, where six digits hold a nanosecond. The bench reads
   each exposure back from the numbers that its source gets and stops if one is off.

Release transient under long steps
   With steps of up to 50 ns the sweep's fitted points moved by -3 to -4.5 uV against steps of
   5 ns at the same tolerances, and its first fitted point by +2.4 to +7.8 uV. Waveforms of the
   calibration frames showed the difference on the column at the reset sample, 3.6 to 5.6 uV,
   left by the release transient, while the signal sample had settled. ngspice keeps one step cap
   for a whole run, and corners added to force short steps in that phase would cut the
   integration order to one at each, so the sweep keeps 5 ns throughout.

Initial condition on a held node
   The cosimulated sweep started with RST low, so the middle node of the feedback capacitor took
   an initial condition. With RST high from the start the node's reset switch is on, and the
   condition left a step at the first time point that stopped the transient at reltol 1e-6. The
   bench control lines start with RST high and the initial condition on that node is gone from
   the sweep and idle benches.

Tight reruns that do not converge
   The sweep rerun at abstol 1e-16, or at reltol 1e-6 with trtol 1, stopped at the first frames'
   control edges with the step too small at the standard cells' supply. The tight comparison
   keeps abstol at 1e-15 and trtol at 7, and a second rerun at the sweep's settings from before
   the cut takes trtol 1.

Newton failure at a frame's end
   The model bench's transistor sweep at a charge tolerance of 1e-14 and reltol 1e-4 stopped at
   ff_hot at the end of its second frame with the step too small at PD. At 1e-15 it runs
   through at every corner.

Accounting of repeated transients summed
   Once the gate order bench moved its edges with alter, its twelve transients ran on one
   circuit, and ngspice counts that circuit's accounting from its loading. The profile added the
   twelve running totals and gave 50,090 accepted time points for 7,780. The profiled deck now
   marks a transient that follows another on the same circuit, and its figures replace those of
   the one before.

Lag row that counted what CDS and the fit remove
   The cds bench took the spread of the signal gate's lag from 1.1 to 2.8 V with both halves
   of the gate closed. That range is wider than any corner's column span, the spread counted
   the constant part, which CDS removes, and the linear part, which the fit's gain takes up,
   and the sample kept only the pMOS half's lag, since the nMOS half opened 3 ns earlier. The
   lag bench took the lag with the nMOS half open over each corner's span above its dark reset
   sample, and now reads it on a ramp through the bootstrapped gate. The row holds its residual
   from an EMVA 1288 line, in microvolts at 56 mV (Error budget, Ramp lag of the signal gate).

Ramp lag residual at the fast and hot corners
   With the pMOS half alone carrying the sample, the lag at ff_hot is 207 uV at the dark level
   of 1.24 V and 15 uV at the top of the span, and its bend at the low end of the fit range
   leaves 12.5 uV at ff_hot and 15.8 uV fast with wcs capacitors against the 12 uV line. The
   dummies' state moved this by under 0.4 uV. The bootstrapped gate, whose on-resistance does
   not follow the column, leaves under 0.001 uV at every corner and crossing (runs A and B of
   the README).

Hold bench started by the transient fallback
   At ss_cold and slow with bcs capacitors and cold, the hold bench's operating point failed
   Newton, gmin and source stepping, and ngspice's transient fallback left VBP 19 mV off and
   still settling on its decoupling through the frame, and each level shifter's latch to
   chance. At slow, 3.45 V and -20 C the fallback itself failed. An initial condition of 1 V on
   the middle node of the feedback capacitor also held the pixel's output 0.2 V high while the
   reset was on. Nodesets on each latch at the level its input holds, on the reference, the
   bias lines, the column and the integrating nodes now let the operating point converge at
   every corner and crossing, the initial condition on the middle node is gone, and the bench
   stops unless every level shifter output starts as its input sets it. The change over 45 us
   moved from -41.5 to +23.8 uV at ss_cold and from -67.7 to +25.6 uV slow with bcs capacitors
   and cold, reads -6.5 uV at slow, 3.45 V and -20 C, and stays within 1 uV of runs A and B
   of the README at the other corners and crossings.

Open reset hold nodes in the gate order and pedestal benches
   The gate order bench's operating point fell back to a transient one at tt and ss_cold, and
   the pedestal bench's at six of its twenty levels at tt. In the gate order bench that left VR
   at 0.15 V against its 1.5 V source. With a reset gate open, the operating point did not
   converge at a current tolerance of 1e-15 even from its exact solution, while it did with
   that gate closed or at a looser tolerance. Both benches now hold the open hold nodes at
   1.5 V for the operating point, set each latch and its logic input, and stop unless every
   level shifter output starts as its input sets it. The pedestal bench still failed at 1.1 V
   and tt and now runs at 1e-14, which moved no pedestal by more than 0.001 mV. The gate order
   bench's shifts moved by at most 0.001 mV.

Hold-side pMOS narrowed in a split gate
   Splitting each gate's pMOS half into a wide column-side device and a hold-side device,
   with the middle node pulled to VSS while the gate holds, removed the column's part of the
   leakage. The rest followed the hold-side width at about 38 uV per um over 45 us at ff_hot,
   -1610, -534 and -364 uV for 40, 12 and 8 um (schematic, ``signoff sim signoff/buntia.toml
   hold --corner ff_hot --schematic``), so the 230 uV row needed about 4 um. The pMOS path
   also carries the nMOS half's charge to the column in the 3 ns before it opens, and at 4 um
   its time constant at ff_hot's dark level is 6.4 ns. The split gate was dropped.

Hold-side pMOS in a lowered well
   With the hold-side pMOS in a well of its own at 2.7 V, and its gate turned off at the same
   level, both from ideal sources, the change over 45 us at ff_hot fell to -109, -143, -214 and
   -356 uV for 12, 16, 24 and 40 um (schematic). With the rail taken from a diode-connected
   pMOS on a MIM of its own, 16 um read -153 uV, and three faults followed. The column-side
   device's gate, rising with the hold-side's, lifted the middle node above the lowered gate, and its charge reached
   VS, up to 250 mV of pedestal at tt. The inverter that drives the hold-side gate dipped the
   well's rail by 130 to 200 mV, which came back onto VS through the junctions. With the rails
   apart and the column side opened later, the pedestal still bowed, its slope falling from 1.9
   to 0.3 mV per 0.1 V between 1.5 and 2.3 V at tt (``signoff sim signoff/buntia.toml pedestal
   --schematic``), because the body effect changes fastest as the column nears the well's
   level. A lower well holds better and bends more, so the lowered well was dropped for the
   bootstrapped gate.

Bootstrapped gate's operating point at ss_cold
   With the bootstrapped gates, the pedestal bench's operating point went to NaN at ss_cold,
   through Newton, gmin and source stepping and the transient fallback. The bootstrap cell
   alone converged, and so did the bench without its boosted well, its capacitor or its
   connect node. Nodesets on each bootstrap node at the level that the open gate holds, beside
   those on each latch, let every level converge directly.

Lag read to a microvolt
   The lag bench first found each column level's crossing and read VS there, and every lag
   came out as a whole microvolt, since meas returns a node's level to seven digits. It now
   reads the difference of the column and VS at the crossing, whose ten microvolts keep their
   seven digits.

Closed bootstrapped gates at the operating point
   The settle bench held both sampling gates closed from the start, so that no node floated at
   its operating point. A closed bootstrapped gate's boosted node has no DC level, and at ss_cold
   and slow with bcs capacitors and cold two of its five runs failed through the transient
   fallback. Its gates now close at 0.3 us, the open hold nodes are held for the operating point,
   and the bootstrap nodes and sampling latches are set as the open gates hold them.

Model bench's hold cells at a current tolerance of 1e-16
   The model bench's hold deck places 147 copies of the CDS block side by side. With the
   bootstrapped gates its operating point fell back to a transient one at tt and had not
   converged at ss_cold after nine minutes. One copy alone converged at 1e-14, the deck at tt at
   1e-13 and at ss_cold only at 1e-12, where each hold node's leakage of about 0.1 pA at 85 C is
   read to within a picoampere.

Loop and noise benches with closed bootstrapped gates
   The loop and noise benches load the column with the CDS block, its gates closed. A closed
   bootstrapped gate has no DC level of its own, and the loop bench's operating point at the top
   of the span fell back to a transient one at tt with 30 fF. Its boosted node settles just below
   VDD at DC, and nodesets there and on each bootstrap node now start the operating point.

Noise bench counting the bootstrap capacitors
   The noise bench took every cap_cmim of the CDS cell for a sampling capacitor and stopped on
   finding four. It now takes the capacitors whose top plate is VR or VS.

Lag copy's column crossing the dark level at the gate's closing
   Fast with wcs capacitors, the lag copy's column, 0.1 V below the 1.24 V dark level, jumped
   above it when the signal gate closed onto its hold node at 1.5 V, and the bench read that
   crossing. It now looks for each crossing from 2.5 us on, once the ramp has started.

Low end of the hot sweeps with the bootstrapped gates
   With the bootstrapped gates the sweep reads 0.128 % at ff_hot, 0.102 % slow and hot and
   0.123 % fast and hot at 3.15 V, against 0.089, 0.023 and 0.080 % with the transmission gates,
   and misses the stretch row's 0.10 % there. The first fitted point lies below the line and the
   next above it, and the deviation decays over about 2 us of exposure, the shape that the
   transmission gates showed more weakly. Narrower switches, which dip the column less at the
   reset sample, read more, not less, so the dip alone is not the cause. The cause is not found,
   and every row that gates is met.

Narrow input device in the drawn row
   A 0.3/0.45 or 0.5/0.45 input device, which dips the column less at the reset sample than
   1/0.45, broke the kit's DRC where it shares its strips with the connect devices in the drawn
   row (Gat.d, M2.b and the contact bar rules). The device is 1/1 instead, the same current
   drive as about 0.45/0.45, and the block passes DRC and LVS.

Space between the hold capacitors' plates
   The two hold capacitors' Metal5 plates, each about 20.8 um wide, stood 0.5 um apart over a
   run of 19.9 um, where M5.f asks 0.6 um beside a line wider than 10 um. The kit's KLayout
   deck, which the block's DRC runs, gave no M5.f marker there, and a separation check of the
   same rule without shielding found the pair. The gates now stand 21.1 um apart, which leaves
   the plates 0.6 um apart, and the same check of the wide-line rules on Metal1 to Metal5
   (M1.e, M1.f, Mn.e and Mn.f) finds nothing in any of the six blocks.
