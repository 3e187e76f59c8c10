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
comes at 12.5 MS/s with OSR 128 at ratio 32. Its quantizer is drawn by the same script.

```
 vrail ─ Rin ─┐               ┌─ R2 ─ C1 ─┐         ┌─ R4 ─ C2 ─┐
 vrefn ─ Roff ┼─ S ─[-OTA1+ vcm]──────────┴─ R3 ─ S2 ─[-OTA2+ vcm]─┴─► 4 x StrongARM ─ SR ─► b0..b3
 path k ─ Rf ─┘   far end: vrefn (bit 1) or vrefp (bit 0) in window k, then held at vcm
 assist: x at vrefp (bit 1) or vrefn (bit 0) in window k ─ Ra ─ Ca ─► out1
 clk200 ─► phasegen ─► ck0..3, windows, holds, clk50 ─► decimator ◄─ b0..b3, ratio ─► word[15:0], valid
 rst_n ─► rctune (replica R and C bank, threshold divider, StrongARM) ◄─► tuner logic ─► code[4:0], tuned
```

## Results

Every figure below is from the whole run of `.ci/run` on a clean clone of commit 9e3f4f2
with an empty HOME on eight cores, which ran `signoff run` on
signoff/core_droop.toml, signoff/core_droop8.toml, signoff/quantizer.toml and
signoff/quantizer8.toml side by side. core_droop and core_droop8 ended SIGNOFF OPEN on
exactly the pending rows, and quantizer and quantizer8 SIGNOFF PASS. Every figure of the
four-path table is the same as in the whole run of 912275f held to two cores. The quantizer is
simulated from its extracted layout (Magic, capacitance only)
in every bench that instantiates it, and the amplifiers, the first integrator's assistant,
bias, phase generator and tuner from their schematics with junction areas and estimated wire
loads. Every bench that holds C1 and C2 runs at the code that its own tuner deck finds at its
corner and sample, and the droop bench powers up through the tuner. Noise figures are .noise
estimates, and the SNDR figures come from the model, which takes its parameters from block
simulations at the same corner and carries OTA1 as its two branches with the assistant.
Worst of the runs at each corner.

Each simulation serves one bench. The DC error at 1.65, 1.80 and 1.95 V, the power and S's
mean are read from the agreement bench's own whole-modulator runs, the window gap and the
path spread from the model bench's windows deck, and dc_track runs only where its own rows
need it, at 1.50 and 2.10 V at every corner and at 1.70 V at tt, over 140 samples after its
settling in place of 200. Every whole-modulator deck settles for 123.5 ns before its
samples, and the windows deck takes each path over one window of each of its four counted
frames. Every bench runs the decks that its own figures come from, and no bench reads
another bench's run back or waits for it. The model, agreement and step benches run the loop
deck at their own code alone, and the loop bench at both code ends as well.

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | Source | State |
|---|---|---|---|---|---|---|
| function_tt, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 1.07 | | | extracted quantizer | met |
| function, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 1.07 | 3.36 | 1.11 | extracted quantizer | met |
| dc_error, agreement.transistor_error_mv at 1.65, 1.80 and 1.95 V | at most 9 mV | 1.14 | 3.16 | 0.99 | extracted quantizer, agreement bench's runs | met |
| power, agreement.vdda_mw at 1.80 V | at most 7.5 mW | 4.41 | | | extracted quantizer, agreement bench's run | met |
| droop_step, droop.track_error_mv | at most 10 mV | 4.17 | | | extracted quantizer, tuner and decimator in Verilator, code 13 found at power-up | met |
| noise, noise.vn_uv (.noise estimate) | at most 100 uV | 50.7 | 49.8 | 56.1 | extracted quantizer | met |
| pm_int1, loop.pm1_deg | at least 55 deg | 68.3 | 64.1 | 80.4 | extracted quantizer as load, tuned code | met |
| pm_int2, loop.pm2_deg | at least 55 deg | 67.2 | 66.3 | 69.9 | extracted quantizer as load, tuned code | met |
| offset_sigma, offset.vos_mv, 30 samples | at most 3 mV | 1.11 | | | schematic | met |
| sndr, model.sndr_db | at least 58 dB | 61.15 | 60.69 | 61.05 | model, extracted quantizer | met |
| sndr_stretch, model.sndr_db | at least 62 dB, stretch | 61.15 | 60.69 | 61.05 | model, extracted quantizer | printed |
| agreement, agreement.delta_mv | at most 4 mV | 0.54 | 0.62 | 0.59 | model and extracted quantizer | met |
| logic_bench, logic.failures | 0 | 0 | | | RTL of the decimator at every ratio, the tuner's logic and the logic top, Icarus and Verilator | met |
| logic_reset, logic.reset_unknown | 0 | 0 | | | RTL, Icarus, every ratio code | met |
| flow_drc, flow.violations | 0 | 0 | | | OpenROAD on the logic top, sky130_fd_sc_hd | met |
| flow_setup, flow.setup_slack_ns | at least 0 ns | 0.098 | | | OpenROAD, slow and fast corners, 5 % derate, ratio on a false path | met |
| flow_hold, flow.hold_slack_ns | at least 0 ns | 0.128 | | | OpenROAD, slow and fast corners, 5 % derate | met |
| windows, model.gap_ps on the reference gates' conduction | at least 0 ps | 228.6 | 280.6 | 200.0 | extracted quantizer, model bench's windows deck | met |
| windows_drawn, windows.gap_ps on the reference gates' conduction | at least 0 ps | 228.6 | 280.6 | 200.0 | extracted quantizer, quantizer configuration | met |
| path_spread, model.path_spread_pct, worst of 10 samples | at most 0.1 % | 0.185 | | | extracted quantizer, model bench's windows deck | pending |
| sndr_typical, model.sndr_db | at least 58 dB | 61.15 | | | model, extracted quantizer | met |
| sndr_margin, model.sndr_db | at least 60 dB | 61.15 | 60.69 | 61.05 | model, extracted quantizer | met |
| sndr_mismatch, model.sndr_db, worst of 10 samples | at least 60 dB | 58.78 | | | model, extracted quantizer, each sample at its own code | pending |
| noise_budget, noise.vn_uv | at most 60 uV | 50.7 | 49.8 | 56.1 | extracted quantizer | met |
| power_budget, agreement.vdda_mw at 1.80 V | at most 5.0 mW | 4.41 | | | extracted quantizer, agreement bench's run | met |
| droop_systematic, dc_track.error_mv at 1.70 V | at most 2 mV | 0.92 | | | extracted quantizer | met |
| droop_model, model.droop_worst_mv over 40 step times | at most 10 mV | 5.71 | 7.91 | 4.30 | model with the .noise estimate, extracted quantizer | met |
| comparator_delay, model.decision_1mv_ns | at most 0.8 ns | 0.48 | 0.69 | 0.37 | extracted quantizer, in2 driven through 5 Ohm as VCM is | met |
| clock_rise, model.clock_rise_max_ns | at most 0.4 ns | 0.185 | 0.238 | 0.152 | schematic phase generator, extracted quantizer | met |
| clock_rise_spread, model.clock_rise_spread_ps | at most 25 ps | 1.12 | 1.23 | 0.94 | same | met |
| clock_handover, model.handover_min_ps | at least 0 ps | 2492 | 2497 | 2489 | same | met |
| clock_handover_spread, model.handover_spread_ps | at most 25 ps | 1.15 | 1.20 | 1.12 | same | met |
| path_threshold, agreement.threshold_spread_mv | at most 3 mV | 0.48 | 0.85 | 0.67 | extracted quantizer | met |
| word_noise, agreement.word_ratio | at most 1.3 | 1.01 | 0.79 | 1.16 | model and extracted quantizer | met |
| offset2_sigma, offset.vos2_mv, 30 samples | at most 3 mV | 2.01 | | | schematic | met |
| amplifier fits, model.fit1_db, fit1_deg; fit2_db, fit2_deg | at most 1 dB, 5 deg | 0.45, 1.61; 0.78, 4.07 | 0.35, 1.87; 0.77, 4.25 | 0.50, 2.18; 0.64, 3.01 | model from the loop deck | met |
| replay, agreement.replay_error_pct | at most 10 % | 7.0 | 8.1 | 9.0 | model and extracted quantizer | met |
| tune_residual, tune.residual_pct | at most 3 % | 0.00 | 0.89 | 1.38 | tuner's schematic, then the loop's passives at the code | met |
| tune_residual_mismatch, tune.residual_pct, worst of 10 samples | at most 3 % | 0.67 | | | tuner's schematic, then the loop's passives at the code | met |
| s_edge, step.s_largest_mv | at most 15 mV | 8.15 | 7.11 | 10.52 | step bench, extracted quantizer, phase generator, both integrators and the assistant | met |
| step_peak, step.peak_error_pct | at most 10 % | 2.0 | 5.3 | 15.9 | model and step bench | pending |
| step_area, step.area_error_pct | at most 10 % | 19.2 | 70.2 | 14.3 | model and step bench | pending |
| s_shift, agreement.s_shift_mv | at most 0.1 mV | 0.0021 | 0.0030 | 0.0086 | extracted quantizer, agreement bench's runs | met |

The eight-path variant, signoff/core_droop8.toml, ends SIGNOFF OPEN on exactly its
pending rows in the same whole run of 9e3f4f2, and quantizer8.toml SIGNOFF PASS. Every
variant bench simulates the extracted quantizer8, and its other cells are schematics with
junction areas and estimated wire loads, phasegen8's ring nets those of a ring closed as a
loop. Its SNDR and its model's DC error come from its model at each corner's block figures,
which carries ota8 as its two branches from its own branch sweep and divides each path's
charge by that path's own Rf, and every bench that holds C1 and C2 runs at its own tuner
deck's code (13, 1 and 30).

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | Source | State |
|---|---|---|---|---|---|---|
| function8_tt, model.transistor_error_mv at 1.50 and 2.10 V | at most 15 mV | 7.01 | | | extracted quantizer8, model bench's runs | met |
| function8, model.transistor_error_mv at 1.50 and 2.10 V | at most 15 mV | 7.01 | 6.36 | 6.65 | extracted quantizer8, model bench's runs | met |
| agreement8, model.delta_mv | at most 4 mV | 0.97 | 2.98 | 1.07 | model and extracted quantizer8 | met |
| windows8, model.gap_ps | at least 0 ps | 152.8 | 198.7 | 120.6 | extracted quantizer8, windows deck | met |
| windows8_drawn, windows.gap_ps (quantizer8.toml) | at least 0 ps | 152.8 | 198.7 | 120.6 | extracted quantizer8, windows bench | met |
| power8, model.vdda_mw, larger of 1.50 and 2.10 V | at most 7.5 mW | 6.17 | | | extracted quantizer8 | met |
| sndr8, model.sndr_db at OSR 128 | at least 58 dB | 64.63 | 64.40 | 63.57 | model, extracted quantizer8 | met |
| noise8, noise.vn_uv (.noise estimate) | at most 100 uV | 70.2 | 68.3 | 77.9 | extracted quantizer8 | met |
| pm8_int1, loop.pm1_deg | at least 55 deg | 66.9 | 63.3 | 80.3 | extracted quantizer8, tuned code | met |
| pm8_int2, loop.pm2_deg | at least 55 deg | 58.8 | 60.0 | 59.4 | extracted quantizer8, tuned code | met |
| offset8_sigma, offset.vos_mv, 30 samples | at most 3 mV | 0.93 | | | schematic | met |
| startup8, startup.stuck_states | 0 | 0 | 0 | 0 | schematic counter and window register | met |
| logic8_bench, logic.failures | 0 | 0 | | | RTL, Icarus and Verilator | met |
| logic8_reset, logic.reset_unknown | 0 | 0 | | | RTL, Icarus | met |
| flow8_drc, flow.violations | 0 | 0 | | | OpenROAD on sky130_fd_sc_hd | met |
| flow8_setup, flow.setup_slack_ns | at least 0 ns | 0.107 | | | OpenROAD, slow and fast corners | met |
| flow8_hold, flow.hold_slack_ns | at least 0 ns | 0.177 | | | OpenROAD, slow and fast corners | met |
| dc_model8, model.model_error_middle_mv at 1.65, 1.80 and 1.95 V (project) | at most 9 mV | 5.16 | 6.87 | 4.48 | model, extracted quantizer8 | met |
| offset2_8_sigma, offset.vos2_mv, 30 samples (project) | at most 3 mV | 2.74 | | | schematic | met |
| hold_overlap8, model.hold_overlap_ps, worst path (project) | at most 10 ps | 0 | 0 | 0 | extracted quantizer8, windows deck | met |
| droop8_model, model.droop_worst_mv at ratio 16 over 40 step times (project) | at most 10 mV | 7.67 | 15.72 | 9.13 | model with the .noise estimate, extracted quantizer8 | pending |
| sndr8_mismatch, model.sndr_db at OSR 128, 3 samples (project) | at least 62 dB | 59.55 to 63.19 | | | model, extracted quantizer8 | pending |
| path_spread8, model.path_spread_pct, 3 samples (project) | at most 0.043 % | 0.235 to 0.252 | | | extracted quantizer8, windows deck | pending |

The variant's second zero was chosen again on its own block figures of the three corners at
once: R4 C2 is 1.77 T (T = 2.5 ns) with a lead of 14 units in place of 1.2 T with 16 units,
and R2 C1 stays at 2.0 T (design note, Eight-path loop coefficients). sndr8 rose from 63.87,
63.30 and 62.91 dB to 64.63, 64.40 and 63.57 dB at tt, ss and ff, short of the 64 dB aim at ff
(sndr8_margin in signoff/pending), and the SNDR at OSR 64 (ratio 16, 25 MS/s) from 52.90,
51.00 and 51.59 dB to 56.22, 54.29 and 55.48 dB. On transistors the new zero did not pay:
three 2048-sample tone records at tt read 63.22 to 65.37 dB of SQNR and -64.7 to -72.4 dBc,
none within the noiseless model's spread and about 2 dB of SNDR below the records at 1.2 T, so
tone_records8 is pending. The zero stays because 1.2 T with the model's own Rf reads agreement8
at 4.13 mV at ss (Project runs, Variant at R4 C2 of 1.77 T). The model now divides each path's charge by
its own Rf, which the passives deck reads with the window held open, so the mismatch samples
see the Rf part of the path spread and read 59.55, 63.19 and 62.86 dB at OSR 128 against
62.02, 63.24 and 61.9986 dB before. The three samples read a path spread of 0.235 to 0.252 %,
of which the edge part is 4.0 to 6.2 ps of window width and the Rf part 0.10 to 0.13 %,
against the 0.043 % at which the variant model loses 1 dB (Variant mismatch attempts).

Extracted, a window delivers about 2.3 % more charge than on the schematic (D of 0.984 and
0.998 at tt), so the transistors read a gain error of about -17 mV/V (+3.71 and -7.01 mV at
1.50 and 2.10 V at tt). A part of a unit in parallel with Rin and Roff restored the full scale
within 0.19 % at tt, but at ss the transistors then settled within the whole-modulator deck's
record only after 160 to 410 ns and agreement8 read 6.7 to 7.8 mV, so it was taken back and D
stays pending as window_charge8 (Variant window charge attempts). An assistant on the first
integrator, as the four-path core has, halved S's swing at the window edges but raised the
transistors' third harmonic at tt from about -79 to -69 dBc, so it is not placed in core_droop8
(Tone record attempts, Eight-path variant).

At ratio 16 the variant's model reads a worst word of 7.67, 15.72 and 9.13 mV after the droop
step over 40 step times at tt, ss and ff, against droop8_model's 10 mV, because its words
scatter by about 4.6 mV rms at OSR 64. The statistic takes about 0.4 CPU-seconds of the model
bench a corner. `make run-droop8` runs the droop deck of the whole variant on transistors
with core_logic8 co-simulated in Verilator at ratio 16 (Project runs, Variant droop at ratio
16). The startup8 deck simulates phasegen8's own counter, window register and register clock,
which cells/phasegen8.spice holds as subcircuits in its devices' order, in place of the whole
generator with its path loads, because the counter's next state depends on nothing else; it
reads the same figures in about a third of the time.

The planted faults of the variant are caught: the counter's correcting term left out by
startup8, OTA2's pair drawn ten times wide by pm8_int2, the two retimed halves swapped into
the decimator by logic8_bench, and a dummy of quantizer8's array strapped to a far end by
LVS.

The rows in the pending state, and why they are not met, are in signoff/pending and in the
datasheet. Every row of the specification is met. The four-path
loop's zeros were chosen again on the model with every corner's block figures at once:
R2 C1 is 1.5 T and R4 C2 0.9 T at the tuner's code, with leads of 12 and 11 units (design
note, Loop coefficients on the real blocks). The model's SNDR reads 61.15, 60.69 and
61.05 dB at tt, ss and ff against 59.21, 59.61 and 59.19 dB in the run of 6f30960, so
sndr_margin is met at every corner, and 58.78 to 61.35 dB over the ten mismatch samples,
where the two samples below 60 dB carry the largest window parts of the path spread (7.6 and
8.3 ps). The transistors' droop step reads 4.17 mV at tt against 3.19 mV. The phase
generator's ring nets carry wire estimates equal on every path. The model's assisted step
reads S's peak 2.0 to 15.9 % and its area 14.3 to 70.2 % from the transistors', both
pending (Step agreement attempts).

The model bench also prints the SNDR at the OSR of each decimator ratio, the word's rms
noise at each ratio and the time the word takes to come within 10 mV of the rail after the
droop step (datasheet, Decimator ratios). At tt it reads 47.00, 61.15 and 70.19 dB at OSR
32, 64 and 128, and the model's worst of eight step phases is 287.5 ns at ratio 16. The
transistors' droop step is shown in the plot below.

The SNDR rows are judged on the model. `make run-tones` holds 2048-sample tone records on
transistors, at 0, 90 and 180 degrees of tone phase a corner, against the model's eight
records of the same length without the noise estimate, because ngspice's devices are silent
in a transient, and gives each record's SNDR as that SQNR with the corner's .noise estimate
added. It was run on the cells of 912275f, the tree of the whole run above (Project runs,
Tone records on the new zeros):

| Corner | Transistors' SQNR at 0 / 90 / 180 degrees (dB) | With the noise estimate (dB) | Third harmonic (dBc) | Model without the noise estimate, least / median / largest (dB) | Noise over the model's, third harmonic, averaged in power |
|---|---|---|---|---|---|
| tt_1v80_27c | 64.75 / 62.33 / 62.84 | 63.49 / 61.57 / 61.99 | -79.3 / -82.0 / -83.8 | 57.86 / 60.42 / 63.91 | -2.70 dB, -81.3 dBc |
| ss_1v71_0c | 64.12 / 62.86 / 61.36 | 63.05 / 62.03 / 60.76 | -77.5 / -84.7 / -79.9 | 57.83 / 60.81 / 63.61 | -2.42 dB, -79.8 dBc |
| ff_1v89_100c | 63.55 / 59.47 / 61.22 | 62.37 / 58.97 / 60.49 | -79.1 / -81.7 / -76.4 | 58.16 / 62.20 / 66.12 | +0.01 dB, -78.5 dBc |

Seven of the nine records lie within the noiseless model's spread and two above it, so on
the new zeros the model is the pessimistic side at tt and ss. The targets are the
transistors' third harmonic averaged in power at most -80 dBc and their in-band noise within
1.5 dB of the model's. tt meets the first and ss and ff miss it by 0.2 and 1.5 dB, and tt
and ss miss the second with the transistors 2.4 to 2.7 dB quieter than the model, so
tone_records stays pending with six attempts in Tone record attempts. On the cells of
cbe1b56 the records read -77.7, -82.2 and -81.4 dBc and +0.76, -0.51 and +2.33 dB. The
model's own third harmonic reads -90.6 to -99.5 dBc, and its row waits as model_hd3 until it
follows the transistors' records (design review R70).

The tuner finds codes 13, 1 and 30 at tt, ss and ff. The logic and flow rows run at one
corner because the flow times its own slow and fast corners. The quantizer passes DRC and
LVS in the quantizer configuration, and quantizer8 in its own (the same whole run). The planted faults
are caught: OTA1's input pair at a tenth of its width by offset_sigma, the second comb
subtracting in the wrong order by logic_bench, path 2's window-ring NAND without its long
ring input by sndr_typical, two code bits swapped in the tuner's replica bank by
tune_residual, the assistant's references swapped by s_edge and the centre dummy of the
resistor array strapped to S by LVS.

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

Two whole runs of `.ci/run` were made side by side on one machine, 8 cores of an AMD EPYC,
each on a clean clone with an empty HOME and CI=true, held to two cores of its own, counting
the run and every process under it, with `make run-tones8` held to three other cores and
`make run-droop8` to one more for their first 50 minutes, and one whole run on all eight
cores before them with nothing else running:

| Whole run | Cores | CPU-minutes | Wall minutes | Verdict |
|---|---|---|---|---|
| 9e3f4f2 (`taskset -c 0,1`) | 2 | 159.5 | 80.7 | exit 0; core_droop and core_droop8 SIGNOFF OPEN on exactly the pending rows, quantizer and quantizer8 SIGNOFF PASS; 739 tests |
| 5151088 (`taskset -c 2,3`), started with it | 2 | 163.1 | 82.4 | exit 0; the same verdicts on its own pending rows; 700 tests |
| 9e3f4f2, all 8 cores, nothing else running, before the pair | 8 | 161.9 | 22.4 | exit 0; the same verdicts, every planted fault caught, and every row's figure at every corner and sample the same as in its two-core run |

9e3f4f2 adds to the variant's model bench its own branch sweep of ota8, a passives deck that
reads each path's Rf with the window held open (about 11 CPU-seconds a run) and the droop
statistic at ratio 16 (about 0.4 CPU-seconds a corner). It pays for them with the startup8
deck on the counter alone, whose bench and planted fault took 7.9 CPU-minutes together in place
of 18.7 beside it (Run-time attempts, attempt 16). Held to two cores it took 80.7 minutes and
3.6 fewer CPU-minutes than 5151088 beside it, so the bound of 100 minutes on two cores is met by
19.3 minutes, and on eight cores it took 22.4 minutes against the specification's 30. No
eight-core run of 5151088 was made on this machine today. This machine ran faster than in the
runs of 912275f, whose two-core run took 98.4 minutes and 194.6 CPU-minutes, so runs are
compared only side by side.

On 2026-12-24 two more whole runs were made side by side on an 8-core AMD EPYC, each on a
clean clone with an empty HOME and CI=true, held to two cores of its own, with nothing else
running: ecf17a5 (`taskset -c 0,1`), whose code is that of 9e3f4f2, took 141.7 wall minutes
and 281.1 CPU-minutes, and 38eab85 (`taskset -c 2,3`), the tree before it, took 142.5 and
282.6. Both exited 0 with the verdicts of the table above, and every entry of their sign-off
reports but the checks' seconds and the drawn GDS files' hashes is the same. On that day's
machine both miss the 100-minute bound and CI's two hours alike: most benches took 1.4 to 2.2
times their CPU time in the runs above. Afterwards 9902391, with the same code, took 44.0 wall
minutes and 313.6 CPU-minutes on all eight cores with nothing else running (exit 0, the same
verdicts), over the specification's 30; no eight-core run of 38eab85 was made that day.

The table below is drawn from the folders of both two-core runs by `scripts/run_times.py`.
A run's minutes are the span of its folder's file times. Its CPU-minutes are the sum of its
decks' own CPU times where a bench runs its decks side by side, and its span elsewhere, which
leaves out the Python model's own time.

| Bench | Configuration | Planted fault | Runs | 9e3f4f2, two cores: minutes, CPU-minutes | 5151088, two cores: minutes, CPU-minutes |
|---|---|---|---|---|---|
| agreement | core_droop | - | 3 | 41.8, 24.2 | 37.3, 22.6 |
| dc_track | core_droop | - | 7 | 48.7, 11.0 | 34.9, 11.6 |
| droop | core_droop | - | 1 | 13.4, 13.4 | 12.5, 12.5 |
| flow | core_droop | - | 1 | 4.3, 4.3 | 5.1, 5.1 |
| logic | core_droop | - | 1 | 0.4, 0.4 | 1.0, 1.0 |
| logic | core_droop | comb_order | 1 | 0.5, 0.5 | 0.6, 0.6 |
| loop | core_droop | - | 3 | 1.1, 1.0 | 2.2, 1.2 |
| model | core_droop | - | 13 | 33.8, 20.3 | 53.9, 20.3 |
| model | core_droop | window_ring_length | 1 | 1.4, 1.6 | 1.4, 1.6 |
| noise | core_droop | - | 3 | 0.6, 0.3 | 0.6, 0.3 |
| offset | core_droop | - | 30 | 0.1, 0.1 | 0.3, 0.3 |
| offset | core_droop | input_pair_width | 30 | 0.3, 0.3 | 0.3, 0.3 |
| step | core_droop | - | 3 | 2.9, 3.1 | 3.1, 3.2 |
| step | core_droop | assist_references_swapped | 3 | 3.1, 3.0 | 3.1, 2.9 |
| tune | core_droop | - | 13 | 4.5, 4.4 | 4.6, 4.6 |
| tune | core_droop | replica_bits_swapped | 3 | 2.9, 1.1 | 2.5, 1.1 |
| flow | core_droop8 | - | 1 | 4.7, 4.7 | 4.8, 4.8 |
| logic | core_droop8 | - | 1 | 0.8, 0.8 | 0.6, 0.6 |
| logic | core_droop8 | retime_halves_swapped | 1 | 1.0, 1.0 | 1.0, 1.0 |
| loop | core_droop8 | - | 3 | 8.5, 1.4 | 10.6, 1.6 |
| loop | core_droop8 | amp8 | 3 | 10.0, 2.2 | 7.8, 2.2 |
| model | core_droop8 | - | 6 | 87.7, 48.2 | 80.1, 46.2 |
| noise | core_droop8 | - | 3 | 3.9, 0.4 | 1.0, 0.4 |
| offset | core_droop8 | - | 30 | 0.2, 0.2 | 0.2, 0.2 |
| startup | core_droop8 | - | 3 | 2.2, 2.2 | 6.4, 6.4 |
| startup | core_droop8 | counter_feedback8 | 3 | 5.7, 5.7 | 12.3, 12.3 |
| windows | quantizer | - | 3 | 31.4, 2.9 | 43.8, 2.6 |
| windows | quantizer8 | - | 3 | 29.7, 8.0 | 49.1, 8.5 |
| all |  | - | 176 | 345.6, 166.8 | 381.0, 175.8 |

Beside the two-core runs of 9e3f4f2 a 2048-sample transistor record of the variant (`make
run-tones8`) took about 42 minutes on one core, and its droop run (`make run-droop8`) 24 minutes.
On the machine of 912275f `make run-tones` took 19.5 to 23.5 CPU-minutes a transistor record on the
cells of 912275f, held to four cores beside the two-core runs. On the earlier machine it took
54 to 57 minutes of analysis a record on the cells of 59461c9 and about 8 minutes a corner for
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
`make run-droop-worst` runs the droop deck at the step time that the model finds worst.
`make run-tones8` records the eight-path variant's 2048-sample tones in the same way
(TONE8_CORNERS, TONE8_PHASES) beside its model's records, and `make run-step8` runs the variant's step bench
at every corner, with the trial assistant and without it. `make run-droop8` runs the variant's droop deck on
transistors at tt (R2_8_L and R4_8_L set the zeros' drawn lengths on a copy of the tree). The datasheet's curves are drawn from the folders of a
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
eight-path variant's locked rows from signoff/core_droop8.limits.toml with the extracted
quantizer8 and the variant's other cells as schematics, and the project's rows of the
variant below. signoff/quantizer8.toml (kind analog) checks the drawn quantizer8 and holds
its locked row windows8_drawn from signoff/quantizer8.limits.toml. signoff/phasegen.limits.toml and signoff/phasegen8.limits.toml are the locked copies for
the layouts of the two phase generators, which no configuration includes yet, so each stands
in signoff/pending.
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

The project's own rows of core_droop8:

| Row | Figure | Limit |
|---|---|---|
| dc_model8 | model.model_error_middle_mv, the variant model's DC error at 1.65, 1.80 and 1.95 V, every corner | at most 9 mV |
| sndr8_mismatch | model.sndr_db at OSR 128, 3 mismatch samples at tt, each at its own tuner code | at least 62 dB |
| path_spread8 | model.path_spread_pct, the same 3 samples, the spread at which the variant model loses 1 dB at OSR 128 (scripts/spread_sweep8.py) | at most 0.043 % |
| offset2_8_sigma | offset.vos2_mv, OTA2_8, 30 samples | sigma at most 3 mV |
| hold_overlap8 | model.hold_overlap_ps, worst path's time with its hold and reference gates both above 1 %, every corner | at most 10 ps |

CI runs three of the variant's mismatch samples, the fewest that the run-time bounds allow,
and `make run-mismatch8` runs ten and writes their table to build/runs/mismatch8.md.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaves ota, ota2, bias, phasegen, rctune, assist and the drawn quantizer (with comparator and fbpath); levels integrator1, integrator2, core_droop; the eight-path variant's ota8, ota2_8, bias8, phasegen8, quantizer8, integrator1_8, integrator2_8 and core_droop8, and assist8, a trial assistant that only the variant's step deck places |
| layout/ | the quantizers' layout script, which draws the four-path and the eight-path array from the path count, the kit-generator script for their devices, and the plot script |
| benches/ | ngspice decks and their measurement scripts, the tuner-only deck and the tune bench, the step bench and OTA1's branch sweep, the eight-path variant's decks, the logic testbenches (benches/logic/) and the flow and logic commands |
| rtl/ | sinc-cubed decimator, the tuner's successive-approximation logic, the logic top that holds both, and their d_cosim wrappers; the variant's decimator8 and core_logic8 |
| flow/ | the logic tops' OpenROAD flow configurations, constraints and timing script |
| model/ | the product model with the number of paths as a parameter and its event loop and sub-step kernel in C, its block-figure loader, the amplifier fit, the zero sweep, the sinc-cubed reference decimator at every ratio, the droop statistic and latency, and the eight-path variant's loop and trials |
| sizing/ | gm/ID and gate delay tables, with the decks and scripts that make them |
| signoff/ | sign-off configurations, locked limits, pending list |
| scripts/ | the datasheet's plots, the project runs' table, the path spread's split and the run-time table of a whole run |
| tests/ | tests of the measurement scripts, planted faults, test inputs |
| doc/ | design note, design review, design failures, project runs, attempts |
