# BUNTIA

BUNTIA is a capacitive trans-impedance amplifier (CTIA) pixel-and-column readout channel on IHP SG13G2 for scientific and medical image sensors. The photodiode sits at the virtual ground of a single-ended telescopic cascode amplifier and its charge is integrated on a 10.6 fF MIM feedback capacitor, so the conversion gain does not depend on the photodiode's junction capacitance or on a follower's body effect. The feedback capacitor is two MIM units in series, which halves its mismatch for the same value. A pMOS source follower with its bulk tied to its source drives the column, and correlated double sampling (CDS) holds the reset and signal levels on two 0.56 pF MIM capacitors. Every analog device is sg13_hv on 3.3 V. A SystemVerilog sequencer on the 1.2 V standard cells drives the channel through cross-coupled level shifters.

```
            VDD 3.3 V                                           VDD
  PD --+--[ctia]--+-- pixel out --[SF pMOS, bulk=source]-- COL --[colsrc 2 uA]
       |          |                       | drain             |
       +-[21f]-m-[21f]-+               [SEL nMOS]             +--[boot nMOS]--CR 0.56 pF  (VR)
       +-[RST sw, m sw]-+                 VSS                 +--[boot nMOS]--CS 0.56 pF  (VS)
                                                              +-- 1 pF column line (bench)
  IREF 1 uA -[bias]- VBP VCP VCN VBCOL VCCOL (MIM-decoupled)
  sequencer (1.2 V) - RST SEL SHR SHS -[sg13g2_buf_1, lshift x4]- 3.3 V gates and complements
```

## Blocks

| block | file | contents |
| --- | --- | --- |
| ctia | cells/ctia.sp | telescopic cascode, nMOS input 5/0.9 in moderate inversion, 1.5 uA, 0.49 pF MIM output load |
| pixel | cells/pixel.sp, layout/pixel.py | ctia, two 21.1 fF cap_cmim in series as Cf, reset nMOS with a late-driven 0.32 um dummy, a reset switch on the middle node of Cf, pMOS follower in its own well, row select in the follower's drain; drawn |
| colsrc | cells/colsrc.sp, layout/colsrc.py | cascoded pMOS column source, 2.0 uA, source and cascode interdigitated in one diffusion; drawn |
| cds | cells/cds.sp, layout/cds.py | two bootstrapped 10/0.45 hv nMOS sampling switches, each with a 0.3 pF cap_cmim that holds its gate at the column level plus about 0.85 VDD while it is closed, onto two 0.56 pF cap_cmim side by side; drawn |
| bias | cells/bias.sp, layout/bias.py | cascoded mirrors from the 1 uA reference in one row with end dummies, VCN from a replica that sets the input device's Vds, 2.4 pF MIM on VBP and VBCOL; drawn |
| lshift | cells/lshift.sp, layout/lshift.py | cross-coupled hv level shifter, both outputs from one latch node, OUTB about 3 ns after OUT through a delay stage; drawn |
| dummy_drive | cells/dummy_drive.sp, layout/dummy_drive.py | two hv inverters that turn the pixel's reset dummy on 1.3 to 1.6 ns after their input; drawn |
| channel | cells/channel.sp | connections only: pixel, colsrc, cds, bias, four level shifters with their kit buffer and inverter cells, one dummy drive, and estimated loads on the wires between blocks |
| sequencer | rtl/sequencer.sv, flow/ | reset, integration and the two samples, 50 MHz, t_int latched when start is accepted, RST held high between frames; through the kit's OpenROAD flow on sg13g2_stdcell by flow/run.py |
| model | model/channel.sv | real-number SystemVerilog model of the channel, with curves that the model bench takes from block runs at each corner |

The frame timing is given in clocks of 20 ns from the accepted start: the sampling gates close at 0.4 us, RST is released at 1.4 us, SHR opens at 2.4 us, SHS opens t_int clocks later and SEL falls 0.5 us after that, as RST rises again. In reset and between frames RST is high and SEL low, so PD stays at the amplifier's virtual ground. Start is ignored while busy, and t_int may change at any other time. At short t_int the signal sample still carries the column's recovery from the reset sample, so there the dark output depends on t_int and a dark frame is taken at the same t_int. After power-up, frames are valid once the bias network has settled. Frames taken earlier read millivolts off and miss the settling row, and are discarded.

Each sample is taken by one nMOS whose gate a bootstrap capacitor, charged to VDD while the gate holds, lifts to the column level plus about 0.85 VDD while it is closed. Its on-resistance and channel charge then do not follow the column, so its pedestal is nearly the same at every level and cancels between the two samples, and each hold node touches only n+ in the substrate, which leaks about 0.1 pA at 85 C where the 40 um pMOS half of the former transmission gate leaked 15 to 77 pA from its n-well. The middle node of Cf has no DC path, so it is reset with the amplifier.

## Layout

Every analog block is drawn by one KLayout script, which places the kit's PCells and wires them in straight segments. `make layout` writes the six GDS files into build/gds. Each block has a configuration of kind analog (signoff/pixel.toml, colsrc.toml, cds.toml, bias.toml, lshift.toml and dummy_drive.toml) that runs the kit's DRC, Magic and netgen LVS, extraction and one row on the block alone, and every channel bench simulates all six extracted netlists. The kit's standard cells stay as the kit gives them, and the wires between blocks keep their estimated loads in cells/channel.sp, since the channel itself is not drawn.

| block | area | extracted wiring | row on the block alone |
| --- | --- | --- | --- |
| pixel | 30.55 x 19.50 um, 596 um2 | 40.0 fF, of which 3.8 fF on PD and 12.0 fF on OUT | feedback capacitance from a 1 nA integration, 9 to 12.5 fF: 11.13 at tt, 12.15 at ss_cold, 10.11 fF at ff_hot (C) |
| colsrc | 15.78 x 7.24 um, 114 um2 | 14.7 fF | compliance at most 300 mV: 157 at tt, 140 at ss_cold, 201 mV at ff_hot (C) |
| cds | 43.55 x 39.00 um, 1698 um2 | 72.9 fF, of which 6.5 fF on each hold node and 0.53 fF from COL to each | signal hold capacitance at least 0.5 pF: 0.570 at tt, 0.626 at ss_cold, 0.514 pF at ff_hot (C) |
| bias | 188.3 x 41.2 um, 7757 um2 | 173.5 fF | current from VDD besides the reference, at most 4 uA: 2.504 at tt, 2.503 at ss_cold, 2.506 uA at ff_hot (C) |
| lshift | 17.46 x 17.30 um, 302 um2 | 25.3 fF | rising delay loaded by one sampling gate, at most 20 ns: 2.61 at tt, 2.66 at ss_cold, 2.76 ns at ff_hot (C) |
| dummy_drive | 10.67 x 8.02 um, 86 um2 | 4.1 fF | delay of the dummy's turn-on edge, at least 1 ns: 1.41 at tt, 1.34 at ss_cold, 1.49 ns at ff_hot (C) |

Magic gives a dummy whose source and drain are one net the whole Metal1 area of that net as a junction on one terminal. The pixel's reset dummy, on PD, is such a device, and the figures keep this pessimistic netlist. The CDS block has had no dummies since its gates were bootstrapped, and its extracted CR and CS now agree within 0.02 fF.

![pixel layout](doc/pixel_layout.png)

![column source layout](doc/colsrc_layout.png)

![CDS layout](doc/cds_layout.png)

![bias layout](doc/bias_layout.png)

![level shifter layout](doc/lshift_layout.png)

![dummy drive layout](doc/dummy_drive_layout.png)

## Results

Figures marked extracted come from every analog block as Magic extracts it. signoff's table says "on the schematic" for them, because the kit's buffer and inverter cells that feed the level shifters have no layout here and are simulated from the kit's SPICE netlist. The loop row is judged on the schematic, as the specification asks, with the wiring capacitance that extraction finds on the drawn pixel's nets added to the bench's copy of it. Each figure names the run that made it.

| figure | limit | tt | ss_cold | ff_hot | source | run |
| --- | --- | --- | --- | --- | --- | --- |
| conversion gain, one frame (uV/e-) | 12 to 18 at tt, 11 to 20 at every corner | 14.35 | 13.15 | 15.83 | extracted | A |
| read noise at 85 C, .noise estimate (mV rms) | 1.5 | 0.419 | 0.394 | 0.450 | extracted | A |
| CTIA phase margin, 10 and 30 fF (deg) | at least 60 | 71.5 | 72.0 | 70.9 | schematic with extracted wiring | A |
| settling error in 2 us (% of 0.8 V) | 0.05 | 0.0007 | 0.0004 | 0.0028 | extracted | A |
| drift after the reset release, dark (uV/us) | 10 | -0.08 | -0.16 | 1.78 | extracted | A |
| power per channel (uW) | 40 at tt | 24.8 | | | extracted | A |
| CDS output less the column's move, one frame (mV) | 20 | -3.07 | -2.60 | -4.00 | extracted | A |
| conversion-gain mismatch, stretch (sigma/mean) | 0.003 | 0.0018 over 30 samples | | | extracted | A |
| conversion gain, slope of the sweep's fit (uV/e-) | | 14.28 | 13.08 | 15.76 | extracted | A |
| nonlinearity, EMVA 1288, 23 frames of which 22 fitted (%) | 0.10 at tt, 0.20 at every corner, stretch 0.10 at every corner | 0.032 | 0.018 | 0.128 | extracted | A |
| first and last fitted point of the sweep (mV) | at most 46, at least 730 | 40.4, 755.2 | 40.5, 755.6 | 40.4, 754.5 | extracted | A |
| smallest colsrc Vds over the sweep (mV) | | 1019 | 700 | 1369 | extracted | A |
| change of VS - VR in the 45 us after the signal sample (uV) | 50 at tt, 230 at every corner | 0.3 | 0.2 | 0.0 | extracted | A |
| signal gate's ramp lag from its line over the span above dark, at 56 mV (uV) | 12 | 0.0003 | 0.0006 | 0.0001 | extracted | A |
| frame after 20 us of idle less one back to back (mV) | 0.23 | 0.0007 | 0.00005 | 0.0084 | extracted | A |
| model against transistors, worst of 17 frames at 1 nA (mV) | 0.4 | 0.185 | 0.158 | 0.225 | model against extracted | A |
| model against transistors, worst of five frames at 0.1 nA (mV) | 0.4 | 0.908 | 0.694 | 0.894 | model against extracted | A |
| nonlinearity of the model bench's own 17-frame transistor sweep, fitted from 56 mV, reltol 1e-4 (%) | | 0.006 | 0.015 | 0.007 | extracted | A |
| model nonlinearity, 4096 real-valued exposures (%) | | 0.156 | 0.072 | 0.350 | model | A |
| reset pedestal, and its change with the dummy's edge 5 ns later (mV) | 30, 1 | 19.5, 0.009 | 15.0, 0.004 | 24.5, 0.008 | extracted | A |
| sequencer bench failures, reset test unknown outputs and idle errors | 0, 0, 0 | 0, 0, 0 | | | RTL with the model | A |
| sequencer routing violations | 0 | 0 | | | layout from the kit's flow | A |
| sequencer setup and hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | setup 12.27 and 13.28, hold 0.222 and 0.095 | | | layout from the kit's flow | A |

Runs: A is `signoff run signoff/buntia.toml` and B is `signoff run signoff/crossings.toml`, both inside `make test` from a clean clone of this tree with an empty HOME, and C is `signoff run` of the six block configurations in the same run. That run ended with SIGNOFF PASS for the six blocks and the crossings and SIGNOFF OPEN for the channel, every failed item standing in signoff/pending. No bench in it reached an operating point through ngspice's transient fallback. D is `make crossing-sweeps` and the pedestal curves are `make pedestal-curves`, each on this tree. E is `make mismatch-records`, F is `make sweep-tight` and P is `make profile`, each run on the tree before the sampling gates were bootstrapped and not run again since. H is the model bench at tt on a copy of the tree with the pixel fault patch applied and the layouts rebuilt, before the benches were cut.

The crossings of the ranges that the locked corners do not pair (slow transistors with bcs capacitors, fast with wcs, slow and hot, fast and hot at 3.15 V, and the level shifters at 3.45 V against 1.08 V) are rows of signoff/crossings.toml, and every one is met (B). The sweep at slow transistors with bcs capacitors, 3.15 V and -20 C reads 0.018 % from 40.2 to 754.1 mV (B), and the other four crossings read 0.014 to 0.123 % (D), where the two hot crossings at 3.15 V miss the stretch row's 0.10 %. The hold bench reads -0.1 to +0.3 uV at the five crossings, slow at 3.45 V and -20 C included, the ramp lag's residual is under 0.001 uV, and every frame at the crossings gives 13.2 to 15.8 uV/e- (B).

The sweep places its 20 exposures evenly from the lowest whole clock at or above 40.05 mV to 755 mV, so the fit range's low end, where EMVA 1288 weighs each microvolt most, is sampled at every corner. Fast and hot, the first fitted points carry a transient that follows the reset sample, and the nonlinearity reads 0.128 % at ff_hot, within the every-corner row's 0.20 % and beyond the stretch row's 0.10 %, which the transmission gates met there at 0.089 % (Error budget, Nonlinearity). Every row that gates stays met.

The nonlinearity rows hold at 1 nA. At 2 nA the shortest fitted frames fall inside the column's recovery from the reset sample, and the nonlinearity exceeds 0.20 % at ff_hot.

The feedback capacitor is 5.8 % larger drawn than in the schematic, from the coupling around its two units, so the extracted conversion gain is about 5 % below the schematic's.

Rows stay open in signoff/pending. The model's agreement at 0.1 nA is missed at every corner in the frame of 4095 clocks (Channel model, Agreement). The calibration sink and the column converter that the specification names as later work are not built. The stretch row on the nonlinearity at every corner, which gates nothing, is missed at ff_hot (0.128 %), and so are the sweeps of the two hot crossings at 3.15 V (0.102 and 0.123 %, D).

## Use

Two commands do all set-up on a fresh machine of this kind. The first builds the layouts and runs the main job, a frame and the 23-frame sweep at the typical corner, and prints the conversion gain and the nonlinearity. The second builds everything from source, runs the measurement tests, the directed sequencer test and the sequencer's self-checking bench with its reset test, and then `signoff run` whole on each configuration in signoff/. With four cores or more the channel's configuration runs on three quarters of them beside a lane that runs the crossings and then the six blocks on the rest, and with fewer the configurations run one after another on every core.

```
make main
make test
```

The project needs the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its XSPICE code models, Icarus Verilog 13, KLayout 0.30, Magic, netgen, the OpenROAD flow scripts in `$FLOW_HOME` with their Yosys, OpenROAD and OpenSTA, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item stands in signoff/pending, which CI prints. The Python measurement code uses the standard library only, and the tests run under pytest 9.0.2 in a virtual environment that `make test` creates in build/.

Other targets are `make layout` (the six GDS files), `make model-sweep` (the model bench at the three corners, with the model's 4096-point sweep), `make flow` (the sequencer through the kit's OpenROAD flow, timed at the slow and fast corners), `make datasheet RUN=A` (the datasheet's table and curves from the last `signoff run`, with a pinned matplotlib in its own virtual environment), `make crossing-sweeps` (the sweep at the four crossings that CI does not run), `make mismatch-records` (the typical sweep at five fixed seeds and the settle bench at ten), `make pedestal-curves` (the signal sample's pedestal against the column level at five corners), `make sweep-tight` (the sweep at tt and ff_hot, each rerun on its own exposures at the settings from before the benches were cut and at ten times tighter tolerances, with the bounds of the comparison), `make profile` (the long benches' decks rerun with ngspice's accounting, each step counted by what limits it), `make timing` (the wall time of one typical sweep) and `make logic` (the directed sequencer test and the self-checking bench with the reset test, in Icarus).

## Time

A clean CI run (`.ci/run` from a clean clone with an empty HOME) took 14 minutes 24 seconds of wall time on 8 cores and 104 core-minutes of user and system time (runs A, B and C), against 25 minutes and 150 core-minutes. Four earlier clean runs of the same benches took 11 minutes 58 seconds to 13 minutes 39 seconds and 86 to 97 core-minutes. A machine of 2 cores, which runs the configurations one after another, would need about 52 minutes for 104 core-minutes, which was not run here. Each sweep took 9.3 to 11.7 minutes of the run, and the model bench 7.5 to 9.0 minutes at each corner. The clean run before the sampling gates were bootstrapped took 13 minutes 9 seconds and 93 core-minutes. Before the benches were cut, clean runs took 53 to 57 minutes and 369 to 396 core-minutes.

The time of a transient goes into its time points, and most of them lie in the 10 ns after each control edge, where the standard cells, level shifters, dummy drive and bootstrap circuits switch. The cut sized each bench's charge tolerance to what its rows resolve, drove every bench but the frame by bench control lines at the sequencer's edge times, let the steps grow where nothing is sampled, and runs the configurations so that they never simulate more than the cores. Simulation cost gives the profile before and after (P) and the figures against the reference runs, within a tenth of each limit, and the sweep stays within 2.4 uV of reruns at the old settings and ten times tighter (F). The sweep grew from 14 frames to 23, at 27 s of user time and 6,900 time points a frame against 55 s and 10,700 before.

## Documents

The folder doc/ holds six documents: the Datasheet, with the pins, operating conditions, timing, electrical characteristics over the corners and the main curves; Channel model, with the model's equations, where each of its curves comes from and its agreement with the transistors; Design review, with the failing cases found in the plan, the first cut and the drawn channel and what covers each; Error budget, with the nonlinearity, noise and mismatch budgets, the measured figure beside each line and the recorded attempts on the stretch rows; Simulation cost, with where each long bench spends its time, what was cut and the figures against the reference runs; and Design failures, with each failure met so far, its cause and its fix.
