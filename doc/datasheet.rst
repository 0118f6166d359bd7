BUNTIA datasheet
================

Design
------

BUNTIA is a capacitive trans-impedance amplifier (CTIA) pixel-and-column readout channel on IHP
SG13G2 for scientific and medical image sensors. The photodiode sits at the virtual ground of a
single-ended telescopic cascode amplifier, and its charge is integrated on a 10.6 fF MIM feedback
capacitor made of two units in series, so the conversion gain does not depend on the photodiode's
junction capacitance. A pMOS source follower with its bulk tied to its source drives the column,
which a 2 uA cascoded column source loads, and correlated double sampling (CDS) holds the reset
and signal levels on two 0.56 pF MIM capacitors. Every analog device is sg13_hv on 3.3 V. A
SystemVerilog sequencer on the 1.2 V standard cells drives the channel through cross-coupled
level shifters.

Pins
----

The channel's ports, in the order of its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 66

   * - Name
     - Direction
     - Domain
     - Function
   * - PD
     - inout
     - analog
     - photodiode node at the amplifier's virtual ground, held near the input device's gate-source
       voltage (0.56 to 0.74 V over the corners, 0.66 V at tt, from the loop bench's operating
       point on the schematic pixel with extracted wiring in run A of the README)
   * - COL
     - output
     - analog, VDD
     - column line, driven by the pixel's follower while SEL is high and loaded by the channel's
       column source
   * - VR
     - output
     - analog, VDD
     - reset level held on the 0.56 pF reset sampling capacitor
   * - VS
     - output
     - analog, VDD
     - signal level held on the 0.56 pF signal sampling capacitor. The CDS output is VS less VR.
   * - IREF
     - input
     - analog, VDD
     - 1 uA reference current into the bias block, from a source at VDD
   * - RST
     - input
     - logic, VDDL
     - high closes the reset switches of the amplifier and of the feedback capacitor's middle node
   * - SEL
     - input
     - logic, VDDL
     - high turns on the row select in the follower's drain
   * - SHR
     - input
     - logic, VDDL
     - high closes the reset sampling gate
   * - SHS
     - input
     - logic, VDDL
     - high closes the signal sampling gate
   * - VDDL
     - supply
     - 1.2 V
     - logic supply of the input buffers and the level shifters' low side
   * - VDD
     - supply
     - 3.3 V
     - analog supply
   * - VSS
     - supply
     - ground
     - ground of both supplies

The sequencer's ports. Its outputs change on the rising edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 64

   * - Name
     - Direction
     - Domain
     - Function
   * - clk
     - input
     - clk, 50 MHz
     - clock
   * - rst_n
     - input
     - asynchronous
     - reset, active low, which holds rst high and every other output low
   * - start
     - input
     - clk
     - starts a frame at the next rising edge, ignored while busy
   * - t_int[11:0]
     - input
     - clk
     - integration time in clocks, 0 to 4095, latched at the accepting edge and free to change at
       any other time
   * - rst
     - output
     - clk
     - drives RST
   * - sel
     - output
     - clk
     - drives SEL
   * - shr
     - output
     - clk
     - drives SHR
   * - shs
     - output
     - clk
     - drives SHS
   * - busy
     - output
     - clk
     - high from the accepting edge until SEL falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 3.15
     - 3.3
     - 3.45
     - V
   * - Logic supply VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current IREF
     -
     - 1
     -
     - uA
   * - Photodiode capacitance
     - 10
     - 20
     - 30
     - fF
   * - Column line capacitance
     -
     - 1
     -
     - pF
   * - Clock
     -
     - 50
     -
     - MHz
   * - Integration time t_int
     - 0
     -
     - 4095
     - clocks of 20 ns
   * - CDS output span
     -
     - 0.8
     -
     - V

The benches drive the photodiode with 1 nA. The nonlinearity rows hold at 1 nA. At 2 nA the
shortest fitted frames fall inside the column's recovery from the reset sample, and the
nonlinearity exceeds 0.20 % at ff_hot. The frame and sweep benches size the photodiode at 20 fF
and the loop bench at 10 and 30 fF. The three corners pair the process with the supplies and the
temperature as below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Corner
     - Process
     - Resistors, capacitors, bipolars
     - VDD (V)
     - VDDL (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 3.3
     - 1.2
     - 27
   * - ss_cold
     - slow
     - wcs
     - 3.15
     - 1.08
     - -20
   * - ff_hot
     - fast
     - bcs
     - 3.45
     - 1.32
     - 85

Timing
------

A frame starts at the first rising edge of clk at which start is high and the sequencer is idle,
the accepting edge. Every later edge is a whole number of 20 ns clocks from it.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Clocks
     - Time (us)
     - Edge
   * - 0
     - 0
     - SEL and busy rise and t_int is latched, with RST already high
   * - 20
     - 0.4
     - SHR and SHS rise, closing both sampling gates
   * - 70
     - 1.4
     - RST falls, releasing the reset
   * - 120
     - 2.4
     - SHR falls, holding the reset level on VR
   * - 120 + t_int
     - 2.4 + 0.02 t_int
     - SHS falls, holding the signal level on VS
   * - 145 + t_int
     - 2.9 + 0.02 t_int
     - SEL and busy fall and RST rises, resetting the pixel until the next frame
   * - 146 + t_int
     - 2.92 + 0.02 t_int
     - earliest accepting edge of the next frame

The charge read is the photocurrent integrated between the two samples, for t_int clocks. At
short t_int the signal sample still carries the column's recovery from the reset sample, so there
the dark output depends on t_int and a dark frame is taken at the same t_int. With t_int of 0,
SHS falls with SHR and the signal sample repeats the reset level. In reset and
between frames RST is high and SEL low, so PD sits at the amplifier's virtual ground and the
photocharge drains through the reset switch, and a frame after a long idle reads like one back
to back. SHR and SHS stay low between frames, so VR and VS hold for a conversion.

After power-up, frames are valid once the bias network has settled. Frames taken earlier read
millivolts off and miss the settling row, and are discarded. Every bench of the project starts
with the bias settled, so no wake-up time is given.

Each sample is taken by one bootstrapped nMOS, whose gate sits at the column level plus about
0.85 VDD while SHR or SHS is high and falls to VSS within a nanosecond of its falling edge. The
diagram below
comes from an Icarus simulation of the sequencer at t_int of 50 clocks, whose edges the plotting
script compares with this table.

.. image:: datasheet_timing.png
   :alt: timing diagram of one frame

Electrical characteristics
--------------------------

The table holds every row of the channel's sign-off configuration, the specification's rows
first and then those of the block budgets, and the conversion gain from the sweep's fit. Min and
max are taken over the corners and conditions that a row holds at. Typical is the figure at tt,
the worse of its conditions where a row has several, and the mean where a row is judged on every
mismatch sample. The status compares each figure with its row's limit, and the verdict itself is
the sign-off run's.

The source column says what was simulated. Extracted is every analog block as Magic extracts
it (pixel, column source, CDS, bias, level shifters and dummy drive), with the kit's standard
cells as the kit gives them and estimated loads on the wires between blocks. The loop bench opens the amplifier's loop in its own copy of the schematic
pixel, which takes the wiring capacitance that extraction finds on the drawn pixel's nets. Model
rows compare the channel's real-number model with the transistors. The logic rows run the
sequencer's RTL with that model in Icarus, and the flow rows time the sequencer's layout from the
kit's flow.

The conversion gain is given twice. One frame's figure ``frame.cg_uV_per_e`` divides the CDS
output at 1 nA and 290 clocks by the electrons integrated, so its single point carries the few
millivolts of offset between the two samples. The slope of the sweep's fit,
``sweep.cg_fit_uV_per_e``, takes the gain from every frame of the sweep between 5 and 95 % of the
span and leaves the offset out.

The table and the curves below were generated by ``make datasheet RUN=A`` from run A of the
README, with every block extracted.

.. include:: datasheet_table.rst

Curves
------

The sweep runs 23 frames at 1 nA, a dark frame, two frames of 30 and 300 clocks that give the
channel's slope and offset at the corner, and 20 frames placed evenly from the lowest whole
clock at or above 40.05 mV to 755 mV above dark, so the fit reaches both ends of its range at
every corner with 22 fitted frames. The upper plot
shows the CDS output of each frame with the EMVA 1288 line fitted to the frames between 5 and
95 % of 0.8 V above the dark frame, and the lower plot each fitted frame's deviation from that
line, whose half spread is the nonlinearity.

.. image:: datasheet_sweep.png
   :alt: CDS output and deviation from the fitted line against integration time

The loop gain of the amplifier at tt, broken at its output by Tian's two injections, with the
reset switch closed and while integrating at the reset level, for the smallest and largest
photodiode.

.. image:: datasheet_loop.png
   :alt: loop gain and phase of the amplifier

The upper plot gives the noise density at the column at 85 C from .noise at the integrating
operating point, and the same density with its power weighted by 4 sin\ :sup:`2`\ (pi f T) for two
samples T = 9 us apart. The lower plot integrates the weighted power up to each frequency, and its
end is the device noise after CDS. The read noise in the table adds the kT/C of both sampling
capacitors and the dark current's shot noise to it.

.. image:: datasheet_noise.png
   :alt: noise density at the column and after CDS weighting

Layout
------

Every analog block is drawn, and each has a sign-off configuration of its own that runs the
kit's DRC, Magic and netgen LVS and the extraction. The wiring capacitance below is Magic's.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Block
     - Size
     - Extracted wiring
   * - pixel
     - 30.55 x 19.50 um, 596 um2
     - 40.0 fF, of which 3.8 fF on PD and 12.0 fF on OUT
   * - colsrc
     - 15.78 x 7.24 um, 114 um2
     - 14.7 fF
   * - cds
     - 43.55 x 39.00 um, 1698 um2
     - 72.9 fF, with 0.53 fF from COL to each hold node
   * - bias
     - 188.3 x 41.2 um, 7757 um2
     - 173.5 fF
   * - lshift
     - 17.46 x 17.30 um, 302 um2
     - 25.3 fF
   * - dummy_drive
     - 10.67 x 8.02 um, 86 um2
     - 4.1 fF

.. image:: pixel_layout.png
   :alt: pixel layout

.. image:: colsrc_layout.png
   :alt: column source layout

.. image:: cds_layout.png
   :alt: CDS layout

.. image:: bias_layout.png
   :alt: bias layout

.. image:: lshift_layout.png
   :alt: level shifter layout

.. image:: dummy_drive_layout.png
   :alt: dummy drive layout

Making the table and the curves
-------------------------------

``doc/datasheet.py`` reads a signoff output folder, by default that of ``signoff run
signoff/buntia.toml``, and writes the table above and the four plots. Its first argument labels
the run.

::

   /usr/bin/python3 -m venv build/plot-venv
   build/plot-venv/bin/pip install --no-cache-dir matplotlib==3.10.8
   build/plot-venv/bin/python doc/datasheet.py A
