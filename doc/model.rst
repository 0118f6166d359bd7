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
  pixel output is V_reset + R(t) + G(Q), up to the top of the amplifier's range. R is the release
  transient against the time t since the release, which carries the reset pedestal and holds its
  last value once settled. G is the integrator's rise against the charge, Q / Cf with whatever
  bend the amplifier adds, and G(0) = 0.
- The column is the follower's curve at the pixel output while SEL is high, up to the column's
  top, and the deselected level otherwise. The follower's curve carries the column's lag behind
  a 1 nA ramp with one gate tracking. While both gates track, the column lags further by
  tau_track times its slope, which the model takes from the photocurrent and the slopes of G
  and the follower's curve. Once the reset gate has opened, the column moves along the opening
  transient O(t) against the time since that opening, which starts at the further lag and
  carries the gate's kick.
- Each sampling gate tracks the column while it is closed. As it opens, it holds the column of
  that instant, with the other gate as it was just before, plus its pedestal at that column
  level. Gates that open in one instant hold the same level.
- From its opening on, each held sample drifts at dV/dt = D(V, V_column), the leakage of its
  own hold node at its own level and the column's, bilinear between the points of the hold run
  and held at its edges. It also follows a share k of the column's move since its opening, the
  hold node's coupling to the column.
- The CDS output is VS less VR.

Between table points the curves are linear. Beyond its ends a curve goes on along its end
segment, except R and O, which hold their last value. The model updates its outputs at every
edge and every 100 ns between edges. It integrates the charge exactly from edge to edge, and the
drift in steps of at most 100 ns, which at the drift's rates holds the samples to far below a
microvolt.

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
it runs, on the blocks as signoff gives them, each extracted from its layout. Five runs of the
whole channel with bench control lines isolate the curves, and a run of the CDS cell alone gives
the drift.
Every channel run has a first frame of no exposure, as the sweep does, with RST high between
frames as the sequencer holds it, and the curves come from its second frame.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Block run
   * - reset_level
     - pixel output just before the release, ramp run
   * - release
     - R, the pixel output less the reset level and G, every 5 ns over the 1 us from the
       release to the reset sample, ramp run at 1 nA
   * - integrator
     - G, the pixel output against the charge every 20 ns from 1 us after the release, less its
       level there, plus the charge there times the slope of the next 0.5 us. Below that charge
       it is the same slope down to no charge.
   * - feedback_capacitance
     - charge over the pixel output's rise in the 2 us after the reset sample, ramp run
   * - follower, follower_gain
     - column against pixel output along the same ramp, every 40 ns, with the reset gate open
       and the signal gate closed as in the sweep before its signal sample. Below its first
       point the curve goes on at the follower's gain over those 2 us.
   * - tracking_lag
     - tau_track, the ramp run's column less the reset gate run's with both gates closed, over
       the ramp run's column slope, at the reset sample's level
   * - reset_opening
     - O, the column of a run whose reset gate opens at the reset sample less the ramp run's,
       whose reset gate opened 1.5 us before, every 5 ns over 1.5 us
   * - reset_coupling, signal_coupling
     - k, the held node's move less its drift from D over the column's move, over 2 us from
       0.5 us after its gate opened, VR in the ramp run and VS in the opening run, whose signal
       gate opens 1.5 us after its reset gate
   * - reset_gate
     - held VR 70 ns after the gate's edge less its own run's column at the edge, at 9 levels
       58 clocks apart from the reset sample's, the gate opening for 80 ns at each with the
       signal gate closed
   * - signal_gate
     - the same for VS less the ramp run's column, with the reset gate open
   * - saturation_level, column_top
     - highest pixel output and column of a run at 10 nA
   * - dark_current
     - current of the photodiode bench model at its operating level, no photocurrent
   * - deselected_column
     - column before the first frame, SEL low
   * - reset_drift, signal_drift
     - D, the current that a source at each hold node takes from the CDS cell at its
       operating point, over the node's capacitance at 1 MHz, with both gates open and the
       column driven, at node levels of 1.1 to 3.1 V in steps of 0.1 V and
       column levels of 1.1 to 3.1 V in steps of 0.4 V and VDD

The pedestals are read against the column at the digital edge of the gate in a run that tracks
as a frame does, so each carries the gate's charge and the delay of the level shifter at the
1 nA ramp. At other photocurrents the delay moves the held level in proportion to the ramp's
slope, in both samples alike. The opening transient carries the further lag at the 1 nA slope,
which has fallen to 4 uV when the signal gate opens 29 clocks later.

On a charge axis the release transient would stretch by 1 nA / I, and a further lag taken at
1 nA would stay at its 1 nA value at every photocurrent. With R in time but without tau_track,
the model bench at tt read 2.9 to 3.0 mV high in every exposed frame at 0.1 nA, nine tenths of
the further lag of 3.1 mV at 1 nA.

The hold run reads the cds cell from the netlist that signoff gives and connects its ports by
name, so it follows the cell. A port it has no hold level for stops the bench.

``tests/cases/model_nominal.txt`` holds nominal curves (10 fF, a follower gain of 0.85, no
pedestals, no transients and no drift) for the sequencer's bench, which checks timing and not
the circuit.

Agreement with the transistors
------------------------------

The model bench runs its own transistor sweep of 17 frames at 1 nA, 0 to 464 clocks in steps of
29, the 17-point sweep that the specification names for the agreement, and five
frames at 0.1 nA, of 0, 29, 116, 232 and 4095 clocks, and the same frames on the model through
the sequencer in Icarus. The 0.1 nA frames reach from the frame of no exposure past the end of
the release transient stretched ten times, to the low end of the span at 232 clocks and to its
top at 4095 clocks. The bench prints the worst difference of the 17 frames as
``model.max_err_mV``, which the specification holds to 0.4 mV at every corner, the worst of the
0.1 nA frames as ``model.max_err_low_mV``, and the model's conversion gain and nonlinearity from
the fit. Every deck runs at reltol 1e-4 and a charge tolerance of 1e-15, ten times looser than
the sweep bench in both, and the transistor sweeps take the sequencer's edge times on bench
control lines, as the sweep bench does. The block runs step at most 5 ns, because they read the
release transient and the gates' openings at that spacing, the 1 nA transistor sweep at most
10 ns and the 0.1 nA deck at most 20 ns. Against the charge tolerance of 1e-17 and 5 ns steps
that the bench had before, the worst errors moved by under 0.1 uV at 1 nA and by 4 uV at tt and
13 uV at ff_hot at 0.1 nA (Simulation cost, Figures against the reference).

The figures below are from the model bench at each corner in run A of the README, the model
against every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst error of the 17 frames at 1 nA (mV), limit 0.4
     - 0.185
     - 0.158
     - 0.225
   * - worst error of the 0.1 nA frames (mV)
     - 0.908
     - 0.694
     - 0.894
   * - conversion gain, sweep fit, model (uV/e-)
     - 14.283
     - 13.084
     - 15.764
   * - conversion gain, sweep fit, transistors (uV/e-)
     - 14.280
     - 13.082
     - 15.756
   * - nonlinearity, 17 frames, model (%)
     - 0.0020
     - 0.0130
     - 0.0030
   * - nonlinearity, 17 frames, transistors (%)
     - 0.0059
     - 0.0147
     - 0.0065
   * - feedback capacitance (fF)
     - 11.132
     - 12.154
     - 10.111
   * - follower gain
     - 0.9987
     - 0.9988
     - 0.9986
   * - settled release transient (mV)
     - 10.08
     - 7.06
     - 12.80
   * - further lag with both gates tracking (ns)
     - 28.4
     - 28.8
     - 28.2
   * - coupling of VR to the column (%)
     - 0.303
     - 0.276
     - 0.336
   * - coupling of VS to the column (%)
     - 0.092
     - 0.084
     - 0.102
   * - largest drift of a hold node (uV/us)
     - 0.046
     - 0.010
     - 0.092
   * - dark current (fA)
     - 10
     - 0.10
     - 3121

Every frame is read just before SEL falls, on the transistors and on the model, because the held
samples follow their share of the column as it swings at that edge. At tt the 17 frames agree
within 185 uV and the 0.1 nA frames up to 4.64 us within 81 uV. The frame of 4095 clocks reads
908 uV high. On the transistors VR rises by 2.16 mV while the column climbs 0.75 V in that frame,
from 0.1 us after the reset sample to the read, which is 0.29 % of its move against the model's
0.30 %, so the error lies elsewhere and is not yet found. At ss_cold the 17 frames agree within
158 uV and the 0.1 nA frames up to 4.64 us within 49 uV, and at ff_hot within 225 and 128 uV,
while the frame of 4095 clocks reads 694 and 894 uV high. The hold nodes now drift by under
0.1 uV/us, where the transmission gates' drifted by up to 1125 uV/us at ff_hot, so the 0.1 nA
frames at ff_hot no longer read 1.3 to 2.1 mV low. The model does not yet carry what moves the
longest frame.

The model bench runs its decks one after another, 7.5 to 9.0 minutes at each corner in run A.
The 1 nA transistor sweep took 152 to 216 s, the 0.1 nA frames 62 to 67 s, the hold cells 62 to
91 s and the model's 4096 exposures in Icarus 23.6 to 24.5 s. The model's frames through the
sequencer take about a second.

Full sweep
----------

``make model-sweep`` runs the model bench at the three corners, as CI does. Beside the frames
above it drives the model's lines directly with the frame timing over 4096 real-valued exposures
from 0 to 9.28 us at 1 nA, each exposure as long as the femtosecond step of the simulation
allows, and gives the nonlinearity of that sweep by the same EMVA 1288 fit. The figures below
are from the same runs of the model bench, run A of the README.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, 4096 exposures
     - tt
     - ss_cold
     - ff_hot
   * - nonlinearity (%)
     - 0.156
     - 0.072
     - 0.350
   * - conversion gain, fit (uV/e-)
     - 14.284
     - 13.084
     - 15.767
   * - run time in Icarus (s)
     - 23.6
     - 24.5
     - 24.0

The 4096 exposures fit from the first exposure above 5 % of the span, at 40 mV, up to 760 mV,
where the 17 frames at 1 nA fit from 56 mV and stop at their last frame below 760 mV. The model
reads 0.156, 0.072 and 0.350 % at tt, ss_cold and ff_hot, where the transistors' 23-frame sweep,
which samples the low end, reads 0.032, 0.018 and 0.128 % (run A), so the model's figure
overstates the channel's at every corner. Which of its terms carries that with the
bootstrapped gates has not been found.

Before the model carried the reset gate's opening transient, its 4096 exposures read 0.144 % at
tt where a transistor sweep of 20 frames fitted from 41 mV up read 0.085 %. The column settles
with a time constant of about 85 ns after the reset gate opens, from the further lag and the
gate's kick, and the signal gate still sees that at the low end of the span. Without O(t) the
model read 41 uV low at 20 clocks and 6 uV low at 29 clocks, and with it the model's error at 22
to 38 clocks was within 3 uV at tt and within 2 uV of a constant 45 uV at ss_cold. On the same
frames the model and the transistors then read 0.079 and 0.085 % at tt and 0.099 and 0.102 % at
ss_cold. These figures are from single runs at tt and ss_cold of the model bench's transistor
deck with those frames, on the CDS and level shifters before they were drawn.

The circuit fault that moves the model, both feedback capacitor units typed as 2.7 um where
3.7 um was meant in the schematic and in the layout script alike
(``tests/faults/pixel_feedback_digit.patch``), is caught by the frame's conversion gain at tt.
The model bench at tt on a copy of the tree with the patch applied and the layouts rebuilt
(run H of the README) reads a feedback capacitance of 6.12 fF, a conversion gain of
26.47 uV/e- on the model and 26.47 uV/e- on its own transistor sweep, and a 4096-point
nonlinearity of 0.521 %, where the unpatched channel reads the figures of run A. The CDS
block's capacitor fault (``tests/faults/cds_signal_capacitor_decimal.patch``) now patches only
the schematic, and the CDS block's own configuration catches it by LVS.
