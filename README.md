# BUNTIA

BUNTIA is a capacitive trans-impedance amplifier (CTIA) pixel-and-column readout channel on IHP SG13G2 for scientific and medical image sensors. The photodiode sits at the virtual ground of a single-ended telescopic cascode amplifier and its charge is integrated on a 10 fF MIM feedback capacitor, so the conversion gain does not depend on the photodiode's junction capacitance or on a follower's body effect. A pMOS source follower with its bulk tied to its source drives the column, and correlated double sampling (CDS) holds the reset and signal levels on two 0.56 pF MIM capacitors. Every analog device is sg13_hv on 3.3 V. A SystemVerilog sequencer on the 1.2 V standard cells drives the channel through cross-coupled level shifters.

```
            VDD 3.3 V                                           VDD
  PD --+--[ctia]--+-- pixel out --[SF pMOS, bulk=source]-- COL --[colsrc 2 uA]
       |          |                       | drain             |
       +-[Cf 10f]-+                    [SEL nMOS]             +--[TG]--CR 0.56 pF  (VR)
       +-[RST sw]-+                       VSS                 +--[TG]--CS 0.56 pF  (VS)
                                                              +-- 1 pF column line (bench)
  IREF 1 uA -[bias]- VBP VCP VCN VBCOL VCCOL (MIM-decoupled)
  sequencer (1.2 V) - RST SEL SHR SHS -[sg13g2_buf_1, lshift x4]- 3.3 V gates and complements
```

## Blocks

| block | file | contents |
| --- | --- | --- |
| ctia | cells/ctia.sp | telescopic cascode, nMOS input 5/0.9 in moderate inversion, 1.5 uA, 0.49 pF MIM output load |
| pixel | cells/pixel.sp | ctia, 10 fF cap_cmim feedback, reset nMOS with a one-third dummy, pMOS follower in its own well, row select in the follower's drain |
| colsrc | cells/colsrc.sp | cascoded pMOS column source, 2.0 uA, near weak inversion |
| cds | cells/cds.sp | two hv transmission gates with late-driven half-size dummies onto two 0.56 pF cap_cmim |
| bias | cells/bias.sp | cascoded mirrors from the 1 uA reference, VCN from a replica that sets the input device's Vds, 2.4 pF MIM on VBP and VBCOL |
| lshift | cells/lshift.sp | cross-coupled hv level shifter, both outputs from one latch node |
| channel | cells/channel.sp | connections only: pixel, colsrc, cds, bias, four level shifters with their kit buffer and inverter cells |
| sequencer | rtl/sequencer.sv | reset, integration and the two samples, 50 MHz, t_int latched when start is accepted |

The frame timing is given in clocks of 20 ns from the accepted start: the sampling gates close at 0.4 us, RST is released at 1.4 us, SHR opens at 2.4 us, SHS opens t_int clocks later and SEL falls 0.5 us after that. Start is ignored while busy, and t_int may change at any other time.

## Results

Every figure below is from the schematic (transistors with estimated wire loads), not from an extracted layout, because no block is drawn yet. Each names the command that made it.

| figure | limit | tt | ss_cold | ff_hot | run |
| --- | --- | --- | --- | --- | --- |
| conversion gain (uV/e-) | 12 to 18 at tt, 11 to 20 at every corner | 15.25 | 13.91 | 16.86 | A |
| nonlinearity, EMVA 1288 (%) | 0.10 at tt, 0.20 at every corner | 0.059 | 0.163 | 0.145 | A |
| read noise at 85 C, .noise estimate (mV rms) | 1.5 | 0.419 | 0.389 | 0.458 | A |
| CTIA phase margin, 10 and 30 fF (deg) | at least 60 | 71.3 | 71.8 | 70.7 | A |
| settling error in 2 us (% of 0.8 V) | 0.05 | 0.0078 | 0.0064 | 0.0092 | A |
| power per channel (uW) | 40 at tt | 27.9 | | | A |
| model against transistors (mV) | 0.4 | not built | | | |
| nonlinearity at every corner, stretch (%) | 0.10 | 0.059 | 0.163 | 0.145 | A |
| conversion-gain mismatch, stretch (sigma/mean) | 0.003 | 0.0036 over 30 samples | | | A |
| smallest colsrc Vds over the sweep (mV) | | 816 | | | B |
| sweep at ten times tighter tolerances, first fitted point (uV) | 5 | 0.6 | | | C |

Runs: A is `signoff run signoff/buntia.toml` inside `make test`, from the clean clone that checked this tree. B is `make main`. C is `make sweep-tight` after `make main`. The crossings of the ranges that the locked corners do not pair (slow transistors with bcs capacitors, fast with wcs, slow and hot, fast and hot at 3.15 V, and the level shifters at 3.45 V against 1.08 V) are rows of signoff/crossings.toml, where every row is met (A, with that configuration). The worst phase margin there is 68.5 degrees, at slow transistors, bcs capacitors and -20 C.

## Use

Two commands do all set-up on a fresh machine of this kind. The first runs the main job, a frame and the 17-frame sweep at the typical corner, and prints the conversion gain and the nonlinearity. The second builds everything from source, runs the measurement tests and the directed sequencer test, and then `signoff run` whole on each configuration in signoff/.

```
make main
make test
```

The project needs the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its XSPICE code models, Icarus Verilog 13 and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item stands in signoff/pending, which CI prints. The Python measurement code uses the standard library only, and the tests run under pytest 9.0.2 in a virtual environment that `make test` creates in build/.

Other targets are `make sweep-tight` (the typical sweep again at ten times tighter simulator tolerances, after `make main`), `make timing` (the wall time of one typical sweep) and `make logic` (the directed sequencer test in Icarus).

## Time

One typical sweep (17 frames, 129 us of circuit time at reltol 1e-5) takes about 9 minutes of one core, and the same sweep at ten times tighter tolerances takes 19 minutes. The whole CI run (`.ci/run`, with `signoff run` on both configurations) took 10 minutes 9 seconds of wall time on 8 cores from a clean clone with an empty HOME.

## Documents

The folder doc/ holds three documents: Design review, with the failing cases found in the plan and what covers each; Error budget, with the nonlinearity and noise budgets, the measured figure beside each line and the recorded attempts on nonlinearity; and Design failures, with each failure met so far, its cause and its fix.
