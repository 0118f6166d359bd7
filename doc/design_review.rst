Design review
=============

The plan was reviewed before design work by reading and hand calculation, with only the
specification, the plan, the locked limits and the kit to hand. Each finding below is a failing
case worked through the plan. A second reading of the plan added S1 and S2, which were then run
as benches. The last column names the bench or make target that shows each case now, and every figure in
it is from the schematic.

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
     - RST is released at 1.4 us, 1 us before SHR opens, and the reset switch has a dummy.
       The dummy is one third of the switch rather than half, because a half-size dummy
       over-cancelled (see Design failures).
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
     - not built yet, listed as pending with the model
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
       fails 20 checks when the counter is compared with the live port
