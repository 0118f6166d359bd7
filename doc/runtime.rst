Simulation cost
===============

The channel's transient benches solve about 1,500 circuit equations, and ngspice spends most of
each time point loading the PSP devices, so a bench costs what its time points cost.
``make profile`` reruns the decks of the long benches as ``signoff sim`` writes them, with
ngspice's accounting and a file of their time points, and counts every accepted step by the
frame's phase and by what limits it. A step that starts within 30 ns after a control edge
belongs to the edge. Any other step at the run's longest step is the step cap's, and a shorter
one is set by the truncation error. The phase is reset while RST is high, integration while RST
is low and SHS closed, and held once SHS has opened.

The profile and the comparisons below ran on the transmission gates, before the sampling gates
were bootstrapped, and were not run again. The gate order bench that they list went with the
transmission gates. The last clean CI run on the bootstrapped gates took 104 core-minutes (README, Time).

Where the time went
-------------------

The table gives each bench as it stood before the cut, on the landed tree with every block
extracted. Each deck, as ``signoff sim`` wrote it, was rerun with its accounting and time points
as ``make profile`` reruns them, on a machine that carried other runs. The shares count the
accepted steps of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 20 32

   * - Bench
     - Corner
     - User time (s)
     - Accepted and rejected time points
     - Steps at edges, at the cap, by truncation
   * - frame, cosimulated
     - tt
     - 44
     - 7,046 and 1,751
     - 70, 26 and 4 %
   * - frame, cosimulated
     - ff_hot
     - 37
     - 6,986 and 1,702
     - 70, 26 and 4 %
   * - frame, cosimulated
     - ss, bcs, -20 C
     - 45
     - 7,132 and 1,763
     - 70, 26 and 4 %
   * - sweep, 14 frames, cosimulated
     - tt
     - 776
     - 150,456 and 30,972
     - 85, 12 and 2 %
   * - sweep, 14 frames, cosimulated
     - ff_hot
     - 766
     - 148,261 and 31,579
     - 85, 12 and 3 %
   * - sweep, 14 frames, cosimulated
     - ss, bcs, -20 C
     - 884
     - 150,810 and 32,241
     - 86, 12 and 2 %
   * - idle, three frames, cosimulated
     - tt
     - 177
     - 39,295 and 7,059
     - 74, 23 and 3 %
   * - hold
     - tt
     - 111
     - 17,499 and 3,385
     - 52, 15 and 33 %
   * - hold
     - ff_hot
     - 117
     - 17,297 and 3,455
     - 52, 15 and 33 %
   * - model, transistor sweep of 17 frames
     - tt
     - 481
     - 84,775 and 19,984
     - 69, 30 and 2 %
   * - model, five frames at 0.1 nA
     - tt
     - 125
     - 22,276 and 5,758
     - 75, 23 and 2 %
   * - model, ramp run
     - tt
     - 51
     - 8,234 and 1,738
     - 61, 37 and 2 %

Each control event, one line's crossing or several within 25 ns, cost about 700 steps in the
frame at reltol 1e-4 and 1,500 to 1,800 in the sweep, idle and hold benches at reltol 1e-5. The
3 ns control ramps themselves take a handful of steps. For about 10 ns after each event the step
falls to tens of picoseconds and below while
the standard-cell buffer and the level shifter's latch switch, then the shifter's outputs drive
the sampling gates, its delay stage swings and the dummy drives turn the dummies on. The
truncation error of those devices' charges sets these steps, held to a charge tolerance of
1e-18 that lies far below their charges. On the frame at tt a charge tolerance of 1e-14 cut the
time points from 8,797 to 3,468, while reltol 1e-3 cut them only to 4,845 and abstol 1e-12 or
vntol 1e-6 hardly at all. Setting xtrtol to 1 raised them to 14,353. The hold bench's truncation
share is the next row's own edges, which the channel's lines do not mark.

Between the edges the step sits at its cap: 5 ns in the frame, sweep and idle benches and 20 ns
in the hold bench. In the frame the cosimulation's clock puts a time point at every edge, 10 ns
apart, and its 10 ns output delay needs the step below that, so 1,344 of the integration's 1,855
steps sat at the cap. The truncation error away from the edges set under 5 % of the steps.

What was changed
----------------

Each candidate was kept only where the figures below moved by less than the bounds of the
comparison.

.. list-table::
   :header-rows: 1
   :widths: 36 8 56

   * - Change
     - Kept
     - Reason
   * - Bench control lines at the sequencer's edge times in the sweep and idle benches, with
       the frame bench's cosimulated sequencer as the one run of the two together
     - yes
     - The step can grow between edges, the clock adds no time points, and RST starts high. The
       idle bench at its old tolerances read 1.25 uV against the cosimulation's 1.34 uV.
   * - A step cap that changes with the phase
     - no
     - ngspice keeps one step cap for a run. Steps of 50 ns in the sweep's release transient left
       3.6 uV more on the reset sample than 5 ns, and corners added to force short steps cut the
       integration order to one at each.
   * - Longer steps between edges where no sample is taken: idle 20 ns, settle 20 ns, gate order
       5 ns, the model's 1 nA transistor sweep 10 ns
     - yes
     - The sweep and the model's block runs keep 5 ns, because both read the release
       transient.
   * - A charge tolerance sized to each bench: 1e-16 in the sweep, 1e-15 in the frame and the
       model, 1e-14 in the idle, hold, settle and gate order benches, from 1e-18 (1e-17 in the
       model)
     - yes
     - The sweep at 1e-15 moved one fitted point by 3.4 uV and at 1e-14 by 10 uV. The model at
       1e-14 stopped at ff_hot with the step too small.
   * - reltol 1e-4 in the sweep
     - no
     - It moved the fitted points by up to 11 uV, a gain error growing along the sweep.
   * - No saved node that no measure reads
     - yes
     - The frame drops PD, the idle bench the column and SHS, the hold bench SHS, SEL and VDD,
       and the reset bench PD. This saves memory, not time.
   * - The mismatch frames cut to what their rows read
     - yes
     - The frame bench stops just after SEL falls, 0.36 us earlier. Its rows read the whole frame
       from the reset release on, so nothing else can go.
   * - The gate order bench moves its edges with alter
     - yes
     - alterparam and reset parsed the netlist again for each of its twelve runs, 70 s of its
       121 s at tt.
   * - signoff's -j
     - yes
     - ``make signoff`` runs the channel at -j 6 beside a lane that runs the crossings and then
       the six blocks at -j 2 on 8 cores, and the configurations one after another on every core
       below four cores. The model bench runs its decks one after another, so that each bench
       is one simulation among those that -j counts.

After the cut
-------------

The same benches after the cut, from ``make profile`` on this tree (run P of the README), which
runs four simulations at a time on 8 cores. The sweep now has 23 frames and the model bench's
block runs take a charge tolerance of 1e-15.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 20 32

   * - Bench
     - Corner
     - User time (s)
     - Accepted and rejected time points
     - Steps at edges, at the cap, by truncation
   * - frame, cosimulated
     - tt
     - 21
     - 3,793 and 903
     - 50, 47 and 3 %
   * - frame, cosimulated
     - ff_hot
     - 20
     - 3,717 and 856
     - 49, 48 and 3 %
   * - frame, cosimulated, crossings
     - ss, bcs, -20 C
     - 22
     - 3,816 and 919
     - 50, 47 and 3 %
   * - sweep, 23 frames, control lines
     - tt
     - 623
     - 158,314 and 37,804
     - 79, 20 and 2 %
   * - idle, three frames, control lines
     - tt
     - 44
     - 8,325 and 2,447
     - 70, 27 and 3 %
   * - hold
     - tt
     - 44
     - 5,830 and 1,256
     - 33, 45 and 22 %
   * - hold, crossings
     - ss, bcs, -20 C
     - 65
     - 5,808 and 1,464
     - 34, 45 and 21 %
   * - settle
     - tt
     - 17
     - 3,160 and 401
     - 30, 65 and 6 %
   * - gate order, twelve runs
     - tt
     - 62
     - 7,780 and 2,766
     - not counted, no channel lines
   * - model, transistor sweep of 17 frames
     - tt
     - 206
     - 41,045 and 12,455
     - 68, 30 and 2 %
   * - model, five frames at 0.1 nA
     - tt
     - 58
     - 13,343 and 3,612
     - 60, 38 and 2 %
   * - model, ramp run
     - tt
     - 23
     - 5,530 and 1,073
     - 43, 55 and 2 %
   * - model, reset gate run
     - tt
     - 53
     - 10,063 and 3,142
     - 69, 29 and 2 %

The frame takes 3,800 time points where it took 7,000, and the sweep 6,900 a frame where it took
10,700. The control edges still set most steps, but each edge now costs about 210 steps in the
frame against 550, and 680 in the sweep against 1,140. The gate order bench spends about 40 of
its 62 s of analysis outside the transients, in the operating points that its twelve runs solve
before them. Its steps are not counted by phase, because the bench drives the gates' halves by
their own lines and has no RST or SEL.

CI
--

A clean CI run from a clone with an empty HOME took 13 minutes 9 seconds of wall time on 8
cores and 93 core-minutes of user and system time (runs A, B and C of the README), on a machine
that ran nothing else. The table gives the wall time of each bench's runs in it, summed over
corners and samples, which is close to their user time, because each run is one thread.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Configuration and bench
     - Runs
     - Minutes
   * - channel, sweep
     - 3
     - 29.0
   * - channel, model
     - 3
     - 20.4
   * - crossings, sweep
     - 1
     - 10.5
   * - channel, frame
     - 33
     - 8.4
   * - crossings, hold
     - 5
     - 2.8
   * - channel, gate order
     - 3
     - 2.5
   * - channel, idle
     - 3
     - 1.9
   * - crossings, level shifter
     - 5
     - 1.8
   * - channel, hold
     - 3
     - 1.8
   * - every other bench of the channel, the crossings and the six blocks
     - 71
     - 11.1

These add up to 90 minutes. The rest of the 93 went into the blocks' DRC, LVS and extraction,
the flow's second thread, the builds and the tests. The four sweeps set the wall time. Each
started in the first two minutes, and the last ended 11.7 minutes into the signoff runs.

Two earlier clean runs of the same benches, before the frame, idle and sweep benches took the
channel's circuit from one shared file, gave the same figures. One took 12 minutes 42 seconds
and 89 core-minutes. The other took 20 minutes 17 seconds and 144 core-minutes, and its
single-threaded sweeps took 13.8 to 16.5 minutes each, which points to other load on the
machine then.

Figures against the reference
-----------------------------

Each bench's figures at tt and ff_hot before the cut, from ``signoff sim`` on the landed tree,
against run A of the README after it. The bound is a tenth of each row's limit, and 0.01 uV/e-
on the conversion gain.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 14 14

   * - Figure
     - Bound
     - tt before
     - tt after
     - ff_hot before
     - ff_hot after
   * - conversion gain, one frame (uV/e-)
     - 0.01
     - 14.5048
     - 14.5046
     - 15.9992
     - 15.9985
   * - CDS pedestal of one frame (mV)
     - 2
     - 2.038
     - 2.030
     - 1.743
     - 1.716
   * - frame after 20 us of idle less one back to back (uV)
     - 23
     - 1.34
     - 0.60
     - 9.19
     - 8.85
   * - change of VS - VR in 45 us (uV)
     - 5 at tt, 23
     - -20.6
     - -20.5
     - -2889.3
     - -2889.3
   * - signal gate's pedestal, dummies 5 ns late (mV)
     - 0.1
     - -0.014
     - 0.022
     - -0.014
     - 0.016
   * - signal gate's pedestal, pMOS half 0.5 ns either way (mV)
     - 0.1
     - -0.514
     - -0.515
     - -0.429
     - -0.433
   * - settling error in 2 us (%)
     - 0.005
     - 0.0009
     - 0.0008
     - 0.0017
     - 0.0019
   * - drift after the reset release (uV/us)
     - 1
     - 0.04
     - -0.14
     - 1.88
     - 1.73
   * - model against transistors, 17 frames at 1 nA (mV)
     - 0.04
     - 0.1297
     - 0.1297
     - 0.1953
     - 0.1953
   * - model against transistors, five frames at 0.1 nA (mV)
     - 0.04
     - 0.3179
     - 0.3219
     - 2.1029
     - 2.1154

The reset bench keeps its settings, and its figures are unchanged. The sweep's reference is its
own exposures rerun by ``make sweep-tight`` (run F of the README), once at the settings from
before the cut with trtol and xtrtol at 1, and once ten times tighter in reltol, vntol and charge
with abstol and trtol as the sweep has them, both with 5 ns steps. The bounds are 3 uV on each
fitted point, 0.002 % on the nonlinearity and 0.01 uV/e- on the conversion gain.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 17 17

   * - Sweep, loose less the rerun
     - tt, settings before the cut
     - tt, ten times tighter
     - ff_hot, settings before the cut
     - ff_hot, ten times tighter
   * - largest difference of a fitted point (uV)
     - -1.54
     - -1.63
     - -2.29
     - -2.32
   * - nonlinearity (%)
     - 0.03616 against 0.03628
     - 0.03616 against 0.03628
     - 0.08939 against 0.08938
     - 0.08939 against 0.08936
   * - conversion gain (uV/e-)
     - under 0.0001
     - under 0.0001
     - under 0.0001
     - -0.0001

The loose sweep's fitted points read up to 1.6 uV at tt and 2.3 uV at ff_hot below the reruns,
a gain that grows along the sweep, so the nonlinearity moves by at most 0.00012 %. The two
reruns agree within 0.2 uV, so the loose sweep's own charge tolerance sets the difference.
