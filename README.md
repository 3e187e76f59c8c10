# core-droop

core-droop digitizes a processor's core rail in SKY130. The rail (1.50 to 2.10 V) drives a
second-order continuous-time K-Delta-1-Sigma modulator through its input resistor alone.
Four comparator paths, each at 50 MHz and one 5 ns phase apart, act as one 1-bit
modulator at 200 MS/s. A sinc-cubed decimator divides by 16 and gives a 13-bit word at
12.5 MS/s, read as Vrail = 1.30 V + word/4096 x 1.00 V. The circuits are hand-written
SPICE on the kit's devices, the quantizer (comparators, feedback paths and resistor array)
is drawn by a script, the decimator is SystemVerilog, and a Python model in model/
simulates the loop between events.

```
 vrail ─ Rin ─┐               ┌─ R2 ─ C1 ─┐         ┌─ R4 ─ C2 ─┐
 vrefn ─ Roff ┼─ S ─[-OTA1+ vcm]──────────┴─ R3 ─ S2 ─[-OTA2+ vcm]─┴─► 4 x StrongARM ─ SR ─► b0..b3
 path k ─ Rf ─┘   far end: vrefn (bit 1) or vrefp (bit 0) in window k, then held at vcm
 clk200 ─► phasegen ─► ck0..3, windows, holds, clk50 ─► decimator ◄─ b0..b3 ─► word[12:0], valid
```

## Results

Every figure below is from one whole run of `.ci/run` on a clean clone of this tree with
an empty HOME, which ran `signoff run` on signoff/core_droop.toml and
signoff/quantizer.toml. The quantizer is simulated from its extracted layout (Magic,
capacitance only) in every bench that instantiates it, and the other blocks from their
schematics with junction areas and estimated wire loads. Noise figures are .noise
estimates. The model gives no row yet. Worst of the runs at each corner. The path-spread
figure is from a later whole run of `.ci/run` on a clean clone, after the path charge was
redefined as the mean of its two references (Path spread attempts); every other figure of
that run was the same.

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | Netlist | State |
|---|---|---|---|---|---|---|
| function_tt, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 6.40 | | | extracted quantizer | met |
| function, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 6.40 | 8.96 | 2.71 | extracted quantizer | met |
| dc_error, dc_track.error_mv at 1.65, 1.80 and 1.95 V | at most 9 mV | 4.02 | 5.14 | 4.33 | extracted quantizer | met |
| power, dc_track.vdda_mw at 1.80 V | at most 7.5 mW | 2.53 | | | extracted quantizer | met |
| windows, windows.gap_ps | at least 0 ps | -798 | -1079 | -694 | extracted quantizer | pending |
| windows_drawn, windows.gap_ps | at least 0 ps | -798 | -1079 | -694 | extracted quantizer | pending |
| droop_step, droop.track_error_mv | at most 10 mV | 17.9 | | | extracted quantizer | pending |
| noise, noise.vn_uv (.noise estimate) | at most 100 uV | 76.9 | 75.6 | 86.0 | extracted quantizer | met |
| pm_int1, loop.pm1_deg | at least 55 deg | 86.9 | 81.9 | 98.5 | extracted quantizer | met |
| pm_int2, loop.pm2_deg | at least 55 deg | 65.4 | 63.5 | 70.1 | extracted quantizer | met |
| offset_sigma, offset.vos_mv, 30 samples | at most 3 mV | 1.36 | | | schematic | met |
| path_spread, windows.path_spread_pct, worst of 10 samples | at most 0.1 % | 0.279 | | | extracted quantizer | pending |
| sndr, sndr_stretch, agreement | 58 dB, 62 dB, 4 mV | | | | | pending, not built |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | 0, or no negative slack | | | | | pending, not built |

The open rows and their reasons are in signoff/pending. On the extracted quantizer every
far-end swing after a window reaches that path's own reference pins through the reference
gates' drain-source capacitance, so the windows read about 5.7 ns wide there, while the
schematic's least gap is 86 ps at tt. The transistor loop limit-cycles at 1.70 V with a
period of about 15 samples, so the decimated words scatter by tens of mV after the droop
step. Both are described in the design failures in doc/, and the attempts at the window
gap and the path spread in doc/attempts/.

The planted faults are tests/faults/input_pair_width.patch (OTA1's input pair at a tenth
of its width, caught by offset_sigma) and tests/faults/dummy_strap.patch (the centre dummy
of the resistor array strapped to S, caught by LVS).

![Rail pin and decimated word across the 100 mV droop step](doc/droop_step.png)

The droop plot is drawn by `python3 scripts/plot_droop.py RUN_FOLDER doc/droop_step.png`
from the droop run of the same whole run (extracted quantizer, tt_1v80_27c). `make demo`
draws it again in build/demo/. The layout plot is drawn by `python3 layout/plot_layout.py
build/layout/quantizer.gds doc/quantizer_layout.png` from the built layout.

![Quantizer layout](doc/quantizer_layout.png)

## Decimator interface

| Port | Direction | Width | Timing |
|---|---|---|---|
| clk | in | 1 | clk50 from the phase generator, 20 ns |
| rst_n | in | 1 | synchronous, active low; input delay as for bits |
| bits | in | 4 | b0 to b3, bits[0] the oldest sample of the frame, registered in flops with no logic ahead; input delay against the rising edge of clk at most 19 ns and at least 1 ns |
| word | out | 13 | sinc-cubed sum of the 46 samples registered up to the edge before the one that registers the word, Vrail = 1.30 V + word/4096 x 1.00 V |
| valid | out | 1 | high for one clk cycle in four, with each new word |

The frame registered at the last edge with rst_n low is the first one integrated, and the
first word comes four edges after rst_n goes high. The flow constrains bits and rst_n to
the input delays above and the outputs to at most 10 ns and at least 0 ns.

## Run time

The whole run of `.ci/run` on the clean clone took 11.1 minutes of wall time and 65.3
CPU-minutes (user and system time of the run and every process under it) on 8 cores,
against a budget of 200 CPU-minutes. A second run on a later commit with the same cells,
decks and configurations gave the same figures in 15.3 minutes and 62.4 CPU-minutes, with
two other simulations sharing the machine, and its runs took up to three times as long
(dc_track up to 7.0 minutes, windows up to 6.1, droop 10.5). The last run, on the commit
that redefined the path charge, took 15.0 minutes and 62.8 CPU-minutes. The times below are wall
minutes of each run of the first, from the file times of its run folder, with up to eight
runs at once, each on one thread.

| Bench | Configuration | Runs | Minutes a run |
|---|---|---|---|
| dc_track | core_droop | 15 | 1.7 to 3.5 |
| windows | core_droop | 13 (3 corners, 10 mismatch samples) | 1.0 to 2.6 |
| windows | quantizer | 3 | 0.9 |
| droop | core_droop | 1 | 3.3 |
| loop, noise | core_droop | 3 each | under 0.2 |
| offset | core_droop | 30, and 30 more for the planted fault | under 0.1 |
| DRC, LVS, extraction | quantizer | 1 each | under 0.2 |

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

    make demo     # droop bench at the typical corner, writes build/demo/droop.png
    make check    # tests, then signoff run on every configuration in signoff/

Both install the Python packages they need (pytest, matplotlib, gdstk) into build/pydeps.
`bash .ci/run` checks the machine's tools and calls `make check`. `make layout` draws the
quantizer into build/layout/, and `make project-runs` repeats the project runs recorded
in doc/, which are not part of CI.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on this machine and
is not part of the project. `make check` runs `signoff run` on each configuration in
signoff/ and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failing item listed in signoff/pending with its reason.

signoff/core_droop.toml (kind models) holds every row of the specification and runs the
modulator with the extracted quantizer. signoff/quantizer.toml (kind analog) checks the
drawn quantizer with DRC, LVS and extraction and holds its window row. The locked rows and
corners are in signoff/core_droop.limits.toml and signoff/quantizer.limits.toml, copies of
the locked files that are not edited here. The path-spread row is the project's own.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaves ota, bias, phasegen and the drawn quantizer (with comparator and fbpath); levels integrator1, integrator2, core_droop |
| layout/ | the quantizer's layout script, the kit-generator script for its devices, and the plot script |
| benches/ | ngspice decks and their measurement scripts, the decimator's testbenches (benches/logic/) and the flow and logic commands |
| rtl/ | sinc-cubed decimator and its d_cosim wrapper |
| flow/ | the decimator's OpenROAD flow configuration, constraints and timing script |
| model/ | behavioural loop model |
| sizing/ | gm/ID and gate delay tables, with the decks and scripts that make them |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | tests of the measurement scripts, planted faults, test inputs |
| doc/ | design note, design review, design failures, project runs, attempts |
