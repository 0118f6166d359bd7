Error budget
============

The nonlinearity and noise budgets split the specification's limits among the blocks. Each
line gives the planned share and, where a bench isolates it, the figure measured on the
schematic with the command that made it. No figure here comes from an extracted layout yet.

Nonlinearity
------------

The nonlinearity follows EMVA 1288 (Release 3.1, linearity). Because the relative deviation
magnifies errors at the first fitted point (about 58 mV), each line is also given in microvolts
there.

.. list-table::
   :header-rows: 1

   * - Source
     - Share (typical)
     - At 58 mV
     - Measured
   * - CTIA finite gain over the output range
     - 0.015 %
     - 9 uV
     - DC gain 86.2 dB at the reset level and 93.3 dB at the top of the span, tt
       (``signoff sim signoff/buntia.toml loop --corner tt``); its share is not isolated
   * - Follower and column source output conductance
     - 0.015 %
     - 9 uV
     - not isolated
   * - SHS gate, signal-dependent charge injection and ramp lag
     - 0.020 %
     - 12 uV
     - lag spread 5.5 uV at tt, 6.4 uV at ss_cold, 5.2 uV at ff_hot over the column range
       (``signoff run signoff/buntia.toml``); the injection dominates the sweep's residual,
       see the recorded attempts below
   * - Cf voltage coefficient and parasitic feedback capacitance
     - 0.005 %
     - 3 uV
     - cap_cmim has no voltage coefficient in the kit's model
   * - Sampling instant and settling residue
     - 0.005 %
     - 3 uV
     - settling error 0.0078 % at tt (``signoff run signoff/buntia.toml``)
   * - Simulator tolerance
     - 0.005 %
     - 3 uV
     - the first fitted point moves by 0.6 uV and the nonlinearity from 0.05855 to 0.05859 %
       at ten times tighter tolerances (``make sweep-tight``)
   * - Total
     - 0.065 %
     - 39 uV
     - 0.059 % at tt, 0.163 % at ss_cold, 0.145 % at ff_hot
       (``signoff run signoff/buntia.toml``)

Noise
-----

The read noise is an estimate from .noise at the integrating operating point, weighted by
4 sin^2(pi f T) for two samples 9 us apart. The kT/C of both sampling capacitors and the
dark-current shot noise are added by hand, because ideal sampling and the bench's current
source make no noise in .noise. All figures are at 85 C from
``signoff sim signoff/buntia.toml noise --corner tt`` (and the other corners), where the
five largest device contributors are listed.

.. list-table::
   :header-rows: 1

   * - Source
     - Share
     - Measured at tt, 85 C
   * - CTIA thermal and 1/f noise after CDS
     - 0.40 and 0.80 mV
     - input device 0.23 mV, load 0.12 mV
   * - Bias lines VBP and VBCOL after decoupling
     - 0.20 mV
     - reference 0.11 mV, VBP sink 0.09 mV
   * - Follower and column source
     - 0.15 mV
     - column source 0.085 mV
   * - All device noise at the column, CDS-weighted
     - 
     - 0.344 mV
   * - kT/C of both sampling capacitors
     - 0.13 mV
     - 0.133 mV
   * - Dark-current shot noise, 3.1 pA for 9 us
     - 0.21 mV
     - 0.201 mV
   * - Total, root sum of squares, against 1.5 mV
     - 0.96 mV
     - 0.419 mV at tt, 0.389 mV at ss_cold, 0.458 mV at ff_hot

At 4095 clocks (81.9 us) the totals are 0.720, 0.662 and 0.792 mV.

Recorded attempts on nonlinearity
---------------------------------

The typical row is met. The stretch row (0.10 % at every corner) is not, and each attempt at it
is recorded here with the sweep's figure at each corner run, from
``signoff sim signoff/buntia.toml sweep --corner C --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
     - Kept
   * - first cut
     - half-size sampling dummies, 4/2 level shifter output drivers
     - 0.149 %
     - 0.170 %
     - 0.051 %
     - no, misses the typical row
   * - 1
     - dummies 0.8 of the nMOS and 0.45 of the pMOS switch on both gates, 8/4 output drivers
     - 0.059 %
     - 0.163 %
     - 0.145 %
     - yes
   * - 2
     - half-size dummies with the 8/4 output drivers
     - 0.123 %
     - not run
     - 0.121 %
     - no, misses the typical row

At ss_cold the CDS step per frame falls steadily from 50.11 to 49.66 mV over the column range
of 1.76 to 2.56 V, a curvature of the pMOS half's charge that both designs share. At ff_hot the
faster gate edge raises the residual. Two candidates remain for a third attempt: OUT leading
OUTB by one more inversion so that the pMOS half always opens last, and bottom-plate sampling,
which changes how the held value is read.

Deviation of each point at tt
-----------------------------

The typical sweep's fitted points, from ``signoff run signoff/buntia.toml`` on the schematic.
The frames at 8.12, 8.70 and 9.28 us lie above 95 % of the span and are not fitted.

.. list-table::
   :header-rows: 1

   * - t_int (us)
     - Above dark (mV)
     - Deviation (%)
     - Deviation (uV)
   * - 0.58
     - 59.750
     - +0.0245
     - +14.6
   * - 1.16
     - 114.417
     - -0.0520
     - -59.5
   * - 1.74
     - 169.151
     - -0.0400
     - -67.7
   * - 2.32
     - 223.934
     - -0.0115
     - -25.8
   * - 2.90
     - 278.750
     - +0.0171
     - +47.7
   * - 3.48
     - 333.574
     - +0.0391
     - +130.5
   * - 4.06
     - 388.383
     - +0.0510
     - +198.0
   * - 4.64
     - 443.152
     - +0.0507
     - +224.8
   * - 5.22
     - 497.856
     - +0.0376
     - +187.3
   * - 5.80
     - 552.486
     - +0.0136
     - +75.2
   * - 6.38
     - 607.048
     - -0.0171
     - -104.1
   * - 6.96
     - 661.587
     - -0.0464
     - -307.1
   * - 7.54
     - 716.162
     - -0.0661
     - -473.5
