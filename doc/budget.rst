Error budget
============

The nonlinearity, noise and mismatch budgets split the specification's limits among the
blocks. Each line gives the planned share and, where a bench isolates it, the measured figure
with the command that made it. Figures marked extracted come from the drawn pixel and column
source with the schematic CDS, bias, level shifters and dummy drive.

Nonlinearity
------------

The nonlinearity follows EMVA 1288 (Release 3.1, linearity). Because the relative deviation
magnifies errors at the first fitted point, each line is also given in microvolts there, at the
56 mV where the planned sweep began. The sweep now begins at 40 to 42 mV, where each line
stands for 0.7 times as many microvolts.

.. list-table::
   :header-rows: 1

   * - Source
     - Share (typical)
     - At 56 mV
     - Measured
   * - CTIA finite gain over the output range
     - 0.015 %
     - 9 uV
     - DC gain 86.1 dB at the reset level and 92.9 dB at the top of the span, tt, schematic
       with the extracted wiring (``signoff sim signoff/buntia.toml loop --corner tt``); its
       share is not isolated
   * - Follower and column source output conductance
     - 0.015 %
     - 9 uV
     - the column's step per frame is straight to 0.008 % at ss, bcs, 3.15 V and -20 C, where
       the column runs highest (first cut, schematic)
   * - SHS gate, signal-dependent charge injection and ramp lag
     - 0.020 %
     - 12 uV
     - ramp lag under 0.001 uV from its line at every corner and crossing over each corner's
       span above dark, every block extracted (Ramp lag of the signal gate, below); the reset
       sample's disturbance of the column sets the sweep's low end at ff_hot, see below
   * - Cf voltage coefficient and parasitic feedback capacitance
     - 0.005 %
     - 3 uV
     - cap_cmim has no voltage coefficient in the kit's model, and the pixel's output is straight
       to 0.002 % at the same crossing (first cut, schematic)
   * - Sampling instant and settling residue
     - 0.005 %
     - 3 uV
     - settling error 0.0007 % at tt, extracted (run A of the README)
   * - Simulator tolerance
     - 0.005 %
     - 3 uV
     - every fitted point lies within 1.7 uV at tt and 2.4 uV at ff_hot of the same exposures
       rerun at the settings from before the benches were cut with trtol 1 and at ten times
       tighter tolerances, every block extracted, on the transmission gates (run F of the
       README, Simulation cost)
   * - Total
     - 0.065 %
     - 39 uV
     - 0.032 % at tt, 0.018 % at ss_cold, 0.128 % at ff_hot on 22 fitted points, the first at
       40.4 to 40.5 mV, every block extracted (run A of the README)

The bootstrapped signal gate's pedestal moves with the column level by 0.3 to 0.5 % of the
column's move, against about 2 % for the transmission gate before it, and bends little over a
corner's span, 0.34 to 0.53 mV per 0.1 V from 1.0 to 2.9 V at the three corners and two
crossings (``make pedestal-curves`` on this tree). At tt and ss_cold the sweep reads less than
with the transmission gates, 0.032 and 0.018 % against 0.036 and 0.036 %. At ff_hot
its first fitted points carry a transient that follows the reset sample. The first point, at
0.38 us of exposure, deviates by -0.15 % and the next by +0.11 %, and the deviation then decays
over about 2 us, as it did with the transmission gates, whose first two points deviated by
-0.11 and +0.07 %. The reset gate's opening dips the column by 33 mV at ff_hot (schematic),
but the sweep does not follow that dip. A 2.5 um switch dipped it by 17 mV and read 0.132 %,
and a 5 um one read 0.155 %, against 0.076 % at 10 um, with the CDS as schematic and every other
block extracted (``signoff sim signoff/buntia.toml sweep --corner ff_hot`` on copies of the
tree). With every block extracted ff_hot reads 0.128 %, within the every-corner row's 0.20 %
and beyond the stretch row's 0.10 %, which ff_hot met with the transmission gates at 0.089 %.

Ramp lag of the signal gate
---------------------------

The signal sample is taken while the column climbs, so VS lags the column by the switch's
on-resistance times the hold capacitance times the column's slope. The lag bench
(``signoff sim signoff/buntia.toml lag --corner C``) closes the signal gate of a copy of the CDS
block through its own level shifter, drives that copy's column up at 0.1 V/us through 50 kohm
onto 1 pF, and reads the difference of the column and VS where the column crosses each level.
It does so at both ends of each corner's span, from its dark level to 0.8 V above it, and at 18
levels from 41 to 755 mV above dark, where the sweep places its fitted exposures. The column's
move less the lag is fitted against the move as EMVA 1288 fits the sweep. CDS removes a constant
lag and the fit's gain takes up a linear one, so the row lag_residual holds what is left, given
in microvolts at 56 mV, to the 12 uV of the signal gate's line above.

The bootstrapped switch's on-resistance does not follow the column, and its lag is nearly
straight. The former transmission gate kept the lag of its pMOS half, which opened 3 ns after
the nMOS half, and at the fast and hot corners its dark level of 1.24 V left that half little
gate drive. Its residual was taken from an AC run at 1 MHz with the nMOS half open, every block
extracted. The row before that took the spread of the lag with both halves closed from 1.1 to
2.8 V, a range wider than any corner's span, and counted the constant and linear parts. Its
figure is that of run A of the README before the gates were rebuilt. The bootstrapped gate's
figures come from runs A and B of the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark level
     - Residual, bootstrapped gate
     - Residual, former pMOS half
     - Former spread, 1.1 to 2.8 V
   * - tt
     - 1.449 V
     - 0.0003 uV, 10.2 to 10.9 uV of lag
     - 2.78 uV
     - 5.50 uV
   * - ss_cold
     - 1.624 V
     - 0.0006 uV, 10.4 to 11.2 uV of lag
     - 1.14 uV
     - 6.35 uV
   * - ff_hot
     - 1.244 V
     - 0.0001 uV, 10.0 to 10.7 uV of lag
     - 12.51 uV
     - 5.22 uV
   * - ss, bcs, 3.15 V, -20 C
     - 1.626 V
     - 0.0007 uV, 8.9 to 9.6 uV of lag
     - 0.95 uV
     - not run
   * - ff, wcs, 3.45 V, 85 C
     - 1.240 V
     - 0.00003 uV, 11.9 to 12.6 uV of lag
     - 15.82 uV
     - not run
   * - ss, wcs, 3.15 V, 85 C
     - 1.444 V
     - 0.0006 uV, 15.2 to 16.4 uV of lag
     - 3.64 uV
     - not run
   * - ff, bcs, 3.15 V, 85 C
     - 1.241 V
     - 0.0003 uV, 10.9 to 11.7 uV of lag
     - 5.82 uV
     - not run
   * - ss, wcs, 3.45 V, -20 C
     - 1.624 V
     - 0.0004 uV, 9.7 to 10.3 uV of lag
     - 1.86 uV
     - not run

The dark level is the column at the reset sample, 1 us after the release, in a dark frame of the
bench's own pixel, bias, column source and CDS block. The release moves the column by 14 to 23 mV
from its level in reset at the operating point, so the span starts at the reset sample. The
frame bench's column_reset_V lies 71 to 76 mV higher, because the frame's 1 nA integrates from
the release to the reset sample.

Sweeps at the crossings
-----------------------

The locked corners pair slow transistors with large capacitors. The crossings that they do not
pair were swept with every block extracted, on the 23-frame sweep. The crossing of slow
transistors with bcs capacitors is a row of signoff/crossings.toml (run B of the README), and
the others come from ``make crossing-sweeps`` (run D).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Nonlinearity
     - First and last fitted point
     - Smallest colsrc Vds
   * - ss, bcs, 3.15 V, -20 C
     - 0.018 %
     - 40.2 and 754.1 mV
     - 683 mV
   * - ff, wcs, 3.45 V, 85 C
     - 0.050 %
     - 40.7 and 754.9 mV
     - 1388 mV
   * - ss, wcs, 3.15 V, 85 C
     - 0.102 %
     - 41.0 and 755.3 mV
     - 884 mV
   * - ff, bcs, 3.15 V, 85 C
     - 0.123 %
     - 40.5 and 754.6 mV
     - 1072 mV
   * - ss, wcs, 3.45 V, -20 C
     - 0.014 %
     - 40.4 and 755.8 mV
     - 1000 mV

With the transmission gates the five read 0.055, 0.044, 0.023, 0.080 and 0.017 %. The two hot
crossings at 3.15 V show the low-end transient of ff_hot, their first two points deviating by
-0.12 and +0.09 % slow and hot and by -0.14 and +0.10 % fast and hot, and miss the stretch row's
0.10 % while meeting the every-corner row's 0.20 %.

Noise
-----

The read noise is an estimate from .noise at the integrating operating point, weighted by
4 sin^2(pi f T) for two samples 9 us apart. The kT/C of both sampling capacitors and the
dark-current shot noise are added by hand, because ideal sampling and the bench's current
source make no noise in .noise. The operating point is held by a noiseless servo from the
column back into PD, outside the pixel, so the extracted pixel is simulated as drawn. The
figures at tt are extracted, at 85 C, from ``signoff sim signoff/buntia.toml noise --corner tt``,
which lists the five largest device contributors.

.. list-table::
   :header-rows: 1

   * - Source
     - Share
     - Measured at tt, 85 C
   * - CTIA thermal and 1/f noise after CDS
     - 0.40 and 0.80 mV
     - input device 0.233 mV, load 0.079 mV
   * - Bias lines VBP and VBCOL after decoupling
     - 0.20 mV
     - three bias devices at 0.077, 0.070 and 0.070 mV
   * - Follower and column source
     - 0.15 mV
     - each under 0.070 mV, below the five largest
   * - All device noise at the column, CDS-weighted
     -
     - 0.349 mV
   * - kT/C of both sampling capacitors
     - 0.13 mV
     - 0.133 mV
   * - Dark-current shot noise, 3.1 pA for 9 us on the extracted 11.1 fF
     - 0.21 mV
     - 0.190 mV
   * - Total, root sum of squares, against 1.5 mV
     - 0.96 mV
     - 0.419 mV at tt, 0.394 mV at ss_cold, 0.450 mV at ff_hot, extracted (run A)

At 4095 clocks (81.9 us) the totals are 0.699, 0.648 and 0.761 mV.

Conversion-gain mismatch
------------------------

The conversion gain is q over Cf times the follower's gain, and the follower's gain, 0.998 with
its bulk on its source, hardly varies, so Cf sets the mismatch. A cap_cmim has a sigma of 1 %
over the square root of its area in um2. The conversion gain's floor of 12 uV/e- at tt keeps Cf
under about 13 fF, which is 9 um2 of MIM with a sigma of 0.33 %, so no single capacitor can
reach the stretch row's 0.3 %. Two units of twice the value in series give the same Cf with
each unit's error at half weight, so the pair's sigma is that of one unit divided by the square
root of 2. Two 3.7 um squares of 13.7 um2 give 0.27 % each and 0.19 % for the pair, against
0.39 % for the single 2.6 um square of the first cut. The node between the units has no DC path
and is reset with the amplifier by its own switch.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Feedback capacitor
     - Sigma over mean, 30 samples at tt
   * - first cut
     - one 2.6 um square, schematic
     - 0.0036 (the same circuit read 0.0046 with another order of mismatch draws)
   * - series pair
     - two 3.7 um squares in series, schematic
     - 0.0025
   * - series pair, kept
     - two 3.7 um squares in series, extracted
     - 0.0018 (run A)

Mismatch records
----------------

``make mismatch-records`` runs the settle bench at ten fixed seeds and the typical sweep at
five, with every block extracted (run E of the README, on the transmission gates, not run again
with the bootstrapped gates). The settling error of the ten samples
lies between 0.0004 and 0.0036 %. The nonlinearity of the five reads 0.0316, 0.0313, 0.0351,
0.0329 and 0.0309 %, against 0.0362 % at the nominal point, with the first fitted point at 40.2
to 41.8 mV and the last at 754.0 to 754.9 mV.

Recorded attempts on nonlinearity
---------------------------------

The typical and every-corner rows are met. Each attempt at the stretch row (0.10 % at every
corner) is recorded here with the sweep's figure at each corner run, from
``signoff sim signoff/buntia.toml sweep --corner C --samples 0`` and
``signoff sim signoff/crossings.toml sweep --corner ss_bcs_cold --samples 0``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
     - ss, bcs, cold
     - Kept
   * - first cut
     - half-size sampling dummies, 4/2 level shifter output drivers, schematic
     - 0.149 %
     - 0.170 %
     - 0.051 %
     - not run
     - no, misses the typical row
   * - 1
     - dummies 0.8 of the nMOS and 0.45 of the pMOS switch on both gates, 8/4 output drivers,
       schematic
     - 0.059 %
     - 0.163 %
     - 0.145 %
     - 0.198 %
     - replaced by attempt 3
   * - 2
     - half-size dummies with the 8/4 output drivers, schematic
     - 0.123 %
     - not run
     - 0.121 %
     - not run
     - no, misses the typical row
   * - 3a
     - attempt 1's order, dummies 1.15 and 0.6, extracted
     - 0.091 %
     - not run
     - 0.186 %
     - 0.113 %
     - no
   * - 3b
     - nMOS half opens one inverter before the pMOS half, dummies 0.85 and 0.25, extracted
     - 0.081 %
     - 0.133 %
     - 0.078 %
     - 0.123 %
     - no
   * - 3c
     - as 3b with dummies 0.775 and 0.25, extracted
     - 0.089 %
     - 0.097 %
     - 0.081 %
     - 0.091 %
     - replaced by attempt 5
   * - 3c, denser
     - as 3c, swept with 20 fitted points from 43 mV, pixel and column source extracted
     - 0.089 %
     - not run
     - not run
     - not run
     - the starting point of attempts 4 and 5
   * - 4
     - pMOS half opens 3.1 to 3.4 ns after the nMOS half, pMOS dummy driven from OUT_LATE,
       20 fitted points, pixel and column source extracted
     - 0.030 %
     - 0.177 %
     - 0.044 %
     - not run
     - replaced by attempt 5
   * - 5
     - as 4 with the nMOS dummies at 0.375 of their switch, the hold node's capacitive share,
       17 frames, every block but the CDS extracted
     - 0.060 %
     - 0.064 %
     - 0.060 %
     - not run
     - yes
   * - 5, drawn
     - as 5 with every block extracted, 14 frames from 43 to 745 mV, the clean CI run before
       the benches were cut
     - 0.030 %
     - 0.035 %
     - 0.054 %
     - 0.051 %
     - the transmission gates as drawn
   * - 5, 23 frames
     - as 5 on the sweep of 20 exposures from the lowest whole clock at or above 40.05 mV to
       755 mV, the last clean run on the transmission gates
     - 0.036 %
     - 0.036 %
     - 0.089 %
     - 0.055 %
     - replaced by attempt 6 for the hold
   * - 6
     - one bootstrapped 10/0.45 nMOS for each sample, no dummies, the 23-frame sweep, every block
       extracted (runs A and B of the README)
     - 0.032 %
     - 0.018 %
     - 0.128 %
     - 0.018 %
     - yes, the stretch row missed at ff_hot

Attempts 4 and 5 remove the level dependence at its cause. With one inverter between the
halves, the nMOS half's charge had not finished spreading through the pMOS half when the pMOS
half opened, so the part left on the hold node depended on the column level and on each
corner's edge speeds, and the dummies cancelled it at one corner only. Once the pMOS half opens
3 ns later (attempt 4), the share is set by capacitances alone, 0.375 of the nMOS half's charge
at the signal sample. The 0.775 dummy then took back twice that share, which left a kink where
the nMOS half turns off inside ss_cold's column range (0.177 %). At 0.375 (attempt 5) the dummy
takes back exactly the share at every level and corner. The runs are
``signoff sim signoff/buntia.toml sweep --corner C --samples 0`` on copies of the tree with each
change, and the extracted figures of the kept design are those of run A.

Attempt 3 tried both candidates that attempt 1 left. Bottom-plate sampling, with an nMOS switch
opening each hold capacitor's bottom plate before its transmission gate, left the two plates
floating together while the gate opened. The gate's edges then moved the pair by up to 1.2 V,
and above 2.3 V of column at ff_hot the bottom plate fell to -0.2 V, where its switch's junction
conducts, so it was dropped after the pedestal bench. The fixed order (3b, 3c) keeps the pMOS
half on while the nMOS half opens, so the nMOS charge splits by the capacitances on the two
sides at every level, and the dummies were sized from the pedestal bench's curves at the three
corners and two crossings (``make pedestal-curves``). With 3c the three locked corners read
under the stretch row's 0.10 %, with 11 % of margin left on the typical row. Fast transistors
with bcs capacitors at 3.15 V and 85 C, a crossing, read 0.133 %.

Holding the samples
-------------------

VR and VS must hold from the signal sample through a conversion of 45 us while the next row
moves the column from its reset level to the top of its range and the column parks at VDD
with no row selected. The budget is one code of the planned converter (230 uV) at every corner
and a fifth of it (50 uV) at tt, on the change of VS - VR (``signoff sim signoff/buntia.toml
hold``). Each hold node now touches only the n+ drain of its bootstrapped switch, whose gate
sits at VSS while it holds. At 85 C and ff the kit's model gives a 10 um hv nMOS there 0.05 pA
at 1.0 V and 0.12 pA at 2.6 V. The transmission gates before it put the p+ drain of a 40/0.4
pMOS on each hold node, in an n-well at VDD with its gate at VDD, and that device leaked 77 pA
at 1.2 V and 15 pA at 2.0 V, mostly gate-induced, and about 0.6 nA from a column at VDD. VR
sits at the reset level and VS above it, so the two nodes leaked apart by 2.9 mV in 45 us at
ff_hot.

Recorded attempts on the hold
-----------------------------

Attempts 1 to 3 were run on the hold bench with the CDS block, level shifters, bias and dummy
drives as schematic, ``signoff sim signoff/buntia.toml hold --corner C --schematic``, on a copy
of the tree with the change, and so were attempts 4 and 5. Attempt 6 is the drawn block, every
block extracted, in run A of the README and at the crossings in run B.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ff_hot
     - Kept
   * - 1
     - the transmission gates as drawn
     - -11.5 uV
     - -3842 uV
     - no
   * - 2
     - pMOS half split into two 40/0.4 devices in series, the middle node pulled to VSS by a
       0.5/0.45 nMOS on the nMOS dummy's drive
     - -1.2 uV
     - -1446 uV
     - no, the ramp lag spread rises to 13.6 uV at tt and 22.6 uV at ss_cold against 12 uV
   * - 3
     - as 2 with the column-side device 120/0.4
     - -1.1 uV
     - -1446 uV
     - no, the gate-induced leakage of the hold-side device is unchanged
   * - 4
     - as 3 with the hold-side device narrowed to 12 and 8 um
     - not run
     - -534 and -364 uV
     - no, the nMOS half's charge no longer shares out in the 3 ns gap (Design failures)
   * - 5
     - as 3 with a 16 um hold-side device in a well at 2.7 V, its gate turned off at that level,
       both from ideal sources in this run
     - not run
     - -143 uV
     - no, the pedestal bows as the column nears the well's level (Design failures)
   * - 6
     - one bootstrapped 10/0.45 nMOS for each sample, no pMOS on the hold nodes
     - +0.3 uV
     - 0.0 uV
     - yes

The split gate of attempts 2 to 4 removes the column's part of the leakage and leaves the
gate-induced part, which follows the hold-side width. Narrowing that device also slows the path
through which the nMOS half's charge shares out before the pMOS half opens, so the width that
holds is too narrow for the gate's linearity. Attempt 5 lowers the leakage per micrometre
instead, and the body effect of a well near the column's level then bends the pedestal. The
bootstrapped gate of attempt 6 takes the sample through one nMOS whose gate-source voltage does
not follow the column, so neither the hold nor the pedestal depends on a pMOS. At the
five crossings the change reads -0.1 to +0.3 uV, slow at 3.45 V and -20 C included, where
the hold bench now converges. Both nodes move together by 0.8 to 1.6 mV in the 45 us while the
next row moves the column, which VS - VR does not see.

Deviation of each point at tt
-----------------------------

The typical sweep's fitted points, every block extracted, from the 23-frame sweep of run A of
the README. The frames of 0.60 and 6.00 us are the calibration frames.

.. list-table::
   :header-rows: 1

   * - t_int (us)
     - Above dark (mV)
     - Deviation (%)
     - Deviation (uV)
   * - 0.42
     - 40.393
     - -0.0351
     - -14.2
   * - 0.60
     - 56.462
     - +0.0191
     - +10.8
   * - 0.84
     - 77.865
     - +0.0286
     - +22.3
   * - 1.26
     - 115.297
     - +0.0157
     - +18.2
   * - 1.68
     - 152.728
     - +0.0093
     - +14.3
   * - 2.10
     - 190.160
     - +0.0056
     - +10.6
   * - 2.52
     - 227.592
     - +0.0031
     - +7.1
   * - 2.94
     - 265.025
     - +0.0017
     - +4.4
   * - 3.38
     - 304.240
     - +0.0003
     - +1.0
   * - 3.80
     - 341.673
     - -0.0003
     - -1.1
   * - 4.22
     - 379.106
     - -0.0010
     - -3.7
   * - 4.64
     - 416.539
     - -0.0015
     - -6.1
   * - 5.06
     - 453.973
     - -0.0019
     - -8.5
   * - 5.48
     - 491.406
     - -0.0022
     - -10.6
   * - 5.90
     - 528.839
     - -0.0025
     - -13.0
   * - 6.00
     - 537.677
     - -0.0164
     - -88.2
   * - 6.32
     - 566.272
     - -0.0027
     - -15.5
   * - 6.74
     - 603.705
     - -0.0031
     - -18.5
   * - 7.18
     - 642.919
     - -0.0035
     - -22.4
   * - 7.60
     - 680.351
     - -0.0039
     - -26.3
   * - 8.02
     - 717.781
     - -0.0044
     - -31.6
   * - 8.44
     - 755.209
     - -0.0051
     - -38.7
