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
 rst_n ─► rctune (replica R and C bank, threshold divider, StrongARM) ◄─► tuner logic ─► code[4:0], tuned
```

The RC tuner finds the 5-bit code that would bring C1 and C2 to the typical RC products at
every corner. It is built and verified on its own (cells/rctune.spice, rtl/rctune.sv and the
tune bench), and its logic sits beside the decimator under one top (rtl/core_logic.sv) in the
logic bench and the flow. The loop itself still has a fixed C1 and C2: C1 and C2 as banks on
the code failed the droop step and agreement rows on transistors, as the design failures
and signoff/pending record.

## Results

Every figure below is from the whole run of `.ci/run` on a clean clone of commit d4b4aa2
with an empty HOME, which ran `signoff run` on signoff/core_droop.toml and
signoff/quantizer.toml. The modulator's cells and decks are those of the whole run of
57259f5, and every figure of the modulator came out the same. The quantizer is simulated from its extracted layout (Magic,
capacitance only) in every bench that instantiates it, and the amplifiers, bias and phase
generator from their schematics with junction areas and estimated wire loads. Noise
figures are .noise estimates, and the SNDR figures come from the model, which takes its
parameters from block simulations at the same corner. Worst of the runs at each corner.

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | Source | State |
|---|---|---|---|---|---|---|
| function_tt, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 1.61 | | | extracted quantizer | met |
| function, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 1.61 | 3.58 | 4.45 | extracted quantizer | met |
| dc_error, dc_track.error_mv at 1.65, 1.80 and 1.95 V | at most 9 mV | 1.23 | 1.87 | 4.37 | extracted quantizer | met |
| power, dc_track.vdda_mw at 1.80 V | at most 7.5 mW | 3.21 | | | extracted quantizer | met |
| droop_step, droop.track_error_mv | at most 10 mV | 8.29 | | | extracted quantizer, decimator in Verilator | met |
| noise, noise.vn_uv (.noise estimate) | at most 100 uV | 57.0 | 56.4 | 63.9 | extracted quantizer | met |
| pm_int1, loop.pm1_deg | at least 55 deg | 86.8 | 79.6 | 106.8 | extracted quantizer as load | met |
| pm_int2, loop.pm2_deg | at least 55 deg | 59.1 | 58.4 | 64.6 | extracted quantizer as load | met |
| offset_sigma, offset.vos_mv, 30 samples | at most 3 mV | 1.30 | | | schematic | met |
| sndr, model.sndr_db | at least 58 dB | 59.84 | 58.06 | 59.51 | model, extracted quantizer | met |
| sndr_stretch, model.sndr_db | at least 62 dB, stretch | 59.84 | 58.06 | 59.51 | model, extracted quantizer | printed |
| agreement, agreement.delta_mv | at most 4 mV | 2.36 | 2.48 | 3.53 | model and extracted quantizer | met |
| logic_bench, logic.failures | 0 | 0 | | | RTL of the decimator, the tuner's logic and the logic top, Icarus and Verilator | met |
| logic_reset, logic.reset_unknown | 0 | 0 | | | RTL, Icarus | met |
| flow_drc, flow.violations | 0 | 0 | | | OpenROAD on the logic top, sky130_fd_sc_hd | met |
| flow_setup, flow.setup_slack_ns | at least 0 ns | 0.176 | | | OpenROAD, slow and fast corners, 5 % derate | met |
| flow_hold, flow.hold_slack_ns | at least 0 ns | 0.183 | | | OpenROAD, slow and fast corners, 5 % derate | met |
| windows, windows.gap_ps on the reference gates' conduction | at least 0 ps | 183.8 | 228.1 | 160.9 | extracted quantizer | met |
| windows_drawn, windows.gap_ps on the reference gates' conduction | at least 0 ps | 183.8 | 228.1 | 160.9 | extracted quantizer | met |
| path_spread, windows.path_spread_pct, worst of 10 samples | at most 0.1 % | 0.140 | | | extracted quantizer; 0.079 % rms of charge and 0.046 % of Rf over the samples | pending |
| sndr_typical, model.sndr_db | at least 58 dB | 59.84 | | | model, extracted quantizer | met |
| sndr_margin, model.sndr_db | at least 60 dB | 59.84 | 58.06 | 59.51 | model, extracted quantizer | pending |
| sndr_mismatch, model.sndr_db, worst of 5 samples | at least 60 dB | 57.63 | | | model, extracted quantizer | pending |
| noise_budget, noise.vn_uv | at most 60 uV | 57.0 | 56.4 | 63.9 | extracted quantizer | pending |
| power_budget, dc_track.vdda_mw at 1.80 V | at most 5.0 mW | 3.21 | | | extracted quantizer | met |
| comparator_delay, model.decision_1mv_ns | at most 0.8 ns | 0.55 | 0.71 | 0.49 | extracted quantizer | met |
| offset2_sigma, offset.vos2_mv, 30 samples | at most 3 mV | 2.00 | | | schematic | met |
| amplifier fits, model.fit1_db, fit1_deg, fit2_db, fit2_deg | at most 1 dB, 5 deg | 0.11, 0.74 | 0.12, 0.72 | 0.18, 1.17 | model from the loop deck | met |
| replay, agreement.replay_error_pct | at most 10 % | 13.5 | 11.1 | 11.4 | model and extracted quantizer | pending |
| tune_residual, tune.residual_pct | at most 3 % | 0.00 | 25.6 | 21.1 | tuner's schematic, then the fixed loop's passives | pending, the code drives no bank yet |
| tune_residual_mismatch, tune.residual_pct, worst of 10 samples | at most 3 % | 1.16 | | | tuner's schematic, then the fixed loop's passives | met |

The rows in the pending state, and why they are not met, are in signoff/pending and in the
datasheet. Every row of the specification is met. The tuner finds codes 13, 1 and 30 at tt,
ss and ff, 295 ns after the release of rst_n, but C1 and C2 are still fixed, so the
residuals at ss and ff are the loop's own RC spread. The logic and flow rows run at one
corner because the flow times its own slow and fast corners. The quantizer passes DRC and
LVS. The planted faults are caught: OTA1's input pair at a tenth of its width by
offset_sigma (4.14 mV), the second comb subtracting in the wrong order by logic_bench (4090
mismatches), path 2's window-ring NAND without its long ring input by sndr_typical
(45.2 dB) and the centre dummy of the resistor array strapped to S by LVS.

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the logic top's
interface, the RC tuner, the power-up order, the conversion law, the electrical characteristics over
the corners and the main curves.

![Rail pin and decimated word across the 100 mV droop step](doc/droop_step.png)

## Run time

The whole run of `.ci/run` on the clean clone of d4b4aa2 took 48.7 minutes of wall time and
288.9 CPU-minutes (user and system time of the run and every process under it) on 8 cores.
That misses the budget of 150 CPU-minutes. The modulator's benches are those of the whole
run of 57259f5, which took 133.7 CPU-minutes, and gave the same figures, but every run took
about 1.7 to 2.2 times as long on this machine this time (dc_track 5.2 to 6.1 minutes a run
against 1.9 to 2.7, agreement 20.4 to 22.0 against 9.4 to 11.1), as design review R33 found
between two machines of one kind. The tune bench, the longer logic bench and the flow on the
logic top add about 3 minutes. On two cores of this speed the run would take about two and
a half hours, past CI's two hours. The table is drawn by `python3 scripts/run_times.py
build/signoff` from the file times of that run's folders. It gives wall minutes of each run,
with up to eight runs at once and each ngspice run on one thread, so a run's minutes are
close to its CPU minutes. The flow runs OpenROAD on as many threads as the machine has, and
the pip install, the layout and the tests took the rest.

| Bench | Configuration | Planted fault | Runs | Minutes a run | Minutes in all |
|---|---|---|---|---|---|
| agreement | core_droop | - | 3 | 20.4 to 22.0 | 63.6 |
| dc_track | core_droop | - | 15 | 5.2 to 6.1 | 83.7 |
| droop | core_droop | - | 1 | 10.6 to 10.6 | 10.6 |
| flow | core_droop | - | 1 | 4.8 to 4.8 | 4.8 |
| logic | core_droop | - | 1 | 1.0 to 1.0 | 1.0 |
| logic | core_droop | faults/comb_order/run | 1 | 0.9 to 0.9 | 0.9 |
| loop | core_droop | - | 3 | 0.2 to 0.3 | 0.8 |
| model | core_droop | - | 8 | 6.2 to 7.9 | 57.9 |
| model | core_droop | faults/window_ring_length/run | 1 | 5.6 to 5.6 | 5.6 |
| noise | core_droop | - | 3 | 0.2 to 0.2 | 0.6 |
| offset | core_droop | - | 30 | 0.0 to 0.0 | 0.4 |
| offset | core_droop | faults/input_pair_width/run | 30 | 0.0 to 0.0 | 0.3 |
| tune | core_droop | - | 13 | 0.1 to 0.1 | 1.1 |
| windows | core_droop | - | 13 | 3.2 to 4.8 | 48.5 |
| windows | quantizer | - | 3 | 3.5 to 3.8 | 10.9 |
| all | | | 126 | | 290.7 |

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
the locked files that are not edited here. signoff/phasegen.limits.toml is the locked copy
for the phase generator's layout, which no configuration includes yet. The project's own
rows hold margins and budgets beyond the specification's rows:

| Row | Figure | Limit |
|---|---|---|
| path_spread | windows.path_spread_pct, 10 mismatch samples at tt | at most 0.1 % |
| tune_residual | tune.residual_pct, worst of Rin C1, R3 C2 and R4 C2 against the typical products, every corner | at most 3 % |
| tune_residual_mismatch | tune.residual_pct, 10 mismatch samples at tt | at most 3 % |
| sndr_mismatch | model.sndr_db, 5 mismatch samples at tt | at least 60 dB |
| sndr_margin | model.sndr_db, every corner | at least 60 dB |
| sndr_typical | model.sndr_db at tt, which the phase generator's planted fault reruns | at least 58 dB |
| noise_budget | noise.vn_uv, every corner | at most 60 uV |
| power_budget | dc_track.vdda_mw at 1.80 V, tt | at most 5.0 mW |
| comparator_delay | model.decision_1mv_ns, slowest path and bit at 1 mV | at most 0.8 ns |
| offset2_sigma | offset.vos2_mv, OTA2, 30 samples | sigma at most 3 mV |
| amplifier_fit_gain, amplifier_fit_phase, amplifier2_fit_gain, amplifier2_fit_phase | model.fit1_db, fit1_deg, fit2_db, fit2_deg | at most 1 dB and 5 degrees |
| replay | agreement.replay_error_pct | at most 10 % |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaves ota, ota2, bias, phasegen, rctune and the drawn quantizer (with comparator and fbpath); levels integrator1, integrator2, core_droop |
| layout/ | the quantizer's layout script, the kit-generator script for its devices, and the plot script |
| benches/ | ngspice decks and their measurement scripts, the tuner-only deck and the tune bench, the logic testbenches (benches/logic/) and the flow and logic commands |
| rtl/ | sinc-cubed decimator, the tuner's successive-approximation logic, the logic top that holds both, and their d_cosim wrappers |
| flow/ | the logic top's OpenROAD flow configuration, constraints and timing script |
| model/ | the product model, its block-figure loader, the amplifier fit, the zero sweep and the sinc-cubed reference decimator |
| sizing/ | gm/ID and gate delay tables, with the decks and scripts that make them |
| signoff/ | sign-off configurations, locked limits, pending list |
| scripts/ | the datasheet's plots, the project runs' table, the path spread's split and the run-time table of a whole run |
| tests/ | tests of the measurement scripts, planted faults, test inputs |
| doc/ | design note, design review, design failures, project runs, attempts |
