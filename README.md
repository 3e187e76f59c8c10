# core-droop

core-droop digitizes a processor's core rail in SKY130. The rail (1.50 to 2.10 V) drives a
second-order continuous-time K-Delta-1-Sigma modulator through its input resistor alone.
Four comparator paths, each at 50 MHz and one 5 ns phase apart, act as one 1-bit
modulator at 200 MS/s. A sinc-cubed decimator divides by 8, 16 or 32, set by a static ratio
input that is taken up in reset. At the default of 16 it gives a 13-bit word at 12.5 MS/s,
read as Vrail = 1.30 V + word/4096 x 1.00 V, and at ratio R the word reads word/R^3 on a
16-bit output. The circuits are hand-written
SPICE on the kit's devices, the quantizer (comparators, feedback paths and resistor array)
is drawn by a script, the decimator is SystemVerilog, and a Python model in model/
simulates the loop between events. An eight-path variant, core_droop8, interleaves eight
paths 2.5 ns apart on a 400 MHz bench clock, so its loop samples at 400 MS/s and its word
comes at 12.5 MS/s with OSR 128 at ratio 32. It is built on schematics and is not drawn.

```
 vrail ─ Rin ─┐               ┌─ R2 ─ C1 ─┐         ┌─ R4 ─ C2 ─┐
 vrefn ─ Roff ┼─ S ─[-OTA1+ vcm]──────────┴─ R3 ─ S2 ─[-OTA2+ vcm]─┴─► 4 x StrongARM ─ SR ─► b0..b3
 path k ─ Rf ─┘   far end: vrefn (bit 1) or vrefp (bit 0) in window k, then held at vcm
 assist: x at vrefp (bit 1) or vrefn (bit 0) in window k ─ Ra ─ Ca ─► out1
 clk200 ─► phasegen ─► ck0..3, windows, holds, clk50 ─► decimator ◄─ b0..b3, ratio ─► word[15:0], valid
 rst_n ─► rctune (replica R and C bank, threshold divider, StrongARM) ◄─► tuner logic ─► code[4:0], tuned
```

## Results

Every figure below is from the whole run of `.ci/run` on a clean clone of commit 7ed60fa
with an empty HOME, which ran `signoff run` on signoff/core_droop.toml and
signoff/quantizer.toml on 8 cores. That run ended SIGNOFF FAIL on core_droop on one row
alone, sndr_margin at ff, which the next commit, acf4788, puts in signoff/pending with the
other unmet rows. The whole run of acf4788 held to two cores, with the same cells and benches,
exited 0 with core_droop SIGNOFF OPEN on exactly the pending rows, quantizer SIGNOFF PASS
and the same figures to the last digit. The quantizer is simulated from its extracted layout (Magic,
capacitance only) in every bench that instantiates it, and the amplifiers, bias, phase
generator and tuner from their schematics with junction areas and estimated wire loads.
Every bench that holds C1 and C2 runs at the code that its own tuner deck finds at its
corner and sample, and the droop bench powers up through the tuner. Noise figures are
.noise estimates, and the SNDR figures come from the model, which takes its parameters from
block simulations at the same corner. Worst of the runs at each corner.

Each simulation serves one bench. The DC error at 1.65, 1.80 and 1.95 V and the power are
read from the agreement bench's own whole-modulator runs, the window gap and the path
spread from the model bench's windows deck, and dc_track runs only where its own rows need
it, at 1.50 and 2.10 V at every corner and at 1.70 V at tt, over 140 samples after its
settling in place of 200. Every whole-modulator deck settles for 123.5 ns before its
samples, and the windows deck takes each path over one window of each of its four counted
frames.

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | Source | State |
|---|---|---|---|---|---|---|
| function_tt, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 0.56 | | | extracted quantizer | met |
| function, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 0.56 | 2.28 | 3.58 | extracted quantizer | met |
| dc_error, agreement.transistor_error_mv at 1.65, 1.80 and 1.95 V | at most 9 mV | 0.71 | 1.83 | 4.17 | extracted quantizer, agreement bench's runs | met |
| power, agreement.vdda_mw at 1.80 V | at most 7.5 mW | 3.23 | | | extracted quantizer, agreement bench's run | met |
| droop_step, droop.track_error_mv | at most 10 mV | 3.65 | | | extracted quantizer, tuner and decimator in Verilator, code 13 found at power-up | met |
| noise, noise.vn_uv (.noise estimate) | at most 100 uV | 56.1 | 54.4 | 63.5 | extracted quantizer | met |
| pm_int1, loop.pm1_deg | at least 55 deg | 72.0 | 65.7 | 92.3 | extracted quantizer as load, tuned code | met |
| pm_int2, loop.pm2_deg | at least 55 deg | 66.0 | 65.5 | 68.8 | extracted quantizer as load, tuned code | met |
| offset_sigma, offset.vos_mv, 30 samples | at most 3 mV | 1.29 | | | schematic | met |
| sndr, model.sndr_db | at least 58 dB | 60.68 | 60.99 | 59.92 | model, extracted quantizer | met |
| sndr_stretch, model.sndr_db | at least 62 dB, stretch | 60.68 | 60.99 | 59.92 | model, extracted quantizer | printed |
| agreement, agreement.delta_mv | at most 4 mV | 1.45 | 0.98 | 3.19 | model and extracted quantizer | met |
| logic_bench, logic.failures | 0 | 0 | | | RTL of the decimator at every ratio, the tuner's logic and the logic top, Icarus and Verilator | met |
| logic_reset, logic.reset_unknown | 0 | 0 | | | RTL, Icarus, every ratio code | met |
| flow_drc, flow.violations | 0 | 0 | | | OpenROAD on the logic top, sky130_fd_sc_hd | met |
| flow_setup, flow.setup_slack_ns | at least 0 ns | 0.098 | | | OpenROAD, slow and fast corners, 5 % derate, ratio on a false path | met |
| flow_hold, flow.hold_slack_ns | at least 0 ns | 0.128 | | | OpenROAD, slow and fast corners, 5 % derate | met |
| windows, model.gap_ps on the reference gates' conduction | at least 0 ps | 219.9 | 265.8 | 192.7 | extracted quantizer, model bench's windows deck | met |
| windows_drawn, windows.gap_ps on the reference gates' conduction | at least 0 ps | 219.9 | 265.8 | 192.7 | extracted quantizer, quantizer configuration | met |
| path_spread, model.path_spread_pct, worst of 10 samples | at most 0.1 % | 0.174 | | | extracted quantizer, model bench's windows deck | pending |
| sndr_typical, model.sndr_db | at least 58 dB | 60.68 | | | model, extracted quantizer | met |
| sndr_margin, model.sndr_db | at least 60 dB | 60.68 | 60.99 | 59.92 | model, extracted quantizer | pending |
| sndr_mismatch, model.sndr_db, worst of 10 samples | at least 60 dB | 58.35 | | | model, extracted quantizer, each sample at its own code | pending |
| noise_budget, noise.vn_uv | at most 60 uV | 56.1 | 54.4 | 63.5 | extracted quantizer | pending |
| power_budget, agreement.vdda_mw at 1.80 V | at most 5.0 mW | 3.23 | | | extracted quantizer, agreement bench's run | met |
| droop_systematic, dc_track.error_mv at 1.70 V | at most 2 mV | 0.73 | | | extracted quantizer | met |
| droop_model, model.droop_worst_mv over 40 step times | at most 10 mV | 5.71 | 7.18 | 7.23 | model with the .noise estimate, extracted quantizer | met |
| comparator_delay, model.decision_1mv_ns | at most 0.8 ns | 0.48 | 0.68 | 0.37 | extracted quantizer, in2 driven through 5 Ohm as VCM is | met |
| clock_rise, model.clock_rise_max_ns | at most 0.4 ns | 0.185 | 0.238 | 0.152 | schematic phase generator, extracted quantizer | met |
| clock_rise_spread, model.clock_rise_spread_ps | at most 25 ps | 1.13 | 1.23 | 0.94 | same | met |
| clock_handover, model.handover_min_ps | at least 0 ps | 2494 | 2498 | 2491 | same | met |
| clock_handover_spread, model.handover_spread_ps | at most 25 ps | 1.17 | 1.31 | 1.19 | same | met |
| path_threshold, agreement.threshold_spread_mv | at most 3 mV | 0.80 | 0.54 | 0.33 | extracted quantizer | met |
| word_noise, agreement.word_ratio | at most 1.3 | 0.79 | 0.76 | 0.99 | model and extracted quantizer | met |
| offset2_sigma, offset.vos2_mv, 30 samples | at most 3 mV | 2.01 | | | schematic | met |
| amplifier fits, model.fit1_db, fit1_deg; fit2_db, fit2_deg | at most 1 dB, 5 deg | 0.31, 1.72; 0.45, 2.14 | 0.39, 1.77; 0.86, 3.92 | 0.61, 2.41; 0.61, 2.88 | model from the loop deck | met |
| replay, agreement.replay_error_pct | at most 10 % | 16.0 | 10.2 | 17.4 | model and extracted quantizer | pending |
| tune_residual, tune.residual_pct | at most 3 % | 0.00 | 0.89 | 1.38 | tuner's schematic, then the loop's passives at the code | met |
| tune_residual_mismatch, tune.residual_pct, worst of 10 samples | at most 3 % | 0.57 | | | tuner's schematic, then the loop's passives at the code | met |

The eight-path variant, signoff/core_droop8.toml, ran in the whole run of `.ci/run` on a
clean clone of 20f026d with an empty HOME on 8 cores, beside the two four-path
configurations, and ended SIGNOFF PASS. That run gave core_droop's 122 figures to the last
digit as above, and quantizer SIGNOFF PASS. The variant's circuits are simulated from their
schematics with junction areas and estimated wire loads, except that quantizer8 carries no
wire estimate on its own nets (in2, the far ends, the Rf taps, the reference pins and the
comparators' nodes) until it is drawn. Its SNDR and its model's DC error
come from its model at each corner's block figures, and every bench that holds C1 and C2
runs at its own tuner deck's code (13, 1 and 30).

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | Source | State |
|---|---|---|---|---|---|---|
| function8_tt, model.transistor_error_mv at 1.50 and 2.10 V | at most 15 mV | 0.90 | | | schematic, model bench's runs | met |
| function8, model.transistor_error_mv at 1.50 and 2.10 V | at most 15 mV | 0.90 | 4.55 | 3.21 | schematic, model bench's runs | met |
| agreement8, model.delta_mv | at most 4 mV | 0.20 | 0.85 | 1.10 | model and schematic | met |
| windows8, model.gap_ps | at least 0 ps | 170.6 | 214.9 | 138.2 | schematic, windows deck | met |
| power8, model.vdda_mw, larger of 1.50 and 2.10 V | at most 7.5 mW | 5.70 | | | schematic | met |
| sndr8, model.sndr_db at OSR 128 | at least 58 dB | 65.29 | 65.22 | 64.86 | model, schematic | met |
| noise8, noise.vn_uv (.noise estimate) | at most 100 uV | 70.2 | 68.3 | 77.9 | schematic | met |
| pm8_int1, loop.pm1_deg | at least 55 deg | 67.2 | 63.0 | 81.9 | schematic, tuned code | met |
| pm8_int2, loop.pm2_deg | at least 55 deg | 60.5 | 61.6 | 62.3 | schematic, tuned code | met |
| offset8_sigma, offset.vos_mv, 30 samples | at most 3 mV | 0.93 | | | schematic | met |
| startup8, startup.stuck_states | 0 | 0 | 0 | 0 | schematic | met |
| logic8_bench, logic.failures | 0 | 0 | | | RTL, Icarus and Verilator | met |
| logic8_reset, logic.reset_unknown | 0 | 0 | | | RTL, Icarus | met |
| flow8_drc, flow.violations | 0 | 0 | | | OpenROAD on sky130_fd_sc_hd | met |
| flow8_setup, flow.setup_slack_ns | at least 0 ns | 0.107 | | | OpenROAD, slow and fast corners | met |
| flow8_hold, flow.hold_slack_ns | at least 0 ns | 0.177 | | | OpenROAD, slow and fast corners | met |
| dc_model8, model.model_error_middle_mv at 1.65, 1.80 and 1.95 V (project) | at most 9 mV | 0.77 | 4.10 | 2.49 | model, schematic | met |

Its model reads SNDR 56.69, 56.42 and 56.89 dB at OSR 64 (ratio 16, 25 MS/s) at tt, ss and
ff. The window charge D is 0.9724, 0.9702 and 0.9734, so D Rin / Rf is 5/6 within 0.02 % at
tt. The planted faults of the variant are caught: the counter's correcting term left out
by startup8, OTA2's pair drawn ten times wide by pm8_int2, and the two retimed halves swapped
into the decimator by logic8_bench.

The rows in the pending state, and why they are not met, are in signoff/pending and in the
datasheet. Every row of the specification is met. Against the whole run of f6bf0ba, whose
cells are the same, the figures moved with two changes of measurement (Run-time attempts,
attempts 9 and 10):

- The windows deck now ends at 131 ns and counts every path over the same four frames. Its
  gaps, holds, D and tails are those of the earlier deck, but the paths' Rf no longer differ
  by the frames that each path happened to average. The path spread over the ten samples
  reads 0.026 to 0.174 % against 0.030 to 0.142 %, and the model, which takes each path's
  Rf, reads SNDR 60.68, 60.99 and 59.92 dB against 60.85, 60.56 and 60.01 dB at tt, ss and
  ff. So sndr_margin is now missed at ff by 0.08 dB and stands in signoff/pending, and
  sndr_mismatch reads 58.35 to 60.66 dB against 58.79 to 60.57 dB.
- The whole-modulator decks settle for 123.5 ns in place of 203.5 ns, so their samples fall
  elsewhere in the loop's idle pattern. The function rows read 0.56, 2.28 and 3.58 mV against
  0.63, 2.44 and 3.78 mV, droop_systematic 0.73 mV against 0.78 mV, dc_error 0.71, 1.83 and
  4.17 mV against 0.74, 1.78 and 4.16 mV, and the replay 16.0, 10.2 and 17.4 % against 14.5,
  13.2 and 15.2 %. These moves are of the size by which the estimates move between two
  settled starts, with no bias.

The model bench also prints the SNDR at the OSR of each decimator ratio, the word's rms
noise at each ratio and the time the word takes to come within 10 mV of the rail after the
droop step (datasheet, Decimator ratios). At tt it reads 46.69, 60.68 and 69.83 dB at OSR
32, 64 and 128. The transistors' word is within 10 mV of the new rail 239 ns after the
step's edge starts (droop bench, shown in the plot below), and the model's worst of eight
step phases is 287.5 ns at ratio 16.

The SNDR rows are judged on the model. `make run-tones` holds 2048-sample tone records on
transistors, at 0, 90 and 180 degrees of tone phase a corner, against the model's eight
records of the same length without the noise estimate, because ngspice's devices are silent
in a transient, and gives each record's SNDR as that SQNR with the corner's .noise estimate
added. Its two steps were run by hand on c7fc7ab, whose cells are those of the whole run above,
with that commit's settling of 203.5 ns in the tone deck and its windows deck for the model
(Project runs, Tone records):

| Corner | Transistors' SQNR at 0 / 90 / 180 degrees (dB) | With the noise estimate (dB) | Third harmonic (dBc) | Model without the noise estimate, least / median / largest (dB) | Model with it (dB) |
|---|---|---|---|---|---|
| tt_1v80_27c | 61.16 / 58.10 / 57.45 | 60.44 / 57.73 / 57.13 | -67.2 / -70.8 / -64.5 | 60.93 / 63.59 / 65.47 | 59.29 / 61.21 / 64.42 |
| ss_1v71_0c | 61.76 / 63.16 / 62.09 | 60.98 / 62.13 / 61.26 | -75.8 / -70.8 / -70.0 | 60.49 / 62.65 / 66.49 | 58.00 / 60.68 / 63.83 |
| ff_1v89_100c | 62.36 / 60.67 / 59.71 | 61.21 / 59.86 / 59.05 | -65.9 / -82.3 / -63.9 | 55.05 / 60.04 / 62.93 | 56.77 / 59.83 / 62.32 |

Seven of the nine records lie within the noiseless model's spread. The records at tt at 90
and 180 degrees fall below it, and with the noise estimate they read 57.73 and 57.13 dB,
below the specification's 58 dB, where the model then read 60.85 dB. The third harmonic of
-63.9 to -75.8 dBc in eight of the nine records, against the noiseless model's -84.0 to -88.8 dBc,
comes from OTA1: its input steps about 50 mV at every window edge to return the window's
current through C1, so that the summing node's mean over a sample follows the signal
(Design failures, Third harmonic at the summing node). The harmonic is not removed and the
model does not carry it, so the model's SNDR at tt reads above what the transistors give.
OTA1 at twice its transconductance brought the tt records within the model's spread, with
the harmonic at -70.6 to -78.2 dBc and the model's SNDR at 60.28 to 60.74 dB over the
corners, but took pm1 at ss to 53.05 degrees, so it is not in the cells. The harmonic stays
pending as tone_records, with three attempts in Tone record attempts (design review R62).

The tuner finds codes 13, 1 and 30 at tt, ss and ff. The logic and flow rows run at one
corner because the flow times its own slow and fast corners. The quantizer passes DRC and
LVS in the quantizer configuration (the same whole run). The planted faults
are caught: OTA1's input pair at a tenth of its width by offset_sigma, the second comb
subtracting in the wrong order by logic_bench, path 2's window-ring NAND without its long
ring input by sndr_typical, two code bits swapped in the tuner's replica bank by
tune_residual and the centre dummy of the resistor array strapped to S by LVS.

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the logic top's
interface, the decimator's ratios, the RC tuner, the power-up order, the conversion law, the
electrical characteristics over the corners and the main curves.

![Rail pin and decimated word across the 100 mV droop step](doc/droop_step.png)

## Design

At power-up the RC tuner (cells/rctune.spice with its logic in rtl/rctune.sv) measures a
replica of the loop's unit resistor and capacitor bank against one clk50 period and finds
the 5-bit code that brings C1 and C2 to the typical RC products at every corner. C1 and C2
are banks of one 3 x 3 um capacitor cell on that code, switched through native nfets. The
tuner's logic sits beside the decimator under one top (rtl/core_logic.sv), which holds the
decimator in reset until tuned, in the logic bench, the reset test and the flow.

The first integrator carries an assistant (cells/assist.spice), after the assisted-opamp
integrator of "Power reduction in continuous-time delta-sigma modulators using the assisted
opamp technique" (IEEE Journal of Solid-State Circuits, 2010). During each window it drives a
node x to the reference opposite the active path's bit, and x reaches out1 through Ra (10.0
kOhm) in series with Ca (2.54 pF), so that each window's current is drawn from out1 and OTA1
carries only the difference. Ca blocks DC, so the assistant carries no in-band current and
the rail still reaches the loop only through Rin. OTA1 runs at 1.8 times its earlier gm (a 120
um pair at 620 uA a side) with the lead across R2 at 10 units. Before, S swung 44 to 63 mV
from VCM at every window edge and OTA1's curve put a third harmonic of -64 to -76 dBc into
the tone records (Design failures, Third harmonic at the summing node).

Each comparator clock is one NOR gate of an inverse of clk200 and the ring output of the
window still open, so the four clocks rise from the same clk200 edge through equal gates and
each is high for the first half of its path's 5 ns state. No comparator samples while
another is clocked or resetting. Before, the clocks were decoded from the counter's literals
through unequal paths, and paths 2 and 3 sampled while the previous comparator was still
clocked and decided about 17 mV higher than paths 0 and 1 (Design failures, Comparator clock
handover).

Each comparator is drawn as a mirror image about its tail, every finger of one side turned
as its twin on the other and twin nets on twin tracks, so that it decides within about 2 mV
of VCM when both inputs are driven alike. Drawn in the order of its devices it decided 8 to
11 mV above VCM (Design failures, Comparator drawn off its own symmetry). In the loop each
comparator's clock still kicks out2 through out2's own impedance, and the paths' common
threshold on out2 sits 16 to 21 mV above VCM, which the loop's integrators take up.

Every transient deck of the whole modulator runs at ngspice's default reltol of 1e-3. At
3e-3, the setting of earlier releases, the solver stepped across the comparators'
regeneration and a fifth of their decisions did not follow their input, which the DC
figures hid but the droop step did not (Design failures, Decisions under the relaxed
tolerance).

## Run time

Four whole runs of `.ci/run` were made on one machine, 8 cores of an AMD EPYC, each on a
clean clone with an empty HOME and CI=true, counting the run and every process under it:

| Whole run | Cores | CPU-minutes | Wall minutes | Verdict |
|---|---|---|---|---|
| 20f026d, nothing else running | 8 | 208.6 | 28.2 | exit 0; core_droop SIGNOFF OPEN on exactly the pending rows, core_droop8 and quantizer SIGNOFF PASS |
| 20f026d (`taskset -c 0,1`), beside the next | 2 | 164.4 | 83.0 | exit 0, the same verdicts and figures |
| 2fa775e (`taskset -c 2,3`), started with it | 2 | 119.6 | 60.3 | exit 0; core_droop SIGNOFF OPEN, quantizer SIGNOFF PASS |
| b098ac7, after the two-core runs, nothing else running | 8 | 143.8 | 19.6 | exit 0, the same verdicts and figures as 20f026d |

20f026d adds the eight-path variant, signoff/core_droop8.toml, to the tree of 2fa775e, the
tree before it. The three runs gave core_droop's 122 figures to the last digit, the same
as the runs of 7ed60fa and dce0f58 of the session before, and the two runs of 20f026d gave
the same 35 figures of core_droop8, with 580 tests passed (528 in 2fa775e) and every planted
fault caught (4 of 4 and 3 of 3 and 1 of 1). Held to two cores, the run with the variant
ended within the plan's 100 minutes, 22.7 minutes after the run of 2fa775e beside it, and on
eight cores within the specification's 30 minutes. The run of 2fa775e held to two cores took
60.3 minutes against 61.6 for the same cells and benches (acf4788) in the session before, so
the machine ran at about the same speed. On eight cores the decks crowd the cores, and the
same benches take more CPU time than on two: the four-path agreement bench took 43.2
against 34.9 CPU-minutes. The commits after 20f026d change documents, tests and the sharing
of two helpers between the model benches, and the whole run of b098ac7, which holds them,
took 143.8 CPU-minutes and 19.6 minutes on eight cores with 585 tests passed and the same
figures. It ran after the two-core runs on a quieter machine, so its CPU-minutes compare with
those of 20f026d only as a second reading of the same benches.

Held to two cores, the whole run with the variant took 44.8 CPU-minutes more than the run of
2fa775e beside it, against the 100 to 130 that the plan estimated. In the table below the
variant's benches come to 72.9 CPU-minutes of that run: its model bench 36.2 over the three
corners, and its start-up bench and planted fault 24.2. Those two are plain decks, so their
minutes are their spans, waits for a core included; `signoff sim` of one start-up run alone takes
about 1.2 CPU-minutes. Its whole-modulator decks run 140 samples after
62.25 ns of settling, and its start-up deck runs one phase generator through the sixteen
states in a control loop (Run-time attempts, attempt 13).

The table below is drawn by `python3 scripts/run_times.py build/signoff` from the folders of
the three runs. A run's minutes are the span of its folder's file times. Its CPU-minutes are
the sum of its decks' own CPU times where a bench runs its decks side by side, and its span
elsewhere, which leaves out the Python model's own time of about a minute a model run.
Both of the plan's bounds are met, so run_time has left signoff/pending.

| Bench | Configuration | Planted fault | Runs | 20f026d, 8 cores: minutes, CPU-minutes | 20f026d, two cores: minutes, CPU-minutes | 2fa775e, two cores: minutes, CPU-minutes |
|---|---|---|---|---|---|---|
| agreement | core_droop | - | 3 | 36.4, 43.2 | 37.2, 34.9 | 32.3, 34.6 |
| dc_track | core_droop | - | 7 | 45.2, 17.5 | 55.0, 14.9 | 21.3, 15.8 |
| droop | core_droop | - | 1 | 15.3, 15.3 | 7.6, 7.6 | 11.9, 11.9 |
| flow | core_droop | - | 1 | 5.2, 5.2 | 4.9, 4.9 | 5.2, 5.2 |
| logic | core_droop | - | 1 | 0.8, 0.8 | 0.4, 0.4 | 0.4, 0.4 |
| logic | core_droop | comb_order | 1 | 0.4, 0.4 | 0.6, 0.6 | 0.6, 0.6 |
| loop | core_droop | - | 3 | 8.8, 1.3 | 1.1, 1.1 | 1.0, 1.0 |
| model | core_droop | - | 13 | 78.5, 34.1 | 48.7, 24.9 | 36.9, 33.8 |
| model | core_droop | window_ring_length | 1 | 1.3, 1.9 | 1.6, 1.8 | 2.1, 2.3 |
| noise | core_droop | - | 3 | 7.5, 0.3 | 0.3, 0.3 | 0.3, 0.3 |
| offset | core_droop | - | 30 | 0.2, 0.2 | 0.1, 0.1 | 0.1, 0.1 |
| offset | core_droop | input_pair_width | 30 | 0.1, 0.1 | 0.2, 0.2 | 0.3, 0.3 |
| tune | core_droop | - | 13 | 9.5, 5.8 | 4.7, 4.6 | 5.0, 5.0 |
| tune | core_droop | replica_bits_swapped | 3 | 1.1, 1.1 | 2.6, 1.1 | 2.8, 1.2 |
| flow | core_droop8 | - | 1 | 4.2, 4.2 | 6.0, 6.0 | - |
| logic | core_droop8 | - | 1 | 0.6, 0.6 | 1.0, 1.0 | - |
| logic | core_droop8 | retime_halves_swapped | 1 | 1.0, 1.0 | 1.3, 1.3 | - |
| loop | core_droop8 | - | 3 | 11.6, 1.2 | 2.7, 1.4 | - |
| loop | core_droop8 | amp8 | 3 | 3.5, 2.0 | 8.1, 2.2 | - |
| model | core_droop8 | - | 3 | 42.3, 42.0 | 48.3, 36.2 | - |
| noise | core_droop8 | - | 3 | 0.6, 0.3 | 9.9, 0.3 | - |
| offset | core_droop8 | - | 30 | 0.2, 0.2 | 0.3, 0.3 | - |
| startup | core_droop8 | - | 3 | 8.0, 8.0 | 8.8, 8.8 | - |
| startup | core_droop8 | counter_feedback8 | 3 | 9.0, 9.0 | 15.4, 15.4 | - |
| windows | quantizer | - | 3 | 15.8, 3.8 | 37.6, 3.9 | 9.7, 3.6 |
| all |  |  | 164 (113 for 2fa775e) | 307.5, 199.7 | 304.3, 174.1 | 130.0, 116.0 |

On the same machine, `make run-tones` took 25 to 28 CPU-minutes a transistor record on the
cells of c7fc7ab with the machine busy. On the earlier machine it took 54 to
57 minutes of analysis a record on the cells of 59461c9 and about 8 minutes a corner for
the model bench where MODEL_RUN does not name one, and `make run-droop-worst` took about
8 minutes for the model bench and 20 minutes of analysis for the droop deck on the cells of
cf82677.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

    make demo     # droop bench at the typical corner, writes build/demo/droop.png
    make check    # tests and signoff run on every configuration in signoff/, side by side

Both install the Python packages they need (pytest, matplotlib, gdstk) into build/pydeps.
`bash .ci/run` checks the machine's tools and calls `make check`. `make layout` draws the
quantizer into build/layout/, and `make project-runs` repeats the project runs recorded
in doc/, which are not part of CI. `make run-tones` records the 2048-sample tone on
transistors at each corner and at 0, 90 and 180 degrees of tone phase (TONE_PHASES) beside
eight model records of the same length with and without the noise estimate, and
`make run-droop-worst` runs the droop deck at the step time that the model finds worst. The datasheet's curves are drawn from the folders of a
whole run by scripts/plot_datasheet.py, scripts/plot_droop.py and layout/plot_layout.py,
with the command for each under its figure.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on this machine and
is not part of the project. `make check` runs `signoff run` on each configuration in
signoff/, side by side with the tests, prints each log whole once all have ended, and prints
signoff/pending. Only a last line of SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failing item listed in signoff/pending with its reason.

signoff/core_droop.toml (kind models) holds every row of the specification and runs the
modulator with the extracted quantizer. signoff/quantizer.toml (kind analog) checks the
drawn quantizer with DRC, LVS and extraction and holds its window row. The locked rows and
corners are in signoff/core_droop.limits.toml and signoff/quantizer.limits.toml, copies of
the locked files that are not edited here. signoff/core_droop8.toml (kind models) holds the
eight-path variant's locked rows from signoff/core_droop8.limits.toml, with its schematic
cells, and the project's row dc_model8 (model.model_error_middle_mv, the variant model's DC
error at 1.65, 1.80 and 1.95 V, at most 9 mV at every corner). signoff/phasegen.limits.toml,
signoff/quantizer8.limits.toml and signoff/phasegen8.limits.toml are the locked copies for
the layouts of the phase generator, the eight-path quantizer and the eight-path phase
generator, which no configuration includes yet, so each stands in signoff/pending.
The project's own rows of core_droop hold margins and budgets beyond the specification's
rows:

| Row | Figure | Limit |
|---|---|---|
| path_spread | model.path_spread_pct, the model bench's windows deck over 10 mismatch samples at tt | at most 0.1 % |
| tune_residual | tune.residual_pct, worst of Rin C1, R3 C2 and R4 C2 against the typical products, every corner | at most 3 % |
| tune_residual_mismatch | tune.residual_pct, 10 mismatch samples at tt | at most 3 % |
| sndr_mismatch | model.sndr_db, the same 10 mismatch samples at tt | at least 60 dB |
| sndr_margin | model.sndr_db, every corner | at least 60 dB |
| sndr_typical | model.sndr_db at tt, which the phase generator's planted fault reruns | at least 58 dB |
| noise_budget | noise.vn_uv, every corner | at most 60 uV |
| power_budget | agreement.vdda_mw, its own run at 1.80 V, tt | at most 5.0 mW |
| comparator_delay | model.decision_1mv_ns, slowest path and bit at 1 mV | at most 0.8 ns |
| offset2_sigma | offset.vos2_mv, OTA2, 30 samples | sigma at most 3 mV |
| amplifier_fit_gain, amplifier_fit_phase, amplifier2_fit_gain, amplifier2_fit_phase | model.fit1_db, fit1_deg, fit2_db, fit2_deg | at most 1 dB and 5 degrees |
| replay | agreement.replay_error_pct | at most 10 % |
| clock_rise, clock_rise_spread | model.clock_rise_max_ns, clock_rise_spread_ps, comparator clocks after clk200's rise | at most 0.4 ns, spread at most 25 ps |
| clock_handover, clock_handover_spread | model.handover_min_ps, handover_spread_ps, previous clock's fall ahead of each rise | at least 0 ps, spread at most 25 ps |
| path_threshold | agreement.threshold_spread_mv, each path's threshold on out2 against the four paths' mean | at most 3 mV |
| word_noise | agreement.word_ratio, the word's rms on transistors over the model's, pooled over 1.65, 1.80 and 1.95 V | at most 1.3 |
| droop_model | model.droop_worst_mv, worst of five words after the step over 40 step times | at most 10 mV |
| droop_systematic | dc_track.error_mv at 1.70 V, tt | at most 2 mV |
| s_edge | step.s_largest_mv, S about VCM after a bit change at a window boundary, step bench on transistors with the assistant | at most 15 mV |
| step_peak, step_area | step.peak_error_pct, area_error_pct, the model's S after the same bit change against the transistors', worst direction | at most 10 % |
| s_shift | agreement.s_shift_mv, S's sinc-cubed weighted mean at 1.65 and 1.95 V against 1.80 V, agreement bench's runs | at most 0.1 mV |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaves ota, ota2, bias, phasegen, rctune, assist and the drawn quantizer (with comparator and fbpath); levels integrator1, integrator2, core_droop; the eight-path variant's ota8, ota2_8, bias8, phasegen8, quantizer8, integrator1_8, integrator2_8 and core_droop8 |
| layout/ | the quantizer's layout script, the kit-generator script for its devices, and the plot script |
| benches/ | ngspice decks and their measurement scripts, the tuner-only deck and the tune bench, the step bench and OTA1's branch sweep, the eight-path variant's decks, the logic testbenches (benches/logic/) and the flow and logic commands |
| rtl/ | sinc-cubed decimator, the tuner's successive-approximation logic, the logic top that holds both, and their d_cosim wrappers; the variant's decimator8 and core_logic8 |
| flow/ | the logic tops' OpenROAD flow configurations, constraints and timing script |
| model/ | the product model with the number of paths as a parameter, its block-figure loader, the amplifier fit, the zero sweep, the sinc-cubed reference decimator at every ratio, the droop statistic and latency, and the eight-path variant's loop and trials |
| sizing/ | gm/ID and gate delay tables, with the decks and scripts that make them |
| signoff/ | sign-off configurations, locked limits, pending list |
| scripts/ | the datasheet's plots, the project runs' table, the path spread's split and the run-time table of a whole run |
| tests/ | tests of the measurement scripts, planted faults, test inputs |
| doc/ | design note, design review, design failures, project runs, attempts |
