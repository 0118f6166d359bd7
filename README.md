# BUNTIA

BUNTIA is a capacitive trans-impedance amplifier (CTIA) pixel-and-column readout channel on IHP SG13G2 for scientific and medical image sensors. The photodiode sits at the virtual ground of a single-ended telescopic cascode amplifier and its charge is integrated on a 10.6 fF MIM feedback capacitor, so the conversion gain does not depend on the photodiode's junction capacitance or on a follower's body effect. The feedback capacitor is two MIM units in series, which halves its mismatch for the same value. A pMOS source follower with its bulk tied to its source drives the column, and correlated double sampling (CDS) holds the reset and signal levels on two 0.56 pF MIM capacitors. Every analog device is sg13_hv on 3.3 V. A SystemVerilog sequencer on the 1.2 V standard cells drives the channel through cross-coupled level shifters.

```
            VDD 3.3 V                                           VDD
  PD --+--[ctia]--+-- pixel out --[SF pMOS, bulk=source]-- COL --[colsrc 2 uA]
       |          |                       | drain             |
       +-[21f]-m-[21f]-+               [SEL nMOS]             +--[TG]--CR 0.56 pF  (VR)
       +-[RST sw, m sw]-+                 VSS                 +--[TG]--CS 0.56 pF  (VS)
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
| cds | cells/cds.sp | two hv transmission gates with late-driven dummies of 0.775 of the nMOS and 0.25 of the pMOS switch, onto two 0.56 pF cap_cmim |
| bias | cells/bias.sp | cascoded mirrors from the 1 uA reference, VCN from a replica that sets the input device's Vds, 2.4 pF MIM on VBP and VBCOL |
| lshift | cells/lshift.sp | cross-coupled hv level shifter, both outputs from one latch node, OUTB one inverter after OUT |
| dummy_drive | cells/dummy_drive.sp | two hv inverters that turn a dummy on after its switch has opened |
| channel | cells/channel.sp | connections only: pixel, colsrc, cds, bias, four level shifters with their kit buffer and inverter cells, the reset dummy's drive |
| sequencer | rtl/sequencer.sv, flow/ | reset, integration and the two samples, 50 MHz, t_int latched when start is accepted; through the kit's OpenROAD flow on sg13g2_stdcell by flow/run.py |
| model | model/channel.sv | real-number SystemVerilog model of the channel, with curves that the model bench takes from block runs at each corner |

The frame timing is given in clocks of 20 ns from the accepted start: the sampling gates close at 0.4 us, RST is released at 1.4 us, SHR opens at 2.4 us, SHS opens t_int clocks later and SEL falls 0.5 us after that. Start is ignored while busy, and t_int may change at any other time.

Each level shifter opens the nMOS half of a sampling gate one inverter before the pMOS half. The nMOS half's charge is then shared by the hold capacitor and the column through the pMOS half that is still on, in the ratio of their capacitances at any column level. The middle node of Cf has no DC path, so it is reset with the amplifier.

## Layout

The pixel and the column source are drawn by one KLayout script each, which places the kit's PCells and wires them in straight Metal1 to Metal3 segments. `make layout` writes build/gds/pixel.gds and build/gds/colsrc.gds. Each block has a configuration of kind analog (signoff/pixel.toml, signoff/colsrc.toml) that runs the kit's DRC, Magic and netgen LVS, extraction and one row on the block alone. Every channel bench simulates their extracted netlists, while cds, bias, lshift and dummy_drive stay schematic with estimated wire loads.

| block | area | extracted wiring | row on the block alone |
| --- | --- | --- | --- |
| pixel | 30.55 x 19.50 um, 596 um2 | 40.0 fF, of which 3.8 fF on PD and 12.0 fF on OUT | feedback capacitance from a 1 nA integration, 9 to 12.5 fF: 11.13 at tt, 12.15 at ss_cold, 10.11 fF at ff_hot (C) |
| colsrc | 15.78 x 7.24 um, 114 um2 | 14.7 fF | compliance at most 300 mV: 157 at tt, 140 at ss_cold, 201 mV at ff_hot (C) |

![pixel layout](doc/pixel_layout.png)

![column source layout](doc/colsrc_layout.png)

## Results

Figures marked extracted come from the drawn pixel and column source with the schematic CDS, bias, level shifters and dummy drive. The loop row is judged on the schematic, as the specification asks, with the wiring capacitance that extraction finds on the drawn pixel's nets added to the bench's copy of it. Each figure names the run that made it.

| figure | limit | tt | ss_cold | ff_hot | source | run |
| --- | --- | --- | --- | --- | --- | --- |
| conversion gain, one frame (uV/e-) | 12 to 18 at tt, 11 to 20 at every corner | 14.76 | 13.52 | 16.35 | extracted | A |
| conversion gain, slope of the sweep's fit (uV/e-) | | 14.70 | 13.46 | 16.28 | extracted | A |
| nonlinearity, EMVA 1288 (%) | 0.10 at tt, 0.20 at every corner | 0.089 | 0.097 | 0.081 | extracted | A |
| read noise at 85 C, .noise estimate (mV rms) | 1.5 | 0.414 | 0.390 | 0.446 | extracted | A |
| CTIA phase margin, 10 and 30 fF (deg) | at least 60 | 71.7 | 72.2 | 71.2 | schematic with extracted wiring | A |
| settling error in 2 us (% of 0.8 V) | 0.05 | 0.0014 | 0.0017 | 0.0022 | extracted | A |
| power per channel (uW) | 40 at tt | 24.8 | | | extracted | A |
| model against transistors, worst of 17 frames (mV) | 0.4 | 0.046 | 0.058 | 0.095 | model against extracted | A |
| model nonlinearity, 4096 real-valued exposures (%) | | 0.139 | 0.146 | 0.097 | model | G |
| sequencer bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | RTL with the model | A |
| sequencer routing violations | 0 | 0 | | | layout from the kit's flow | A |
| sequencer setup and hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | setup 12.27 and 13.28, hold 0.248 and 0.103 | | | layout from the kit's flow | A |
| nonlinearity at every corner, stretch (%) | 0.10 | 0.089 | 0.097 | 0.081 | extracted | A |
| conversion-gain mismatch, stretch (sigma/mean) | 0.003 | 0.0019 over 30 samples | | | extracted | A |
| drift after the reset release, dark (uV/us) | 10 | 0.10 | -0.10 | 1.94 | extracted | A |
| reset pedestal (mV) | 30 | 18.6 | 14.2 | 23.2 | extracted | A |
| smallest colsrc Vds over the tt sweep (mV) | | 945 | | | extracted | A |

Runs: A is `signoff run signoff/buntia.toml` and B is `signoff run signoff/crossings.toml`, both inside `make test` from the clean clone that checked this tree, and C is `signoff run` of signoff/pixel.toml and signoff/colsrc.toml in the same run. D is `make crossing-sweeps`, E is `make mismatch-records`, F is `make sweep-tight` after `make main`, G is `make model-sweep`, and H is the model bench at tt on a copy of the tree with the CDS fault patch applied.

The crossings of the ranges that the locked corners do not pair (slow transistors with bcs capacitors, fast with wcs, slow and hot, fast and hot at 3.15 V, and the level shifters at 3.45 V against 1.08 V) are rows of signoff/crossings.toml, where every row is met (B). The sweep at slow transistors with bcs capacitors, 3.15 V and -20 C reads 0.091 % (B), and the other four crossings read 0.048 to 0.133 %, the highest fast and hot at 3.15 V (D, listed in Error budget). The worst phase margin there is 69.0 degrees at slow transistors with bcs capacitors and 10 fF, the worst read noise 0.451 mV and the worst settling error 0.011 % slow and hot.

The feedback capacitor is 5.8 % larger drawn than in the schematic, from the coupling around its two units, so the extracted conversion gain is about 5 % below the schematic's.

## Use

Two commands do all set-up on a fresh machine of this kind. The first builds the layouts and runs the main job, a frame and the 17-frame sweep at the typical corner, and prints the conversion gain and the nonlinearity. The second builds everything from source, runs the measurement tests, the directed sequencer test and the sequencer's self-checking bench with its reset test, and then `signoff run` whole on each configuration in signoff/, the four side by side.

```
make main
make test
```

The project needs the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its XSPICE code models, Icarus Verilog 13, KLayout 0.30, Magic, netgen, the OpenROAD flow scripts in `$FLOW_HOME` with their Yosys, OpenROAD and OpenSTA, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item stands in signoff/pending, which CI prints. The Python measurement code uses the standard library only, and the tests run under pytest 9.0.2 in a virtual environment that `make test` creates in build/.

Other targets are `make layout` (both GDS files), `make model-sweep` (the model bench at the three corners, with the model's 4096-point sweep), `make flow` (the sequencer through the kit's OpenROAD flow, timed at the slow and fast corners), `make datasheet RUN=A` (the datasheet's table and curves from the last `signoff run`, with a pinned matplotlib in its own virtual environment), `make crossing-sweeps` (the sweep at the four crossings that CI does not run), `make mismatch-records` (the typical sweep at five fixed seeds and the settle bench at ten), `make pedestal-curves` (the signal sample's pedestal against the column level at five corners, which sized the sampling dummies), `make sweep-tight` (the typical sweep again at ten times tighter simulator tolerances, after `make main`), `make timing` (the wall time of one typical sweep) and `make logic` (the directed sequencer test and the self-checking bench with the reset test, in Icarus).

## Time

The whole CI run (`.ci/run`, with `signoff run` on the four configurations side by side) took 21 minutes 56 seconds of wall time on 8 cores from a clean clone with an empty HOME. Its processes add up to 155.5 core-minutes of user and system time, under the 200 that a 2-core machine allows in 120 minutes.

Inside that run each extracted sweep (17 frames, 129 us of circuit time at reltol 1e-5) took 1098 to 1197 s of wall time, as twelve or more simulations shared the cores. The model bench took 547 to 699 s at each corner, of which 515 to 665 s was its own transistor sweep, and the sequencer's flow about three minutes on two threads. With only the model bench at the three corners running (`make model-sweep`, run G), it took 393 to 442 s at each corner.

## Documents

The folder doc/ holds five documents: the Datasheet, with the pins, operating conditions, timing, electrical characteristics over the corners and the main curves; Channel model, with the model's equations, where each of its curves comes from and its agreement with the transistors; Design review, with the failing cases found in the plan and in the first cut and what covers each; Error budget, with the nonlinearity, noise and mismatch budgets, the measured figure beside each line and the recorded attempts on the stretch rows; and Design failures, with each failure met so far, its cause and its fix.
