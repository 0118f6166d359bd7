Channel model
=============

Design
------

``model/channel.sv`` is a real-number SystemVerilog model of the channel for the chip's
simulations. It has the channel's timing inputs and the photocurrent as a real, so the sequencer
drives it exactly as it drives the transistors, and it gives the pixel output, the column, both
held samples and the CDS output as reals.

The model follows the signal through the channel.

- While RST is high the pixel output sits at its reset level. From the release on, the
  photocurrent and the dark current charge the feedback capacitor, Q = (I + I_dark) t, and the
  pixel output is the integrator's curve at Q, up to the top of the amplifier's range. The curve
  carries the reset pedestal and Q / Cf with whatever bend the amplifier adds.
- The column is the follower's curve at the pixel output while SEL is high, up to the column's
  top, and the deselected level otherwise.
- Each sampling gate tracks the column while it is closed. As it opens, it holds the column of
  that instant plus its pedestal at that column level. Gates that open in one instant hold the
  same level.
- The CDS output is VS less VR.

Between table points the curves are linear. Beyond its ends a curve goes on along its end
segment. The model updates its outputs at every edge and every 100 ns between edges, and it
integrates the charge exactly from edge to edge, so the held samples do not depend on the update
step.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Type
     - Function
   * - rst, sel, shr, shs
     - logic in
     - the sequencer's lines, high as on the channel's RST, SEL, SHR and SHS
   * - photocurrent
     - real in
     - photocurrent in A, changed at any time
   * - pixel_output
     - real out
     - pixel output in V
   * - column
     - real out
     - column in V
   * - reset_sample, signal_sample
     - real out
     - VR and VS in V
   * - cds_output
     - real out
     - VS less VR in V

The curves are read at time zero from the file named by the plusarg ``+model_parameters``. A
missing or garbled file, or a curve whose x does not rise, stops the simulation.

Parameters
----------

The model bench (``signoff sim signoff/buntia.toml model``) makes every parameter at the corner
it runs, on the blocks as signoff gives them, with the pixel and the column source extracted and
the CDS, bias, level shifters and dummy drive schematic. Four runs of the whole channel with
bench control lines each isolate one curve. Every run has a first frame of no exposure, as the
sweep does, and the curves come from its second frame.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Block run
   * - reset_level
     - pixel output just before the release, ramp run
   * - integrator
     - pixel output against the charge, every 20 ns from the release, ramp run at 1 nA
   * - feedback_capacitance
     - charge over the pixel output's rise in the 2 us after the reset sample, ramp run
   * - follower, follower_gain
     - column against pixel output along the same ramp, every 40 ns, with the reset gate open
       and the signal gate closed as in the sweep before its signal sample. Below its first
       point the curve goes on at the follower's gain over those 2 us.
   * - reset_gate
     - held VR 70 ns after the gate's edge less the ramp run's column at the edge, at 9 levels
       58 clocks apart from the reset sample's, the gate opening for 80 ns at each with the signal
       gate closed
   * - signal_gate
     - the same for VS, with the reset gate open
   * - saturation_level, column_top
     - highest pixel output and column of a run at 10 nA
   * - dark_current
     - current of the photodiode bench model at its operating level, no photocurrent
   * - deselected_column
     - column before the first frame, SEL low

The pedestals are read against the column of an undisturbed ramp at the digital edge of the gate,
so each carries the gate's charge, the lag of the column behind the pixel output with the other
gate as the sweep has it, and the delay of the level shifter, all at the 1 nA ramp. At other
photocurrents the lag and the delay move the held level in proportion to the ramp's slope.

``tests/cases/model_nominal.txt`` holds nominal curves (10 fF, a follower gain of 0.85, no
pedestals) for the sequencer's bench, which checks timing and not the circuit.

Agreement with the transistors
------------------------------

The model bench runs its own transistor sweep of the sweep bench's 17 frames at 1 nA, and the
same sweep on the model through the sequencer in Icarus. It prints the worst difference as
``model.max_err_mV``, which the specification holds to 0.4 mV at every corner, and the model's
conversion gain and nonlinearity from the fit. Its transistor sweep runs at ten times looser
tolerances (reltol 1e-4) than the sweep bench, and it takes the sequencer's edge times on bench
control lines in place of the cosimulation. At tt the looser tolerances moved the extracted
sweep by 15 uV at most against the sweep bench's, and the control lines moved it by 2 uV at
most against the cosimulated sequencer at the same tolerances (all from single runs of the
decks at tt).

The figures below are from ``make model-sweep`` (run G of the README), the model against the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst error of the 17 frames (mV), limit 0.4
     - 0.046
     - 0.058
     - 0.095
   * - conversion gain, sweep fit, model (uV/e-)
     - 14.695
     - 13.457
     - 16.276
   * - conversion gain, sweep fit, transistors (uV/e-)
     - 14.696
     - 13.457
     - 16.282
   * - nonlinearity, 17 frames, model (%)
     - 0.0828
     - 0.0973
     - 0.0742
   * - nonlinearity, 17 frames, transistors (%)
     - 0.0884
     - 0.0971
     - 0.0809
   * - feedback capacitance (fF)
     - 11.133
     - 12.155
     - 10.112
   * - follower gain
     - 0.9983
     - 0.9984
     - 0.9978
   * - hold drift (uV/us)
     - 0.03
     - 0.001
     - 57.8
   * - dark current (fA)
     - 10.0
     - 0.10
     - 3121

The frames whose signal sample falls on a level of the signal gate's curve, every second frame,
agree within 5 to 24 uV at tt and ss_cold and within 73 uV at ff_hot. The frames between them
take the pedestal interpolated over 58 clocks and read from 58 uV low to 68 uV high. At ff_hot
the reset sample's hold node leaks 58 uV/us upward at 85 C, 0.54 mV over the longest exposure,
and the model carries that drift on both held samples.

The bench took 393 to 442 s of wall time at each corner, with its transistor sweep (364 to 409
s) on one thread and the four block runs (33 to 94 s each) on a second, while the three corners
ran at once. The model's 17 frames take 0.2 s in Icarus.

Full sweep
----------

``make model-sweep`` runs the model bench at the three corners. Beside the 17 frames it drives the
model's lines directly with the frame timing over 4096 real-valued exposures from 0 to 9.28 us at
1 nA, each exposure as long as the femtosecond step of the simulation allows, and gives the
nonlinearity of that sweep by the same EMVA 1288 fit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, 4096 exposures
     - tt
     - ss_cold
     - ff_hot
   * - nonlinearity (%)
     - 0.139
     - 0.146
     - 0.097
   * - conversion gain, fit (uV/e-)
     - 14.695
     - 13.458
     - 16.274
   * - run time in Icarus (s)
     - 28.3
     - 32.1
     - 27.5

The 4096 exposures read more nonlinearity than the 17 frames at tt and ss_cold, because they fit
from the first exposure above 5 % of the span, at 40 mV, where the 17 frames begin at 56 to 62
mV, and the relative deviation of a few tens of microvolts grows as the signal falls. Between the
reset sample's level and the signal gate's next sample, 58 clocks higher, the model interpolates
that gate's pedestal linearly, and no transistor frame checks the exposures below 29 clocks.

The circuit fault of the CDS block, the signal sampling capacitor at a tenth of its width
(``tests/faults/cds_signal_capacitor_decimal.patch``), moves the model's figures at tt to a
conversion gain of 14.28 uV/e- and a nonlinearity of 1.44 %, from 14.70 uV/e- and 0.083 %
(run H of the README). Its row in the sign-off is the CDS bench's signal capacitance, which runs
in seconds. The model then also misses the transistors by 238 mV, at the frame of no exposure,
where the gates that open together no longer hold the same level.
