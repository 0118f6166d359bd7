Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that
is now in the design. Every figure here is from the schematic, through the bench that concerns
the entry (loop, noise, settle, sweep, frame, cds or lshift) run with ``signoff sim`` at the
corner named, or at tt where none is named.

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
