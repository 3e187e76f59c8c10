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

Every figure below is from the whole run of `.ci/run` on a clean clone of commit 21cae39
with an empty HOME, which ran `signoff run` on signoff/core_droop.toml and
signoff/quantizer.toml. The quantizer is simulated from its extracted layout (Magic,
capacitance only) in every bench that instantiates it, and the amplifiers, bias and phase
generator from their schematics with junction areas and estimated wire loads. Noise
figures are .noise estimates, and the SNDR figures come from the model, which takes its
parameters from block simulations at the same corner. Worst of the runs at each corner.

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | Source | State |
|---|---|---|---|---|---|---|
| function_tt, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 6.88 | | | extracted quantizer | met |
| function, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 6.88 | 8.82 | 3.92 | extracted quantizer | met |
| dc_error, dc_track.error_mv at 1.65, 1.80 and 1.95 V | at most 9 mV | 4.31 | 5.68 | 1.94 | extracted quantizer | met |
| power, dc_track.vdda_mw at 1.80 V | at most 7.5 mW | 2.58 | | | extracted quantizer | met |
| droop_step, droop.track_error_mv | at most 10 mV | 7.87 | | | extracted quantizer, decimator in Verilator | met |
| noise, noise.vn_uv (.noise estimate) | at most 100 uV | 77.0 | 75.7 | 86.0 | extracted quantizer | met |
| pm_int1, loop.pm1_deg | at least 55 deg | 84.8 | 80.1 | 96.2 | extracted quantizer as load | met |
| pm_int2, loop.pm2_deg | at least 55 deg | 62.0 | 61.1 | 67.2 | extracted quantizer as load | met |
| offset_sigma, offset.vos_mv, 30 samples | at most 3 mV | 1.36 | | | schematic | met |
| sndr, model.sndr_db | at least 58 dB | 59.2 | 58.2 | 60.2 | model, extracted quantizer | met |
| sndr_stretch, model.sndr_db | at least 62 dB, stretch | 59.2 | 58.2 | 60.2 | model, extracted quantizer | printed |
| sndr_mismatch, model.sndr_db, worst of 5 samples | at least 58 dB | 59.35 | | | model, extracted quantizer | met |
| agreement, agreement.delta_mv | at most 4 mV | 3.48 | 1.58 | 3.69 | model and extracted quantizer | met |
| logic_bench, logic.failures | 0 | 0 | | | RTL, Icarus and Verilator | met |
| logic_reset, logic.reset_unknown | 0 | 0 | | | RTL, Icarus | met |
| flow_drc, flow.violations | 0 | 0 | | | OpenROAD, sky130_fd_sc_hd | met |
| flow_setup, flow.setup_slack_ns | at least 0 ns | 0.173 | | | OpenROAD, slow and fast corners, 5 % derate | met |
| flow_hold, flow.hold_slack_ns | at least 0 ns | 0.184 | | | OpenROAD, slow and fast corners, 5 % derate | met |
| windows, windows.gap_ps | at least 0 ps | -783 | -1066 | -677 | extracted quantizer | pending |
| windows_drawn, windows.gap_ps | at least 0 ps | -783 | -1066 | -677 | extracted quantizer | pending |
| path_spread, windows.path_spread_pct, worst of 10 samples | at most 0.1 % | 0.211 | | | extracted quantizer | pending |

The rows in the pending state, and why they are not met, are in signoff/pending and in the
datasheet. The logic and flow rows run at one corner because the flow times its own slow
and fast corners. The quantizer passes DRC and LVS. The planted faults are caught: OTA1's
input pair at a tenth of its width by offset_sigma (4.09 mV), the second comb subtracting
in the wrong order by logic_bench (3584 mismatches), path 2's window-ring NAND without its
long ring input by sndr (46.6 to 47.0 dB) and the centre dummy of the resistor array
strapped to S by LVS.

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the decimator
interface, the power-up order, the conversion law, the electrical characteristics over
the corners and the main curves.

![Rail pin and decimated word across the 100 mV droop step](doc/droop_step.png)

## Run time

The whole run of `.ci/run` on the clean clone of 21cae39 took 28.0 minutes of wall time
and 154.4 CPU-minutes (user and system time of the run and every process under it) on 8
cores, against a budget of 200 CPU-minutes. An earlier whole run of 612d504, with the same
cells and decks and the same figures, took 27.8 minutes and 145.8 CPU-minutes. The times
below are wall minutes of each run of 21cae39, from the file times of its run folder, with
up to eight runs at once, each ngspice run on one thread. The flow runs OpenROAD on as many
threads as the machine has, and took 8 to 9 CPU-minutes in runs outside CI.

| Bench | Configuration | Runs | Minutes a run |
|---|---|---|---|
| dc_track | core_droop | 15 | 2.2 to 2.8 |
| windows | core_droop | 13 (3 corners, 10 mismatch samples) | 1.1 to 2.2 |
| model | core_droop | 8 (3 corners, 5 mismatch samples), and 3 more for the planted fault | 3.8 to 4.6 |
| agreement | core_droop | 3 | 11.8 to 12.2 |
| droop | core_droop | 1 | 5.7 |
| flow | core_droop | 1 | 3.3 |
| logic | core_droop | 1, and 1 more for the planted fault | 0.3 |
| loop, noise | core_droop | 3 each | under 0.2 |
| offset | core_droop | 30, and 30 more for the planted fault | under 0.1 |
| windows | quantizer | 3 | 1.5 to 1.7 |
| DRC, LVS, extraction | quantizer | 1 each | under 0.2 |

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

    make demo     # droop bench at the typical corner, writes build/demo/droop.png
    make check    # tests, then signoff run on every configuration in signoff/

Both install the Python packages they need (pytest, matplotlib, gdstk) into build/pydeps.
`bash .ci/run` checks the machine's tools and calls `make check`. `make layout` draws the
quantizer into build/layout/, and `make project-runs` repeats the project runs recorded
in doc/, which are not part of CI. The datasheet's curves are drawn from the folders of a
whole run by scripts/plot_datasheet.py, scripts/plot_droop.py and layout/plot_layout.py,
with the command for each under its figure.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on this machine and
is not part of the project. `make check` runs `signoff run` on each configuration in
signoff/ and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failing item listed in signoff/pending with its reason.

signoff/core_droop.toml (kind models) holds every row of the specification and runs the
modulator with the extracted quantizer. signoff/quantizer.toml (kind analog) checks the
drawn quantizer with DRC, LVS and extraction and holds its window row. The locked rows and
corners are in signoff/core_droop.limits.toml and signoff/quantizer.limits.toml, copies of
the locked files that are not edited here. The rows path_spread and sndr_mismatch are the
project's own.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaves ota, bias, phasegen and the drawn quantizer (with comparator and fbpath); levels integrator1, integrator2, core_droop |
| layout/ | the quantizer's layout script, the kit-generator script for its devices, and the plot script |
| benches/ | ngspice decks and their measurement scripts, the decimator's testbenches (benches/logic/) and the flow and logic commands |
| rtl/ | sinc-cubed decimator and its d_cosim wrapper |
| flow/ | the decimator's OpenROAD flow configuration, constraints and timing script |
| model/ | the product model, its block-figure loader, the loop sweep and the sinc-cubed reference decimator |
| sizing/ | gm/ID and gate delay tables, with the decks and scripts that make them |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | tests of the measurement scripts, planted faults, test inputs |
| doc/ | design note, design review, design failures, project runs, attempts |
