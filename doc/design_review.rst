Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements
and the architecture. They worked concrete cases by hand and with small behavioural loop models,
and simulated no circuit. Each finding below was fixed in the architecture. The last two columns
name the bench, test or run that covers the finding and where it stands in this tree.
R12 to R21 come from simulations of the first circuit and a second reading of the plan. R22 to
R33 come from a whole run of the drawn core with the model, copies of its decks with more
probes, the model with one non-ideality removed at a time, a second whole run on another
machine, and a reading of the revised plan with copies of the loop and noise decks at lower
impedances. R34 to R38 come from a whole run of the loop redesign and its model rerun with one
change at a time, and R39 to R43 from a reading of the plan for the RC tuning by hand and small
scripts. R44 comes from copies of the dc_track and droop decks with the loop's inner nodes saved.
R49 comes from the dc_track bits of the whole run of 3a94aab read path by path and through the
decimator's filter, R50 to R54 from a reading of the revised plan with small scripts on that
run's folders, and R55 from a 2048-sample tone record on transistors at each corner.
R56 comes from copies of the delay deck on the extracted quantizer with in2 on a slow ramp.
R57 to R61 come from a reading of the revised plan, the locked rows and the benches they
name, by hand calculation and without simulation, after a whole run of 02696c3. R62 comes
from tone records on transistors at other phases beside the model's records with and
without the noise estimate. R63 to R67 come from a reading of the plan for the eight-path
variant, its locked rows and the study's cells and benches, by hand calculation and without
simulation, after a whole run of 326446b. R68 comes from a whole run of 326446b held to two
cores by taskset. R69 to R73 come from a reading of the revised plan for the first
integrator's window current and the variant's second step, and of the cells it names, by
hand calculation and without simulation, after a whole run of 0463760. R74 to R78 come from
a reading of the plan revised for the SNDR's margin over mismatch, with the specification and a
model study of the SQNR's loss on the tt figures, after a whole run of 50fe4b8.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - Charge left on the far end of Rf (about 15 fF) drains into S after the window
       closes, adds 4 to 9 % to each window's charge and moves the full scale to about
       1.09 V.
     - blocker
     - A third transmission gate dumps the far end to VCM for 1 to 2.5 ns after the
       window, break-before-make, then leaves it open. D is the charge delivered into S.
     - windows bench (charge of every window for each bit against 0.6 V x T/Rf) and
       dc_track at 1.50, 1.65, 1.95 and 2.10 V. Both run. The far end is now held at VCM
       between windows, and the window charge is 0.966 to 0.972 of its ideal value at tt on
       the schematic. dc_track runs on the extracted quantizer.
   * - R2
     - A one-sample pulse delayed by half a sample and the R2 zero alone cannot give a
       second-order noise transfer; SNDR falls to 57.7 dB at the slow corner.
     - major
     - R4 in series with C2 adds the second zero; R2 C1 and R4 C2 are set by the
       behavioural loop; t_w - t_pg is bounded to 0.2 ns.
     - model bench, which prints the SQNR with the noise estimate off and both
       integrator swings at x = 0.8 from each corner's block figures, and model/choose.py.
       Run at every corner. With the amplifiers' excess delay the zeros are 1.8 T and 1.2 T
       (Design failures, loop limit cycle). The transistor transient at x = 0.8 is
       dc_track at 2.10 V, run at every corner for the function row.
   * - R3
     - With one window held open the DC current into S is 10 to 41 uA, so both amplifiers
       rail in the operating point and .noise and AC loop gain are meaningless.
     - blocker
     - The noise bench holds two windows open, one to each reference. The noise and loop
       benches give C1 and C2 a bench-only 1 MOhm res_high_po.
     - noise and loop decks print v(s) - vcm, out1 and out2 and give no figure unless the
       operating point is valid. In place. A copy of each deck without the DC paths gave no
       figure when it was run during the first design.
   * - R4
     - Gaps of 50 to 250 ps move D from 0.990 to 0.950 and the DC budget to 9.3 mV.
     - major
     - Gap about 120 ps at tt and 90 to 190 ps over the corners with matched gating
       delays; VREFP and VREFN on-times within 0.3 %.
     - windows bench (least and largest gap, D for each reference) at every corner,
       dc_track at 1.65 and 1.95 V at ss_1v71_0c. Run. Superseded by R15.
   * - R5
     - The fbpath gate falls up to 94 ps later than it rises, so a 50 ps gap at the phase
       generator becomes an overlap at the switches. A 4-frame bench misses it.
     - major
     - gap_ps is measured on the four Rf currents (open above 1 % of the on-value).
     - windows deck at every corner, with a forced bit sequence that gives every boundary
       all four bit pairs whatever state the counter starts in. The gap is taken on the
       reference-pin currents (R12). The deck now holds six frames and the window that
       closes them, two frames for settling and four counted, in place of eight, so that
       each path is counted over one window of every counted frame (Run-time attempts,
       attempt 9). Its gaps are those of the eight-frame deck to 0.002 ps at every corner
       and sample, and a test reads the four bit pairs at every boundary from the deck's
       own bits. Run.
   * - R6
     - OTA1 sinks sized for swing alone give 102 uV rms of noise at ff_1v89_100c with
       flicker included.
     - major
     - A flicker line for each device group in the noise budget; OTA1 sinks have L of
       4 um or more.
     - noise bench at every corner, with each device group's share. Run at every corner
       with the shares printed. OTA1's sinks have L = 6 um. With the far ends held at VCM
       the noise rose to 76 to 86 uV rms (.noise estimate), within the row.
   * - R7
     - R2 and the S node capacitance make a pole near 318 MHz; the first loop has 48 to
       53 degrees of margin.
     - major
     - A lead capacitor across R2; a GBW window of about 350 to 900 MHz at every corner;
       40 dB of loaded gain.
     - loop bench at every corner with the offset-sized input pair and the S wire load.
       Run at every corner, and both rows are met.
   * - R8
     - The droop row had no budget; quantization peaks and 5 mV of systematic error
       approach 10 mV.
     - major
     - Word peak error at most 4 mV and systematic error at 1.70 V at most 4 mV; rail
       from a 1 Ohm source, error taken against the vrail pin.
     - droop bench; dc_track at 1.70 V at tt as a project run (Project runs). Both run.
       With the zeros moved for the loop's excess delay the droop row is met on the
       extracted quantizer (Droop step attempts).
   * - R9
     - VREFN sinks 45 uA plus pulses, and each Ohm of source impedance costs about 0.1 mV.
     - minor
     - References come from 5 Ohm sources; a budget line for the drop.
     - every bench feeds the references through 5 Ohm (benches/sources.spice); the
       10-times run at 1.65 and 1.80 V is a project run (Project runs). Run. The slope is
       0.084 and 0.120 mV per Ohm on the cells of 27a4c77.
   * - R10
     - The rows imply about 75 ngspice runs, not 30.
     - major
     - The model bench is separate from agreement, and no planted fault reruns
       dc_track; dc_track is settling plus 2 us.
     - CPU time of every bench, recorded in the README from the run folders of a whole
       run. Superseded by R19.
   * - R11
     - VREFP on the PMOS drain forward-biases the VDDA well if the reference comes up
       first.
     - minor
     - The datasheet states the power-up order, VDDA first.
     - start-up transient ramping VDDA with the clock running, a project run (Project
       runs). Run on the cells of 27a4c77. No reference rises above VDDA in the stated
       order, and the largest 20 ns pin current before the references are up is 72 uA. The
       datasheet states the order. On the banked loop with the tuner (cells of 7fd0fa0) no
       reference rises above VDDA either, and the largest 20 ns mean before the references
       are up is 250 uA into VREFP. The tuner's divider lies across the references, and the
       run does not separate its share (Project runs, Start-up on the banked loop). On the
       cells of 38eab85 no reference rises above VDDA, the largest 20 ns mean before the
       references are up is 277 uA into VREFN, and the bits' sliding mean is within 30 mV
       of the rail from 978.5 ns (Project runs, Start-up on the cells of 38eab85).
   * - R12
     - The windows bench took a window from the Rf current at S. S moves by -47 to +36 mV
       at each window edge, so a dumped far end keeps every Rf above 1 % of its
       on-current and the bench read -4991 ps, while the reference-gate currents of the
       same windows had a 230 to 250 ps gap.
     - major
     - A window is open while its path draws current from VREFP or VREFN above 1 % of
       its on-value. The Rf current outside the window is printed apart as tail charge.
     - windows bench on the reference-pin currents, with the tail charge printed apart,
       and a post-script test in which two overlapping pulses must fail. Met on the
       schematic at every corner (54 to 100 ps). On the extracted quantizer the
       reference gates' drain-source coupling makes it read -677 to -1066 ps, pending
       (Extracted window gap attempts).
   * - R13
     - Each far end carried about 160 fF of reference and dump gate junctions. The
       reference supplied 274 fC a window against 125 fC into S, and D was 0.916 and
       0.928 against 0.972.
     - major
     - Reference gates of about 300 Ohm, folded into the unit counts, at most 50 fF on each
       far end, and D re-centred on the charge delivered at tt.
     - windows bench prints the reference charge, the charge into S and D for each reference.
       Gates of 322 and 283 Ohm, 28 fF on the schematic far end and about 31 fF of
       extracted wiring. D is 0.946 to 0.957 (VREFP) and 0.964 to 0.970 (VREFN) on the
       extracted quantizer over the corners.
   * - R14
     - Path charges with a four-periodic error fold the shaped noise at fs/4 and fs/2 into
       the band. With Rf errors of 0.18 % rms the behavioural loop falls from 64.3 dB to
       59.1 to 62.5 dB, and the SNDR row ran with four equal paths.
     - blocker
     - Path spread at most 0.1 % rms over mismatch samples, Rf and window width together,
       with resistor units sized for it. The model takes each path's charge from the
       mismatch samples and reports the worst.
     - path-spread row with 10 mismatch samples at tt on the extracted quantizer, and the
       model's SNDR over samples. The path-spread row runs and misses, 0.211 % worst,
       after three recorded attempts (Path spread attempts). The model bench takes each path's charge, start, width and lag from
       the windows deck, and the project row sndr_mismatch holds each of 5 mismatch
       samples at tt to 58 dB.
   * - R15
     - A window lasts the period less the gap. A 240 ps gap at tt becomes about 380 ps at
       ss_1v71_0c and 180 ps at ff_1v89_100c, which moves D by -2.9 and +1.3 % and the
       DC error at 1.65 and 1.95 V to 9.2 mV at the slow corner.
     - major
     - Gap about 80 ps at tt and within 50 ps of that at every corner, so D stays within
       1 % of its tt value.
     - windows bench at every corner. On the schematic the gap is 75, 100 and 54 ps (tt, ss,
       ff), and on the extracted quantizer D moves by at most 0.7 % from tt. dc_error is
       met at every corner on the extracted quantizer.
   * - R16
     - Through the noise bench's 1 MOhm DC paths out2 moves about 10 mV for each nA into
       S. With 300 Ohm gates the VREFN gate gains about 36 Ohm against the VREFP gate at
       1.71 V, out2 passes 1.3 V and the noise deck gives no figure at ss.
     - major
     - The noise deck trims the rail from its first operating point in one linear step and
       prints the trim before .noise.
     - the noise deck prints its trim, -0.29 to -0.73 mV, and the row is met at every
       corner.
   * - R17
     - The four paths shared one VREFP and one VREFN pin, the extracted netlist renumbers
       devices, and a layout-fault run probes only top-cell labels, so windows_drawn could
       not run on the extracted quantizer.
     - major
     - Reference pins for each path (vrefp0 to vrefp3, vrefn0 to vrefn3), joined in
       core_droop with a wire estimate, and a top-cell label on every probed net.
     - the quantizer has pins vrefp0 to vrefp3, vrefn0 to vrefn3 and vroff, and labels
       on far0 to far3, rf0_6 to rf3_6 and s. windows_drawn runs on the extracted
       quantizer and misses (R12). The planted layout fault is caught by LVS.
   * - R18
     - The kit's cell model gives res_high_po 1.7 times the body mismatch of the sign-off
       models, and the body capacitance makes the current at S lag the reference gate.
       Units sized for one coefficient can miss the path budget under the other, and the
       lag is extra loop delay.
     - major
     - Units sized for the sign-off coefficient with margin toward the cell model's. The
       windows bench prints the lag, and every resistor is halved if the lag costs more
       than 1 dB.
     - resistor units of 2.85 x 28.0 um. The windows bench prints the lag, 0.34 to 0.53 ns on
       the schematic and 0.40 to 0.55 ns on the extracted quantizer. Units of 5.73 um,
       with 1.2 to 1.7 ns of lag, made the loop limit-cycle and were dropped. The model
       carries each path's lag as a first-order delay of its current at S, and its SNDR
       with the lag is the sndr row at every corner.
   * - R19
     - KLU and 1 us of weighting alone leave dc_track at 6 to 8 minutes a run and droop at
       20, and a whole run at 230 to 280 CPU-minutes, over two hours on two cores.
     - major
     - Fewer MOSFETs in the phase generator and the fbpaths, the droop step as early as
       the word allows, mismatch rows of at most 10 samples, and a whole run of at most
       200 CPU-minutes.
     - README run-time table from the run folders of a whole run, with its CPU time.
       core_droop has 398 MOSFETs, and every transient deck uses KLU. The whole run of
       .ci/run on a clean clone of 21cae39, with the model, agreement, logic and flow
       benches, took 154.4 CPU-minutes and 28.0 minutes on 8 cores.
   * - R20
     - The decimator adds bits[3:0] before its flops. Bit 3 is valid about 1.3 ns before
       clk50 rises, so a slow adder path misses setup while a flow constrained by the
       period alone reports slack.
     - major
     - bits[3:0] go straight into flops, and the flow constrains them to a maximum input
       delay of 19 ns and a minimum of 1 ns against clk50.
     - rtl/decimator.sv registers bits[3:0] with no logic ahead, and the flow's constraint file
       sets the 19 ns and 1 ns input delays on bits and rst_n. The flow bench's setup and
       hold rows run with those delays at the slow and fast corners with a 5 % derate.
   * - R21
     - In the windows bench at tt single windows delivered 0.885 to 0.965 of the ideal
       charge and the four paths averaged 0.944, 0.941, 0.897 and 0.911, a spread of about
       2 % rms with no mismatch, which depended on the neighbours' bits.
     - blocker
     - The windows bench prints each window's charge by path and by the bits before and
       after it. The neighbour-bit spread is held within 0.1 % and the path spread within
       0.1 % rms.
     - windows bench prints each window's charge by path and neighbour bits. On the schematic
       the neighbour-bit spread was 0.055 to 0.060 % before the window register was widened.
       On the extracted quantizer the neighbour-bit spread is 0.099 to 0.113 %, just over
       the 0.1 % aim at tt and ss, and the path spread without mismatch 0.015 to 0.039 %.
       The path-spread row over mismatch misses (R14).
   * - R22
     - On the extracted quantizer each reference pin carries 5 to 10 uA after every window,
       through the off gates' drain-source capacitance, while the far end swings to VCM. On
       the pin currents at 1 % the windows overlapped by 677 to 1066 ps, although the gates'
       channels never conducted together.
     - major
     - A window is open while its path's reference gate conducts above 1 % of its
       on-value, from the channel currents of that gate's devices. The pin current outside
       the window is printed as the pin-coupled charge, and the overlap of each hold gate
       with its own reference gates is printed too.
     - windows bench, which finds the gates by their terminals in the netlist of each run,
       and its tests (a capacitive pin tail is no window, consecutive paths that conduct
       together give a negative gap, a missing gate current fails). In the whole run of 57259f5 the gap is 183.8, 228.1 and 160.9 ps at tt, ss and ff on the extracted quantizer, the pin-coupled charge 0.033 to 0.057 of the unit charge, and the hold overlap 0 to 38 ps with at most 3.78 uA (ff). windows and windows_drawn are met.
   * - R23
     - The model's amplifiers were single poles from the 10 kHz gain and the unity-gain
       frequency, 3.5 to 7 dB stronger than OTA1's loaded response from 1 to 100 MHz
       because of its mirror pole near 20 MHz. A replay of a transistor run through the
       model differed by 18.8 % of out2's rms swing.
     - blocker
     - Each amplifier follows a fit of real poles and zeros to its loaded response from the
       loop deck, within 1 dB and 5 degrees from 10 kHz to 1 GHz. The agreement bench
       replays its own whole-modulator runs through the model, quadratic drift removed, with
       an aim of 10 %.
     - model tests (a known two-pole response is fitted, a garbled table fails, an inverted
       bit raises the replay error); project rows amplifier_fit_gain, amplifier_fit_phase,
       amplifier2_fit_gain, amplifier2_fit_phase and replay. In the whole run of 57259f5 the fits are within 0.18 dB and 1.17 degrees at every corner, and the replay reads 13.5, 11.1 and 11.4 % at tt, ss and ff against the 10 % aim, pending.
   * - R24
     - The model's SQNR was 60.0, 60.7 and 63.0 dB at ss, tt and ff and was set by the two
       lead capacitors (0.63 and 1.85 ns at ss), which R2 and R4 need against the S and S2
       node capacitances. OTA2 was OTA1's cell with a 90 um pair on S2.
     - major
     - OTA2 in its own cell with a smaller pair, the lead across R2 at about 0.3 ns, the
       lead across R4 the least that holds pm_int2, and the zeros chosen again over the three
       corners with the fitted amplifiers.
     - cells/ota2.spice (36 x 0.5 um pair), leads of 0.30 and 0.90 ns at tt, zeros of
       1.8 T and 1.0 T from model/choose.py over the three corners. In the whole run of 57259f5 the model's SQNR is 60.9, 58.3 and 60.5 dB at tt, ss and ff. A lower R2 C1 raises ss and lowers ff, so the loop filter's spread over the corners, not the leads, now sets the worst corner (Margin and budget attempts).
   * - R25
     - The sndr row was met by 0.2 dB at ss, and the noise estimate of 76 to 86 uV alone
       capped the SNDR near 65 dB.
     - major
     - Noise at most 60 uV at every corner, the SNDR at least 60 dB at every corner for
       margin and 62 dB for the stretch.
     - project rows noise_budget and sndr_margin, stretch row sndr_stretch. In the whole run of 59461c9 the noise estimate is 56.1, 54.4 and 63.5 uV and the SNDR 60.85, 60.56 and 60.01 dB at tt, ss and ff; noise_budget is pending, sndr_margin is met and sndr_stretch is printed.
   * - R26
     - Path-spread attempt 3 quadrupled the unit area by doubling width and length, which
       quadrupled the lag at S, because the lag goes with the square of the length.
     - major
     - Units of the same 28 um length at twice or four times the width.
     - Units of 5.73 x 28.0 um, half the first drawn core's impedance, with the lag of each Rf's current at S at 0.61 to 0.63 ns at tt, as before. path_spread over 10 samples reads 0.035 to 0.140 % in the whole run of 57259f5, pending (Path spread attempts, attempt 4).
   * - R27
     - The comparator's SR latch of 1 um devices drove about 18 um of fbpath gate and the
       decimator pin. Bit 0 came 2.04 ns after the clock at ss for 100 mV, and decisions on
       less than about 0.3 mV landed after their window opened.
     - minor
     - Output drivers sized for the load, 1 mV resolved within 0.8 ns at ss on the extracted
       quantizer, sizing comments that state measured figures.
     - four output drivers from the inverter chain with the NAND SR latch behind them as the
       keeper, a 12 um input pair; the model bench prints decision_1mv_ns for the project row
       comparator_delay. With the comparator drawn as a mirror image and the delay deck's in2 driven through 5 Ohm (R56) the slowest path and bit resolve 1 mV in 0.48, 0.68 and 0.37 ns at tt, ss and ff on the extracted quantizer (model bench through signoff sim on 2bee4a9). Met.
   * - R28
     - With a 0.3 ns lead across R4 and a pair small enough for pm_int2, the second amplifier
       breaks the offset row, and with a pair that meets it, pm_int2 falls below 55 degrees
       at ss.
     - major
     - The lead across R4 is the least that holds pm_int2 with margin at ss, and OTA2's
       offset is held to 3 mV in the offset bench.
     - offset bench prints vos2_mv for the project row offset2_sigma; loop deck at every
       corner. In the whole run of 57259f5 pm_int2 is 59.1, 58.4 and 64.6 degrees with a 0.91 ns lead and R4 at 12 kOhm, and OTA2's offset sigma is 2.00 mV. Met.
   * - R29
     - Through the loop deck's 1 MOhm bench paths a DC error current into S offsets out2 in
       proportion to the square of the impedance scaling, which takes out2 past the deck's
       1.3 V gate at lower impedance.
     - major
     - The loop deck trims the rail from its first operating point and prints the trim.
     - loop deck at every corner prints trim_mv. The trim takes its slope from a second operating point, because at half impedance OTA1's finite gain let a step sized by Rin alone leave out2 above 1.3 V at ff. Both decks give figures at every corner.
   * - R30
     - The loop deck ran with every hold off, so the four Rf floated, and the model counted
       each Rf at S only while its window was open.
     - major
     - The loop deck runs with the holds on, and the model puts every Rf at S at every
       instant, to a reference in its window and to VCM outside it.
     - loop deck with d0 to d3 high; model test with four held Rf. Done.
   * - R31
     - The noise budget was set at tt for a target at every corner, and ff read 86.0 uV
       against 77.0 at tt.
     - major
     - The noise budget is set at ff_1v89_100c, and the array goes to half or a quarter of
       its impedance.
     - noise row and noise_budget at every corner with their shares. The array is at half impedance. In the whole run of 57259f5 the shares at ff are the array 41.4, OTA1's pair 34.6 and its current sources 28.6 uV, 63.9 uV in all against 60, pending.
   * - R32
     - At a quarter impedance VREFN carries about 230 uA, so the 5 Ohm drop and 300 Ohm gates
       take the DC lines past the 9 mV row.
     - major
     - The reference gates scale with Rf, and the DC budget is recomputed at the chosen
       impedance with the 5 Ohm reference sources.
     - The reference, hold and enable gates are twice as wide at half impedance. The DC budget at half impedance, from a copy of the operating-point deck of the reference gates and the windows bench, is 7.9 mV against 9 (gate resistance 1.7 mV, reference drop 1.3 mV, D 1.7 mV). In the whole run of 57259f5 dc_error reads at most 4.37 mV and the function rows at most 4.45 mV.
   * - R33
     - The whole run of 21cae39 took 154.4 CPU-minutes on one machine and 270 on another of
       the same kind, which on two cores of the slower kind would pass CI's 120 minutes.
     - major
     - A whole run is held to 150 CPU-minutes on the machine that measures it.
     - README run-time table from the run folders of the whole run, drawn by
       scripts/run_times.py. The whole run of .ci/run on a clean clone of 57259f5 took 133.7 CPU-minutes and 22.4 minutes on 8 cores. The quantizer's fingers of up to 8 um (300 MOSFETs in place of 448) and a planted fault aimed at a typical-corner row brought it down from 179.7 CPU-minutes.
   * - R34
     - Every loop coefficient is a unit resistor times C1 or C2, and those products are 25.6 %
       higher at ss and 21.1 % lower at ff than at tt. Fixed zeros gave 59.84, 58.06 and
       59.51 dB, so the sndr row held at ss by 0.06 dB.
     - blocker
     - C1 and C2 are a fixed part and a bank on one 5-bit code that the tuner sets at
       power-up against clk50, and the zeros are chosen for the typical products.
     - tune bench and the project rows tune_residual (every corner) and
       tune_residual_mismatch (10 samples at tt); sndr and sndr_margin at every corner. In the whole run of 4e19afc the tuner finds codes 13, 1 and 30 at tt, ss and ff, C1 and C2 are banks on that code, tune_residual reads 0.00, 0.89 and 1.38 % and is met, and the model reads 59.89, 60.17 and 59.95 dB, so the sndr row holds at its worst corner by 1.89 dB. sndr_margin is pending at tt by 0.11 dB and at ff by 0.05 dB.
   * - R35
     - With mismatch the worst of 5 samples read 57.63 dB. Over the 10 windows samples the
       charge part of the path spread was 0.079 % rms and the Rf part 0.046 %, and the worst
       sample (0.140 %) was almost all charge.
     - major
     - The windows bench prints both parts of each sample's spread, and each part is
       reduced at its source.
     - windows bench prints path_spread_charge_pct and path_spread_rf_pct; path_spread and
       sndr_mismatch with each sample's own tuned code. Over the 10 samples of the cells of 7048c63 the charge part was 0.078 % rms and the Rf part 0.052 %, and the charge part's rest follows the far ends' tail charge, which the phase generator's hold inverter sets (Path spread attempts, attempts 5 and 6). In the whole run of 4e19afc, whose samples are other draws, the worst path spread is 0.263 % (0.112 % rms of charge and 0.059 % of Rf) and sndr_mismatch 58.20 to 59.76 dB at each sample's own code, both pending. In the whole run of cf82677, with the comparator clocks matched (R53), the worst path spread is 0.175 % (pending) and sndr_mismatch reads 60.27 to 61.13 dB (met). In the whole run of 59461c9, with the comparator drawn as a mirror image (R56), the worst path spread is 0.142 % and sndr_mismatch reads 59.81 to 60.56 dB, both pending.
   * - R36
     - OTA1's pair and current sources reach the rail through a noise gain that the array's
       impedance does not change, so a quarter-impedance array alone leaves about 60 uV at ff.
     - major
     - Twice the pair's gm, with the current sources' noise divided by it.
     - noise row and noise_budget at every corner with the shares; power_budget. OTA1 at twice the pair's gm read 48.6, 47.8 and 54.2 uV at tt, ss and ff with the first banks and 49.5, 49.7 and 54.3 uV in the fixed loop, where it took the model's SNDR at ss to 57.49 dB (Margin and budget attempts, noise budget attempts 3 and 4), so it was not kept. In the whole run of 4e19afc noise_budget reads 63.8 uV at ff and is pending.
   * - R37
     - At 1.80 V the DC error ran from -0.60 mV at ss (0 C) to +4.26 mV at ff (100 C), most
       of it a temperature term of about +50 uV/C that the DC budget did not carry.
     - minor
     - A temperature line in the DC budget, named by D for each reference and the S offset.
     - ``make run-temperature`` (dc_track at 1.80 V at tt at 0, 27 and 100 C). On c0d76a7 the error at 1.80 V is -0.80, +1.05 and +4.43 mV at 0, 27 and 100 C, about +52 uV/C (Project runs, DC error over temperature), 5.2 mV over 0 to 100 C against the 5.0 mV temperature line of the DC budget.
   * - R38
     - Zeros chosen for tt alone reached 62 dB in the model, but on transistors the droop
       step read 24.7 mV with the word alternating by about 20 mV at 6.25 MHz.
     - major
     - The zeros stay near 1.8 T and 1.2 T, and any change of the zeros or the switches is
       judged on the droop bench on transistors.
     - droop row at tt on transistors for any change of the zeros or the banks. In the whole run of 4e19afc the droop row reads 9.50 mV with C1 and C2 as banks at the code that the tuner finds at power-up, the same as in that of 7de347e (R47 for other step phases). The banked loop's earlier failures of 9.78 to 31.3 mV were taken at reltol 3e-3 (R44). Met.
   * - R39
     - A successive approximation with its threshold at the target product truncates, which
       leaves up to one whole step of one sign.
     - blocker
     - The replica's capacitor is twice C2 less one unit, half a step, so that the search
       rounds to the nearest code.
     - tune bench at every corner and sample; a logic-bench sweep in eighths of a code
       that covers every code boundary. The logic bench sweeps the target in eighths of a code from two codes below 0 to two above 31 in Icarus and Verilator, and the tune bench finds the codes of the kit's products at every corner. Met for the tuner.
   * - R40
     - Half a step, the comparator's offset, the kit's edge term on small plates and
       kickback on a floating replica added up to about 7 % against the 3 % residual.
     - major
     - C1, C2, the banks, the replica and the leads from one 3 x 3 um unit cell, a copy of
       the replica's capacitor on the divider's tap, the comparator sized for its offset at
       3 sigma, and the residuals of Rin C1, R3 C2 and R4 C2 printed apart.
     - tune bench prints the three residuals at every corner and sample. The tuner's StrongARM reads 0.73 mV of offset sigma over 20 instances (sizing/match_strongarm.txt). With the banks in a work tree the residuals were 0.00, 0.89 and 1.38 % at tt, ss and ff and 0.15 to 0.72 % over 10 samples at tt (Tune residual attempts, attempt 4). With the banks in the loop the whole run of 4e19afc reads residuals of 0.00, 0.89 and 1.38 % at tt, ss and ff and at most 0.57 % over 10 samples at tt. Met.
   * - R41
     - A tuner released while the references ramp decides its top bit near 0 V and caps
       the code until the next release.
     - major
     - rst_n is released after VDDA, the clock and the references have settled, and a
       comparison that gives no decision is repeated.
     - logic-bench cases with a comparator that decides late or never; the droop bench
       powered up through the tuner once the banks are in the loop. The logic bench repeats a comparison that gives no decision, and a comparator that never decides leaves tuned low. In the droop bench of a work tree, which powered up through the tuner with the modulator running, the first decision came out wrong in 3 of 7 runs from kickback against the divider's tap (Design failures, First decision in the running modulator). The tap is now held on its own capacitor while the comparator decides, and the tune bench prints the decision error at the code (0.18, 0.19 and 0.38 mV at tt, ss and ff against a 2.2 mV budget, schematic). Beside the running fixed loop (make run-tune-modulator of 6849898) the tuner found 13, 0 and 30 against 13, 1 and 30 alone, with the ss products between codes 0 and 1. In the whole run of 4e19afc the droop bench powers up through the tuner with the modulator running and the tuner finds code 13 at tt. Met.
   * - R42
     - Powering every transient up through the tuner would take the whole run to about
       285 CPU-minutes.
     - blocker
     - Each bench that holds C1 or C2 runs a tuner-only deck at its corner and sample and
       sets that code statically; only the droop and start-up benches power up through
       the tuner.
     - the tune bench's tuner-only deck, for each bench that will hold the banks; README
       run-time table. Every bench that holds C1 or C2 sets the code of its own tuner deck through benches/tuned.py, and the droop bench powers up through the tuner. README run-time table from the whole run of d81a79b.
   * - R43
     - A bank of switches sized by a 1 % rule puts about 50 fF on the node between R4 and C2
       and about 45 fF more on S2, which takes pm_int2 to 53 to 55 degrees at ss.
     - major
     - The switches' capacitance is budgeted and carried in the model, and the loop deck
       takes the phase margins at the tuned code and at both ends of the code.
     - the passives deck's capacitance at each internal node and the loop deck's phase
       margins at the code and both code ends, with the banks. With one native nfet a bank bit the loop deck reads pm2 of 65.4 to 68.9 degrees at the tuned codes in the whole run of 4e19afc, and 64.4 to 70.4 degrees at codes 0 and 31 in a work tree, with 108 and 27 fF of switches at the two mids at code 13 at tt. Met.
   * - R44
     - At reltol 3e-3 the solver stepped across the StrongARMs' regeneration and a fifth of
       the decisions at 1.70 V did not follow out2, so the droop row read 6.3 to 24.2 mV with
       the step moved by 10 ns and the transistor loop showed a cycle that the model lacks.
     - blocker
     - Every transient deck of the whole modulator runs at ngspice's default reltol of 1e-3.
     - dc_track, droop and agreement benches, and the start-up deck. With the step at 430 to
       470 ns the droop row read 4.13 to 8.77 mV, words 4.1 mV rms, on copies of the droop
       deck at tt_1v80_27c (Design failures, Decisions under the relaxed tolerance). Met.
   * - R45
     - The whole run of 7de347e took 344.7 CPU-minutes on 8 cores against the 150 of R33, and
       that of 4e19afc 350.6 with nothing else running; that of d81a79b, the same but for
       the offset deck's loads, 434.0, so one machine's time moves by a quarter from run to run.
       About 125 minutes of it repeat a simulation of another bench (the agreement bench's
       whole-modulator runs are the dc_track decks at its three rails, and the windows
       decks of the windows and model benches are alike), and each simulation made once
       comes to about 246 minutes.
     - major
     - None found. Device bypass and a longer step in the windows deck move the figures by
       as much as the rows measure, and more Newton iterations a time point save nothing
       (Run-time attempts). The phase generator's 165 MOSFETs, which are to be drawn next,
       are the lever left.
     - README run-time table from each whole run; the run_time row of signoff/pending.
   * - R46
     - Read 0.3 ns ahead of each comparator clock, as the replay reads it, out2 sits about
       18 mV lower before paths 2 and 3 decide than before paths 0 and 1: the thresholds
       that split their decisions read +6 to +22 mV for paths 0 and 1 and +25 to +38 mV for
       paths 2 and 3 over the three corners and rails (17 to 18 mV apart at each corner),
       and within 9 mV of each other read 0.3 ns after the clock (agreement runs of the whole run of 7de347e). The model carries no
       such kick. Reading the replay after the clock raises its error to 32 to 52 %, so the
       kick is not the replay's whole error.
     - minor
     - The comparator clocks hand over alike (R53), so no comparator decides beside another's
       reset. What is left is each comparator's own clock kick, the same on every path.
     - path_threshold row at every corner (0.33 to 0.80 mV at the three corners in the whole run of 59461c9; met); replay row in signoff/pending.
   * - R47
     - The droop row depends on where the step falls in the clocks' and the word's phase.
       On the landed cells (whole run of 7de347e) copies of the droop deck with the step at
       780 and 820 ns read 7.83 and 5.60 mV, against 9.50 mV at the bench's 800 ns. With the
       tuned products 2 % lower they read 5.36, 4.87 and 10.97 mV.
     - major
     - The droop deck takes its step time as a parameter, the model bench prints the worst
       step time of 40 across one word period, and make run-droop-worst runs the
       transistors there (R52).
     - droop row at tt_1v80_27c (3.65 mV at 800 ns in the whole run of 59461c9, 5.11 mV in that of cf82677, and 1.69 mV at the model's worst step time of 784 ns on the cells of cf82677, a project run; met); droop_model row at every corner (6.20 to 7.96 mV in the whole run of 59461c9; met).
   * - R48
     - The tune bench's mismatch samples run at tt alone, where the code is 13 in all ten.
       At ss (signoff sim of the tune bench with 10 samples at ss_1v71_0c, on 7fd0fa0) nine
       samples find code 1 with residuals of 0.83 to 0.93 %. Sample 10 finds code 0, where
       R3 C2 reads -3.21 %, against 3 %. Near code 0 one step is one unit in 37 of C2,
       2.7 %, and half a step of rounding, the replica's mismatch against the loop's and the
       spread between the three products add up past 3 %. At ff all ten find code 30, with
       1.07 to 1.52 %.
     - major
     - None yet. Finer steps at the low codes, or a fixed part that puts ss further from
       code 0, are the levers.
     - project run above; the tune_range row of signoff/pending.
   * - R49
     - On transistors the paths do not share the loop. At 1.50 V and tt paths 0 to 3 decide
       one in 0.36, 0.32, 0.02 and 0.08 of their samples, and the word carries 18.5 mV rms
       against the model's 3.8 mV. Near the span ends the loop cycles at about 180 ns.
     - blocker
     - The comparator clocks hand over alike (R53). Copies of the dc_track deck at 1.50 V
       with the comparators' kickback and the logic nets' coupling taken out one at a time
       left the four thresholds within 0.13 mV of each other, so no path-dependent coupling
       is left. The transistors' word at ff was then 1.4 to 1.7 times the model's, because
       the model took OTA1's response as the loop gain over the network's transfer, which
       read it up to 5.7 dB high and 19 degrees early against a current into S. The loop
       deck now takes each amplifier's response from a current into its summing node, and
       OTA1's mirror sinks are 47.4 x 4 um in place of 71.1 x 6 um.
     - agreement bench's thresholds and word ratio at every corner (0.77 to 1.01 in the whole run of 59461c9; met).
   * - R50
     - A limit on each path's bit mean fails on an ideal loop, whose paths differ by 0.06 rms
       over 50 samples a path and settle into 1100 at 1.80 V.
     - blocker
     - Each path's threshold on out2, read 0.3 ns ahead of its clock and pooled over the
       agreement bench's three rails, within 3 mV of the four paths' mean. Bit means are
       printed only.
     - agreement tests (an ideal loop's pattern at x = 0.5 passes, 20 mV on two paths fails
       in both orders); path_threshold row at every corner (0.33 to 0.80 mV at the three corners in the whole run of 59461c9; met).
   * - R51
     - One 200-sample run's word rms scatters by about 20 %, so an absolute limit fails a
       loop exactly like the model's.
     - major
     - The transistors' word rms pooled over 1.65, 1.80 and 1.95 V against the model's at the
       same rails over 4096 samples a rail, at most 1.3 times.
     - agreement test on a bitstream of known word rms; word_noise row at every corner
       (0.77 to 1.01 in the whole run of 59461c9; met).
   * - R52
     - With the model's word noise the worst of 40 words exceeds 10 mV in 12 to 21 % of step
       times if the systematic error at 1.70 V is 4 mV.
     - major
     - The systematic error at 1.70 V at most 2 mV; the model's droop statistic over 40 step
       times; the droop deck's step time a parameter.
     - droop_systematic row (0.66 mV at tt in the whole run of 59461c9; met); droop_model row (6.20 to 7.96 mV; met); droop post-script test at
       830 ns; make run-droop-worst (1.69 mV at 784 ns).
   * - R53
     - The comparator clocks hand over in two orders. The previous clock falls 114 to 134 ps
       before ck0 and ck1 rise at tt, but 121 to 157 ps after ck2 and ck3 rise, and the clocks
       rise up to 504 ps after clk200 at ss.
     - major
     - Each comparator clock is one NOR of an inverse of clk200 and the ring output of the
       window still open, so the four rise from one edge through equal gates and fall with
       clk200, 2.5 ns before the next rises.
     - clock rows from the model bench's windows deck at every corner (rises 152 to 238 ps after clk200 and within 1.3 ps of each other, previous clock falling 2491 to 2498 ps ahead in the whole run of 59461c9; met); block-figure
       test in which a handover of the opposite sign fails; dc_track copies at 1.50 V.
   * - R54
     - The plan's CPU table allows 5 minutes for a dc_track run and 10 for droop, while the
       runs take 5.5 to 6.6 and 27.6 minutes, and transistor droop runs over step times would
       add about 193 CPU-minutes.
     - minor
     - The droop statistic over step times comes from the model; one transistor run at the
       model's worst step time is a make target.
     - README run-time table with the make targets' minutes.
   * - R55
     - No run held the transistors against the model on a tone. At ff the transistors'
       2048-sample records read 49.0 to 54.1 dB against the model's 57.0 to 64.4 dB.
     - blocker
     - The paths balanced first (R49, R53), then the tone record on transistors at each corner
       beside eight model records of the same length, as a make target.
     - make run-tones, recorded in Project runs (on the cells of 59461c9 61.16 and 61.76 dB at tt and ss, within the model's spread, and 62.36 dB at ff, 0.04 dB above its largest record; on those of cf82677 57.47 dB at ss, 1.2 dB below it).
   * - R56
     - The drawn comparator decides 8 to 11 mV above VCM at tt and ss with both inputs driven
       through 5 Ohm, where its schematic decides within 2 mV, and the delay deck, which
       drove in2 through 500 Ohm, put every comparator's threshold 22 to 44 mV above VCM, so
       its law read a near-threshold sample as slow regeneration (1.10 ns for 1 mV at ss).
     - major
     - The comparator drawn as a mirror image about its tail, with twin nets on twin tracks;
       the delay deck's in2 driven through 5 Ohm as VCM is.
     - comparator_delay row at every corner (0.48, 0.68 and 0.37 ns at tt, ss and ff, model
       bench through signoff sim on 2bee4a9 and in the whole run of 59461c9; met); the agreement bench prints the paths' mean
       threshold on out2 in the loop; Design failures, Comparator drawn off its own symmetry.
   * - R57
     - The run-time levers as first planned reach about 220 CPU-minutes, not 150. After one
       simulation a bench, the benches add up to about 274 minutes, and power_budget still
       read dc_track at 1.80 V.
     - major
     - A lever table that adds up, power_budget on the agreement's vdda_mw, and run_time
       pending until a measured whole run meets 150.
     - README run-time table of the whole run, Run-time attempts. dc_track runs at 7 rails
       and corners in place of 16, core_droop has no windows bench, the decks of the model
       and agreement benches run side by side, and dc_track's own rails take 140 samples.
       The whole run of f6bf0ba took 298.7 CPU-minutes and 44.5 minutes against 356.3 and
       56.1 for fd01047. Fewer windows frames moved the path spread, the phase generator
       has no device to spare, and fingers merged into one device changed the devices'
       currents by about 2 % (Run-time attempts, attempts 4 to 7). Held to two cores, the
       four-path tree of 2fa775e took 119.6 CPU-minutes, within 150, and the tree with the
       variant 164.4 (README, Run time), so run_time has left the pending list. Fixed.
   * - R58
     - With dc_error, power and windows moved to the agreement and model benches, a failure on
       the model side would leave those rows with no figure, and a dc_track window cut to
       140 samples in the shared deck would leave the agreement's word figure short of words.
     - major
     - The agreement bench prints each transistor figure as soon as its runs are read, and
       the model bench its windows figures likewise; the agreement's runs keep 200 samples,
       and only dc_track's own rails take fewer, through the deck's samples parameter.
     - tests in which the model side fails and the transistor or windows figures still print,
       and in which a failed whole-modulator run prints none; dc_error and power at every
       corner in the whole run. Met.
   * - R59
     - Taking the tuner out of the conversion decks would leave no judged run with the whole
       circuit at ss or ff, and its threshold divider, off only when tuned, would move the
       reading by 1.1 to 1.5 mV.
     - major
     - Every whole-modulator deck keeps the tuner in its tuned state.
     - dc_track and the agreement's runs hold the tuner at tuned through tuner_idle at every
       corner, and a test reads that from the dc_track and tone decks. Met.
   * - R60
     - Eight paths on both edges of clk200 make consecutive windows 2.55 and 2.45 ns at a
       51 % duty, a charge error of 2 % alternating every sample, and feedback half a sample
       after the decision leaves about 50 ps of set-up at ss on the plan's budgets.
     - blocker
     - The variant takes a 400 MHz bench clock and a four-stage Johnson counter, every window
       between edges of one sense; its feedback start and comparator budget are chosen on the
       model; its bits are retimed before the decimator.
     - Design note, Eight-path variant, on the model with the block figures of each corner:
       equal 2.5 ns windows read 63.50 to 64.53 dB at OSR 128 with the feedback one sample
       late, alternating 2.55 and 2.45 ns windows 47.18 to 51.92 dB; the half-sample start
       leaves 0.33 ns of set-up at ss and reads 63.81 to 65.06 dB. The variant's windows and
       clock rows are not built (pending, eight_paths).
   * - R61
     - The variant's six function runs cost at least 48 to 55 CPU-minutes, so they cannot fit
       beside a four-path run of 120 in the plan's 150, and twice the amplifiers' current
       puts it at about 6.4 mW, over the project's 5.0 mW budget.
     - major
     - The variant costed before it is built, the four-path core within 150 CPU-minutes and
       the whole run with the variant within 200; its power held to the specification's 7.5 mW.
     - Design note, Eight-path variant: six function runs of 0.5 us estimated at about 43
       CPU-minutes, and about 6.5 mW at tt. Built, the variant draws 5.70 mW at tt, and the
       whole run with it took 164.4 CPU-minutes and 83.0 minutes held to two cores and 208.6
       CPU-minutes and 28.2 minutes on eight, where the decks crowd the cores and the same
       benches take more CPU time (README, Run time; Run-time attempts, attempt 13). The run
       of b098ac7 took 143.8 CPU-minutes and 19.6 minutes on eight cores later that day.
       Met on two cores; on eight one run of two was above 200 CPU-minutes.
   * - R62
     - The tone records hold noiseless transistors against model records that carry the
       .noise estimate. Without the estimate the model's records at tt read 60.93 to 65.47 dB,
       and the transistors' 57.45 to 61.16 dB lie below all or all but one of them, with a
       third harmonic of -66 to -84 dBc at every corner against the model's -86 to -91.
     - major
     - The transistors' records held against the model's records without the noise estimate,
       the SNDR stated as that SQNR with the estimate added, and the third harmonic found on
       shorter tone decks and removed at its source or carried in the model.
     - Partly fixed. make run-tones holds each record against the model's records without
       the estimate and gives its SNDR as that SQNR with the estimate added (Project runs,
       Tone records, at three phases a corner on the cells of c7fc7ab). The harmonic comes
       from OTA1's input, which steps about 50 mV at every window edge, and is not removed
       or carried in the model (Tone record attempts), so it stays open as tone_records.
   * - R63
     - A Johnson counter of four stages has sixteen states, and the eight illegal ones form a
       cycle of their own in which three window decodes are true at once, so a power-up or an
       upset in one of them would leave the variant broken with no way out.
     - blocker
     - The third stage takes q2 (q1 + q3) in place of q2, and a locked start-up row counts the
       states from which the phase generator, started there by .ic, is not in its cycle within
       eight clk400 periods.
     - phasegen8 has the correcting gate (one OAI21). The startup bench of core_droop8 starts it
       in each of the sixteen states and reads 0 stuck states at tt, ss and ff (startup8), with
       each illegal state entering the cycle in the clocks that the enumeration gives. The
       planted fault that puts the third stage back on plain q2 reads 8, exactly the illegal
       states, and is caught by startup8. Met.
   * - R64
     - With the four-path gates and holds in a 2.5 ns sample the window charge D falls to about
       0.94 to 0.96, the full scale about 2 % low, and no variant row held the specification's
       9 mV DC limit.
     - major
     - The counts, or the gap and hold timing, set from the variant's own windows deck so that
       D Rin / Rf = 5/6 within 0.3 % at tt and D stays within 1 % of tt over the corners, and a
       project row holding the variant model's DC error at 1.65, 1.80 and 1.95 V within 9 mV.
     - The first phase generator read D = 0.938 at tt. The ring input at l = 0.3 gives D =
       0.9724 at tt (5/6 within 0.02 %), -0.23 % at ss and +0.11 % at ff (model bench's windows
       deck, Design note, Eight-path variant on transistors). The project row dc_model8 holds
       the model's error at the middle rails at every corner. Met. At ff the hold and reference
       gates of a path both conduct above 1 % for 48 ps, with up to 38 uA in the weaker, against
       6 ps in the four-path core, which the next step's corners and margins take up.
   * - R65
     - The first model study doubled both amplifiers' poles, but twice the current and width at
       the same gm/ID and length keep the internal poles, so the chosen zeros and start did not
       describe the planned circuit, and C1's lead of 7 units cannot be halved in whole units.
     - major
     - Internal poles about twice today's, and the zeros and feedback start chosen again on the
       model with the variant's own loop-deck fits and its capacitances at S and S2 before R2
       and R4 are fixed; C1's lead in whole units.
     - ota8 and ota2_8 have shorter mirror sinks and cascodes that carry a larger share of the
       current (mirror poles about 85 and 180 MHz by hand estimate, against 45 and 20 MHz). The
       zeros were swept on the variant's own figures and the drawn 2.0 T and 1.2 T read the
       best worst-corner SQNR at the R4 lead that pm2 needs; the one-sample start read 4.3 dB
       lower. The leads are 5 and 16 units. The fits are within 1 dB and 5 degrees at every
       corner, with OTA2's pole that runs off the table held at 100 GHz (Design failures,
       Second amplifier's pole off the table). Met; the crossovers are 1.25 to 1.4 times
       today's, not twice.
   * - R66
     - Each variant deck costs about three times a four-path deck, so the variant would add
       about 100 to 130 CPU-minutes to a whole run, and a circuit fault caught by a model row
       would rerun the whole-modulator decks.
     - major
     - The circuit fault caught by a short bench, no 1.80 V deck, the mismatch rows deferred, and
       run_time pending with both figures.
     - The circuit faults are caught by startup8 and by pm8_int2 on the loop bench. power8 reads
       the larger of the two span-end runs. No variant row takes mismatch samples. The
       variant's decks settle for 62.25 ns. Its benches took 72.9 CPU-minutes of the whole run
       of 20f026d held to two cores, which ended in 83.0 minutes beside 60.3 for 2fa775e, and
       that run took 28.2 minutes on eight cores (README, Run time), so run_time has left the
       pending list. Fixed.
   * - R67
     - noise8, pm8_int1 and pm8_int2 read noise and loop figures, while the plan named no noise
       or loop bench in the variant's configuration.
     - minor
     - Benches named noise and loop in the variant's configuration, each tuned at its own corner.
     - core_droop8 has the benches noise and loop, each through benches/tuned.py with its own
       tuner deck at its corner. noise8, pm8_int1 and pm8_int2 are met at every corner. Fixed.
   * - R68
     - The decks that benches run side by side counted their core slots from os.cpu_count(),
       which gives the machine's eight cores when the run is held to two, so a two-core run
       started up to seven decks beside signoff's own, and each deck's CPU time grew with
       the crowding.
     - minor
     - Every count of cores in the project is taken from the process's affinity.
     - benches/decks.py counts its slots from os.sched_getaffinity, as benches/flow.py
       already did, and a test gives it an affinity of 1, 2, 7, 8 and 16 cores on a machine
       of 64. Held to two cores (taskset -c 0,1) on a clean clone with an empty HOME, the
       whole run of acf4788 ran two decks at a time and took 61.6 minutes, beside 326446b on
       cores 2 and 3, which ran up to seven and took 80.3 minutes (README, Run time). Fixed.
   * - R69
     - An assistant that copies the window current into out1 carries the whole in-band signal
       current, about 15 uA at 1.95 V. C1 blocks DC, so OTA1 carries it back by moving S 3.2 to
       3.7 mV off VCM, which reads 19 to 22 mV at 1.65 and 1.95 V against the 9 mV row.
     - blocker
     - The assistant carries no in-band current: a switched current through a high-pass well
       above the band, and the rail reaches the loop only through Rin.
     - cells/assist.spice drives x to the reference opposite the active path's bit and draws
       the current through Ra and Ca (10.0 kOhm, 2.54 pF, a 6.3 MHz corner), so it carries no
       DC. The agreement bench prints S's sinc-cubed weighted mean at 1.65, 1.80 and 1.95 V,
       and the project row s_shift holds its move from 1.80 V within 0.1 mV at every corner,
       with dc_error and function on the same cells (README, Results). Fixed.
   * - R70
     - OTA1's mirrored half arrives through its mirror pole, so for about a nanosecond after an
       edge only the direct branch acts, and its cascodes carry 80 uA against a bit change's
       103 uA step. A model with OTA1's static curve alone reads about 6 dB better than the
       transistors, so a -80 dBc row on it would hold the model and not the circuit.
     - major
     - The model carries OTA1 as its two branches, the mirrored one through the fitted mirror
       pole, each clipped at its cascode's current, and a step deck at each corner compares
       S's peak and area on the transistors and the model.
     - The model carries both branches from a branch sweep, sub-stepped near the edges, and
       the assistant through out1's impedance measured on the loop deck. The step bench runs
       the phase generator and the quantizer into both integrators and holds the model within
       10 % by the rows step_peak and step_area, which are pending at 4.7 to 19.1 % on the peak
       (Step agreement attempts). The model's third harmonic is printed at every corner, and
       its row waits in signoff/pending as model_hd3 until it lies within 3 dB of a transistor
       record. Open.
   * - R71
     - Drawn in a row of paths in ring order mirrored about the centre line, every ring link
       spans one path pitch except the closing one, which spans seven on eight paths (three on
       four), about 5 to 6 fF more on one ring output, and 5 fF there moved phasegen8's VREFN
       gate opening by 33 ps. The schematics carry no wire estimate on the ring nets.
     - major
     - The ring drawn as a closed loop with every link one pitch, every ring net's extracted
       capacitance matched within about 0.5 fF, and wire estimates on the ring nets of both
       schematics until they are drawn.
     - cells/phasegen8.spice carries 0.9 fF on each of its sixteen ring nets, the ring
       outputs and the NAND3 outputs, the estimate of one path pitch of wire (about 10 um at
       0.09 fF/um) for a ring closed as a loop, every link alike. The variant's windows deck
       prints each path's gap and hold overlap at every corner, and the project row
       hold_overlap8 holds the worst path's overlap to 10 ps (README, Results).
       cells/phasegen.spice carries the same 0.9 fF on each of its eight ring nets and 5 fF on
       each of the window register's four literals, equal on every path, and the model
       bench's windows deck prints each path's gap and hold overlap at every corner. Neither
       phase generator is drawn, and phasegen and phasegen8 stand in signoff/pending. Open.
   * - R72
     - The variant's ten mismatch samples alone cost about 100 CPU-minutes, before the
       extracted quantizer8 in every variant bench and a windows8_drawn configuration at three
       corners, against 1.8 minutes left under the eight-core bound and 17 under the two-core
       one in the run of 20f026d.
     - major
     - Each item of the variant's second step costed before it lands and measured against
       both bounds beside the tree before it. CI runs the fewest fixed-seed samples that fit
       (at least three, stated with the row), and a make target runs ten.
     - Each item was costed at tt before it landed (Run-time attempts, attempt 14) and came
       with its levers: OTA1's branch deck as a transient ramp, the model's sub-steps in C,
       and decks that another bench of the tree has run read back in place of a second copy.
       CI runs three of the variant's samples, stated with the rows sndr8_mismatch and
       path_spread8, and ``make run-mismatch8`` runs ten. Held to two cores the whole run of
       6f30960 took 99.0 minutes beside 101.2 for 512a354 (README, Run time). On all 8 cores the whole run of
       ce8151b took 30.05 minutes, 3 s over the specification's 30, bound by its 223.2
       CPU-minutes. Open.
   * - R73
     - The variant's edges take twice their share of a 2.5 ns window, so its path spread would
       be about 0.17 to 0.33 % worst of ten on today's gates, and a 0.1 % row copied from four
       paths is out of reach.
     - major
     - The variant's path-spread row set, before it is held, at the spread at which its
       model's SNDR at OSR 128 loses 1 dB, with the edge part budgeted in picoseconds.
     - The path_spread8 row is set at 0.043 %, the spread at which the variant model at tt
       loses 1 dB at OSR 128 on the worst of 12 fixed-seed error patterns
       (scripts/spread_sweep8.py), which is 1.08 ps rms of window width, or 0.76 ps with the
       spread split equally between edges and Rf. The model bench prints each sample's path
       spread, its edge part in % and in ps, its Rf part and the model's SNDR. Ten samples at
       tt read 0.093 to 0.205 % with edges of 2.3 to 4.5 ps, so path_spread8 and
       sndr8_mismatch stand in signoff/pending (Variant mismatch attempts). The edge path's
       gates are not enlarged yet. Open.
   * - R74
     - The run of 50fe4b8 is 0.2 minutes over the eight-core bound and about 99 minutes held
       to two cores, and bringing back the 37 deck runs that benches read from each other adds
       about 10 CPU-minutes, which would put a two-core machine 1.2 times slower past CI's two
       hours. Moving a row that a planted fault targets into a model bench would make its fault
       rerun that bench at every corner.
     - major
     - The read-back goes only together with levers measured at 12 CPU-minutes or more beside
       50fe4b8, and every row that a planted fault targets stays in its own short bench.
     - Every bench runs the decks that its figures come from, and benches/decks.py neither
       reads a run back nor waits for another bench's run. The levers: the model's event loop
       in C (model/loop.c), which takes the four-path model bench's own time outside its decks
       from 43.3 to 11.2 CPU-seconds at tt, and the model, agreement and step benches' copies
       of the loop deck at their own code alone, 20.5 to 6.9 CPU-seconds a run. The loop,
       offset, startup and step rows keep their own benches. Held to two cores side by
       side, the whole run of 912275f took 98.4 minutes and 194.6 CPU-minutes against 101.6
       and 200.1 for 50fe4b8, and on eight cores 29.4 minutes (README, Run time). Both bounds
       hold, by 1.6 and 0.6 minutes. On the variant, its model bench runs its own branch sweep
       of ota8 and a passives deck that reads each path's Rf with the window held open, and the
       startup8 deck simulates the counter alone, so its bench and planted fault take 7.9 in
       place of 18.7 CPU-minutes. Held to two cores side by side the whole run of 9e3f4f2 took
       80.7 minutes and 159.5 CPU-minutes against 82.4 and 163.1 for 5151088, and on eight
       cores 22.4 minutes (README, Run time). Fixed.
   * - R75
     - sndr_margin at 60 dB and path_spread at 0.1 % can both pass while a sample misses 60 dB,
       since one sample's figure scatters by about 0.8 dB and a 0.1 % spread costs 0.5 to 1.1 dB,
       so every sample at 60 dB needs 61.0 to 61.6 dB nominal at tt, which only lower zeros reach,
       and lower zeros broke the droop step on earlier loops.
     - major
     - A nominal aim of 61.0 to 61.6 dB at tt, the path spread aimed at what costs at most
       0.3 dB, and zeros below today's taken only after a transistor droop run at tt at the
       candidate values reads at most 8 mV.
     - The zeros were chosen again over the three corners' block figures at once, four records
       a point (model/choose.py, SNDR margin attempt 7): R2 C1 = 1.5 T and R4 C2 = 0.9 T with
       leads of 12 and 11 units. The droop bench on transistors read 2.70 mV at tt on the
       candidate before it was taken. In the whole run of 912275f sndr_margin reads 61.15, 60.69 and 61.05 dB at
       tt, ss and ff, tt inside the aim, and the droop step 4.17 mV at tt on the final cells
       with the phase generator's wire estimates. The ten samples at tt read 58.78 to 61.35 dB,
       two below 60 dB at path spreads of 0.185 and 0.154 %, so sndr_mismatch and path_spread
       stand in signoff/pending. The model sweep that would set the four-path spread's aim at
       0.3 dB of loss was not made. Open.
   * - R76
     - Units of twice the width at 28 um halve every resistance, so a bit change steps about
       206 uA against OTA1's 80 uA direct branch, VREFN carries about 230 uA, and the noise line
       needs the pair doubled, about 5.2 mW against 5.0. Area gains only as its square root.
     - major
     - More Rf area at the same impedance, or an impedance step costed as a whole before it is
       taken.
     - The model bench prints the path spread's Rf part beside its window part in % and in ps.
       Over the ten samples at tt (whole run of 912275f) the Rf part reads 0.035
       to 0.074 %, 0.053 % rms against its line of 0.04 %, and the window part 1.3 to 8.3 ps,
       5.1 ps rms against about 2 ps, so the edges are the larger share. No array step was
       taken: more area at the same impedance is a redrawn array, and neither it nor an
       impedance step has been costed in this tree. Open.
   * - R77
     - The variant's extraction raised D by 2.3 %, which neither the unit counts nor more gap
       can correct within 0.3 % at tt and 1 % over the corners, and a correction of either kind
       moves the model and the transistors alike.
     - major
     - Remove the added charge at its source or correct it by a means that does not move with
       the corner, with D within 1 % of tt over the corners, and give agreement8 its own action
       in the model's charge.
     - Two corrections were built and taken back (Variant window charge attempts). A seventh
       of a unit on each Rf restored the full scale but raised the lag from 0.67 to 1.16 ns and
       took sndr8 to 60.71 dB. A unit in parallel with a chain in Rin and in Roff (5 7/8 and
       3 11/12 units, Rin / Roff exactly 1.5) put D Rin / Rf within 0.19 % of 5/6 at tt and mean
       D within -0.40 and +0.19 % of tt at ss and ff, and function8 at 2.35 mV at tt, but at ss
       the transistors settle within the whole-modulator deck's record only after 160 to
       410 ns, so agreement8 read 6.7 to 7.8 mV there, and a record that settles costs about
       15 CPU-minutes a whole run. The model's own action is kept: the passives deck reads each
       path's Rf with its window held open for 27 ns, and the model divides each path's charge
       by it. With Rin and Roff of whole units the model bench reads agreement8 0.97, 2.98 and
       1.07 mV, function8 7.01, 6.36 and 6.65 mV and dc_model8 5.16, 6.87 and 4.48 mV at tt, ss
       and ff (signoff sim on 210c9a4), and D stays at 0.984 and 0.998 at tt, as window_charge8
       in signoff/pending says. Open.
   * - R78
     - The plan gave OTA1's mirror pole as 45 MHz, 20 MHz and a doublet, and a mirror shortened
       for bandwidth carries about the square of its shortening in flicker power, which could
       move the ff noise estimate from 63.5 to about 83 uV.
     - minor
     - One set of figures from the run, the fits named as fits, and a shorter mirror's flicker
       costed in the ff noise estimate on both cores before its length is chosen.
     - The architecture gives the branch deck's mirror pole, 41.5, 48.3 and 23.9 MHz at tt, ss
       and ff, and names the loop deck's poles as fits. No mirror was shortened, because the
       amplifiers' bandwidth gains nothing short of about four times today's, beyond the power
       budget, so there is no flicker to cost. The model bench prints ota1_mirror_pole_mhz at
       every corner, 39.5, 45.9 and 25.1 MHz in the whole run of 912275f with R2's new load.
       On the variant no mirror of ota8 was shortened either: its model bench now runs ota8's
       own branch sweep, whose mirror pole reads 72.3, 79.9 and 45.9 MHz at tt, ss and ff, a
       fit named as such, and the zeros were chosen again at today's amplifiers (signoff sim of
       the variant's model bench at each corner on 210c9a4). Fixed in the plan; no circuit
       change.
   * - R79
     - The path-spread rows cannot close on the window edges alone, so edge lines taken from them do not show whether every mismatch sample holds its SNDR row.
     - major
     - The edge lines come from a model sweep of per-path charge errors at the measured Rf part, on each core's tt figures, at which every sample holds sndr_mismatch and sndr8_mismatch.
     - Not built yet; the sweep comes with the retimed phase generators. Open.
   * - R80
     - phasegen8's wb waits for the hold's drive, so its make edge runs through gates that its break edge does not, and a retimed window would still carry that chain.
     - major
     - The hold is released from the ring ahead of the clock, so that the clocked edge arrives last at every gate up to the reference gates, and the added float is costed in the window charge.
     - Not built yet. Open.
   * - R81
     - The gap sets D (0.2 % for 10 ps on four paths, 0.41 % on eight), so a retimed gap that moves with the corner moves the full scale.
     - major
     - D is held from the windows deck within 0.3 % of D Rin / Rf = 5/6 at tt and within 1 % of it over the corners.
     - Not built yet for the retimed generators; the variant's D stands in signoff/pending as window_charge8. Open.
   * - R82
     - A layout slip ahead of the retiming stage moves a window without changing its width, so a fault planted there is caught by no width row.
     - minor
     - The planted layout fault lies after the retiming stage and is caught by the systematic width row of the drawn generator.
     - Not built yet; the generators are not drawn. Open.
   * - R83
     - At a fixed R and a fixed lag an Rf's body area is fixed, so more Rf area costs lag or impedance, and the two mismatch coefficients ask very different areas.
     - major
     - Any Rf area is costed with the body lag alone under both coefficients, and only if the samples still miss their row once the edges are retimed.
     - Not costed; no Rf area was changed. Open.
