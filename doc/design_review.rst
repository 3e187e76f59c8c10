Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements
and the architecture. They worked concrete cases by hand and with small behavioural loop models,
and simulated no circuit. Each finding below was fixed in the architecture. The last two columns
name the bench, test or run that covers the finding and where it stands in this tree.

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
       dc_track at 1.50, 1.65, 1.95 and 2.10 V. Both run. The window charge is 0.885 to 0.965 of its ideal value at tt and 0.859 to 0.975 at ff, because S moves. dc_track meets the function rows at every corner on the schematic.
   * - R2
     - A one-sample pulse delayed by half a sample and the R2 zero alone cannot give a
       second-order noise transfer; SNDR falls to 57.7 dB at the slow corner.
     - major
     - R4 in series with C2 adds the second zero; R2 C1 and R4 C2 are set by the
       behavioural loop; t_w - t_pg is bounded to 0.2 ns.
     - behavioural loop SQNR (model/choose.py) and integrator swings at x = 0.8.
       The model sweep is run. The transistor transient at x = 0.8 with the swings
       printed is not run yet.
   * - R3
     - With one window held open the DC current into S is 10 to 41 uA, so both amplifiers
       rail in the operating point and .noise and AC loop gain are meaningless.
     - blocker
     - The noise bench holds two windows open, one to each reference. The noise and loop
       benches give C1 and C2 a bench-only 1 MOhm res_high_po.
     - noise and loop decks print v(s) - vcm, out1 and out2 and give no figure unless the
       operating point is valid. In place. A copy of each deck without the DC paths gave no figure when it was run during design.
   * - R4
     - Gaps of 50 to 250 ps move D from 0.990 to 0.950 and the DC budget to 9.3 mV.
     - major
     - Gap about 120 ps at tt and 90 to 190 ps over the corners with matched gating
       delays; VREFP and VREFN on-times within 0.3 %.
     - windows bench (least and largest gap, D for each reference) at every corner,
       dc_track at 1.65 and 1.95 V at ss_1v71_0c. Run. D is 0.906 to 0.928 in the windows bench, not 0.972, and the gap is negative, so the windows row is pending.
   * - R5
     - The fbpath gate falls up to 94 ps later than it rises, so a 50 ps gap at the phase
       generator becomes an overlap at the switches. A 4-frame bench misses it.
     - major
     - gap_ps is measured on the four Rf currents (open above 1 % of the on-value).
     - windows bench, at least 8 frames with a forced bit sequence that gives every
       boundary all four bit pairs, at every corner. Run. The least gap is negative at every corner, so the windows row is pending.
   * - R6
     - OTA1 sinks sized for swing alone give 102 uV rms of noise at ff_1v89_100c with
       flicker included.
     - major
     - A flicker line for each device group in the noise budget; OTA1 sinks have L of
       4 um or more.
     - noise bench at every corner, with each device group's share. Run at every corner with the shares printed. OTA1's sinks have L = 6 um.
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
     - droop bench; dc_track at 1.70 V at tt as a project run. The droop run is voided by co-simulation errors and pending. The 1.70 V dc_track run is not run yet.
   * - R9
     - VREFN sinks 45 uA plus pulses, and each Ohm of source impedance costs about 0.1 mV.
     - minor
     - References come from 5 Ohm sources; a budget line for the drop.
     - every bench feeds the references through 5 Ohm (benches/sources.spice); the
       10-times run at 1.65 and 1.80 V is a project run. Every bench uses 5 Ohm. The 50 Ohm run is not run yet.
   * - R10
     - The rows imply about 75 ngspice runs, not 30.
     - major
     - The model bench is separate from agreement, and no planted fault reruns
       dc_track; dc_track is settling plus 2 us.
     - CPU time of every bench from report.json, recorded in the README. A dc_track run takes 16 to 22 minutes, far more than its 3-minute budget.
   * - R11
     - VREFP on the PMOS drain forward-biases the VDDA well if the reference comes up
       first.
     - minor
     - The datasheet states the power-up order, VDDA first.
     - start-up transient ramping VDDA with the clock running, a project run. The start-up run and the datasheet are not done yet.
