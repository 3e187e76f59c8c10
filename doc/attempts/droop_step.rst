Droop step attempts
===================

The droop row holds the decimated word to within 10 mV of the rail pin from 1.5 us after
a 100 mV step from 1.80 to 1.70 V, at tt_1v80_27c, with the decimator co-simulated. Before
these attempts the transistor loop limit-cycled at 1.70 V (runs of up to 15 equal bits)
and the row read 17.9 mV in a whole run and 34.5 mV in a later droop run with the
registered decimator, both on the extracted quantizer. The cause, excess loop delay from
the amplifiers' slow mirror and finite crossover, is described in the design failures.
Each attempt names the cells it ran on and the runs its figures come from. The bit-run
figures are taken at 1.70 V, from 200 to 700 ns of a copy of the dc_track deck with the
comparator outputs saved, except where the droop deck is named.

Attempt 1: faster mirror sinks in both amplifiers
-------------------------------------------------

The mirror sinks (96 x 6 um, mirror pole near 20 MHz) were made shorter so that the
amplifiers' transconductance stays flat past the loop crossover. Loop and noise benches on
copies of the cells, quantizer schematic, at every corner.

.. list-table::
   :header-rows: 1

   * - Sinks
     - Output load
     - pm1_deg (tt / ss / ff)
     - pm2_deg (tt / ss / ff)
     - vn_uv (tt / ss / ff)
   * - 19 x 1 um, 1 kOhm degeneration
     - none
     - 36.0 / 36.0 / 41.8
     - 17.8 / 17.9 / 21.5
     - 77.8 / 76.2 / 86.5
   * - 19 x 1 um, 1 kOhm degeneration
     - 0.4 pF
     - 45.1 / 48.1 / 44.5
     - 35.2 / 38.1 / 32.6
     - not run
   * - 19 x 1 um, about 0.5 kOhm degeneration
     - 0.4 pF
     - 47.4 / 50.2 / 46.5
     - 37.5 / 40.0 / 35.1
     - 83.0 / 80.7 / 93.0
   * - 16 x 1 um
     - none
     - 32.5 / 32.4 / 36.8
     - 13.3 / 12.7 / 16.5
     - 100.2 / 98.5 / 107.7
   * - 48 x 3 um
     - none
     - 54.9 / 53.8 / 60.9
     - 38.3 / 38.5 / 41.6
     - 77.9 / 76.5 / 86.9

With 16 x 1 um and 32 x 2 um sinks the mean run at 1.70 V fell from 6.5 to 3.1 and 4.1
equal bits, but every variant moved the mirror doublet next to the crossover and broke
the phase-margin rows, mostly in the second loop. Not kept.

Attempt 2: faster mirror sinks in OTA1 alone
--------------------------------------------

OTA1 took the sinks of attempt 1 while OTA2 kept its own, since the summing node's
response is OTA1's. Quantizer schematic.

.. list-table::
   :header-rows: 1

   * - OTA1 sinks
     - pm1_deg (tt / ss / ff)
     - vn_uv (tt / ss / ff)
     - mean run at 1.70 V
     - droop track_error_mv
   * - 48 x 3 um
     - 55.5 / 53.4 / 64.6
     - 79.1 / 77.9 / 87.5
     - 2.7
     - 88.3
   * - 60 x 3.5 um
     - 62.6 / 60.3 / 71.5
     - 78.4 / 77.1 / 87.1
     - 3.5
     - 29.4

The short stretch at the start of the run looked close to the behavioural loop, but over
the whole droop deck both versions limit-cycled with runs of 16 to 19 and the words burst
to 100 to 150 mV away from the rail 1.1 to 1.4 us after the step. Not kept.

Attempt 3: zeros chosen for the excess delay
--------------------------------------------

The behavioural loop with every window 2.5 to 3.5 ns late reproduces the transistor
cycle at the old zeros and shows which zeros tolerate the delay (design failures). The
amplifiers were left as they were and R2 and R4 were changed, with the lead capacitors
scaled where the table says so. Loop bench at every corner, then the droop deck at tt.
The last column is the worst word error from 1 us after the step, over 17 words.

.. list-table::
   :header-rows: 1

   * - R2 C1, R4 C2
     - Leads (ns)
     - Quantizer
     - pm2_deg (tt / ss / ff)
     - droop track_error_mv
     - worst word from 1 us (mV)
   * - 1.9 T, 1.0 T
     - 0.48, 1.43
     - schematic
     - 65.3 / 63.4 / 69.6
     - 9.58
     - 24.2
   * - 1.9 T, 1.0 T
     - 0.69, 2.1
     - schematic
     - 67.3 / 64.7 / 72.2
     - 10.3
     - 23.7
   * - 2.0 T, 0.7 T
     - 0.52, 1.46
     - schematic
     - 65.4 / 63.2 / 69.4
     - 24.6
     - 31.3
   * - 2.2 T, 1.3 T
     - 0.48, 0.97
     - schematic
     - 58.2 / 57.4 / 63.3
     - 12.2
     - 25.3
   * - 2.2 T, 1.3 T
     - 0.48, 1.40
     - schematic
     - 64.1 / 62.6 / 68.8
     - 8.36
     - 17.1
   * - 2.2 T, 1.3 T
     - 0.48, 1.40
     - extracted
     - 60.5 / 59.9 / 65.7
     - 5.92
     - 6.4
   * - 1.8 T, 1.0 T
     - 0.48, 1.40
     - extracted
     - 63.5 / 62.2 / not run
     - 14.7
     - 14.7
   * - 1.8 T, 1.2 T
     - 0.48, 1.40
     - extracted
     - 62.0 / 61.1 / 67.2
     - 7.87
     - 7.9

The zeros also set the model's SNDR, which the product model gives from the block
simulations of each corner (model bench, extracted quantizer, .noise estimate added). Both
resistors and capacitors move with the corner, so the zeros at ss_1v71_0c are about
1.25 times, and at ff_1v89_100c about 0.8 times, their tt values.

.. list-table::
   :header-rows: 1

   * - R2 C1, R4 C2 at tt
     - sndr_db (tt / ss / ff)
   * - 1.32 T, 0.70 T
     - 55.7 / 58.7 / 47.7
   * - 2.2 T, 1.3 T
     - 58.5 / 56.7 / 60.0
   * - 1.8 T, 1.0 T
     - 60.1 / 59.0 / not run
   * - 1.8 T, 1.2 T
     - 60.1 / 58.7 / 60.3
   * - 1.8 T, 1.2 T, widened window register, whole run of 612d504
     - 59.2 / 58.2 / 60.2

The first two rows come from ``signoff sim``. The two rows at 1.8 T before the last ran the
model bench's command directly on the block netlists of earlier signoff runs, without
signoff's ngspice settings (ngbehavior=hsa and the others of its .spiceinit), which moved
the SNDR by up to 0.4 dB against a run through signoff on the same cells. The last row is
the whole run of 612d504, on the cells that are kept.

The kept version is R2 C1 = 1.8 T and R4 C2 = 1.2 T (R2 = 4.5 kOhm, R4 = 12 kOhm, leads of
0.107 and 0.117 pF), which meets the droop row on the extracted quantizer at 7.87 mV, with
its words from 1 us after the step within 7.9 mV (2.2 mV rms about a mean of -3.1 mV) and
runs of at most 6 equal bits, and keeps the model's SNDR at 58 dB or more at every corner.
The stronger zeros of 2.2 T and 1.3 T track the droop better but leave 56.7 dB at
ss_1v71_0c.

Attempt 4: narrower bank switches
---------------------------------

With C1 and C2 as banks on the tuner's code (code 13, static), the zeros at 1.8 T and
1.2 T and one transmission gate of nfet_01v8_lvt 0.42/0.42 and pfet_01v8_lvt 0.84/0.35 per
unit, the droop bench read 9.78 mV (``signoff sim`` with ``--at code=13``, extracted
quantizer, 650 CPU seconds), against 8.29 mV with fixed C1 and C2. The pfet was cut to
0.42 um to take a third of the switches' capacitance off mid, which raised the model's
SNDR at tt from 58.98 to 59.26 dB. On transistors the droop row then read 27.328 mV (603
CPU seconds). The narrower pfet doubles the gate's resistance near 1.3 V (16 kOhm against
8 kOhm at tt), which the model does not carry, so the 0.84 um pfet is kept.

Attempt 5: the banks with the tuner
-----------------------------------

The banked loop of attempt 4 with R3 and R4 at widths that follow the unit resistor
(w = 0.69 and 2 um), the tuner in core_droop and the decimator held in reset until tuned,
the step at 800 ns after the first settled word (``signoff sim`` at tt in copies of the
main tree, extracted quantizer). The droop row read:

.. list-table::
   :header-rows: 1

   * - Variant
     - Code
     - track_error_mv
   * - OTA1 at twice the pair's gm, power-up through the tuner
     - 13
     - 20.5
   * - the same, lead across R2 of 10 units
     - 13
     - 15.2
   * - the same, R4 C2 at 1.4 T
     - 13
     - 19.3
   * - the same, R2 C1 at 2.0 T
     - 16
     - 12.7
   * - landed OTA1, power-up through the tuner
     - 16
     - 31.3
   * - OTA1 at twice the pair's gm, static code 13
     - 13
     - 12.7
   * - landed OTA1, static code 13
     - 13
     - 12.9
   * - landed OTA1, static code 13, first R3 and R4 widths
     - 13
     - 25.6
   * - OTA1 at twice the pair's gm, static code 13, first R3 and R4 widths
     - 13
     - 10.7

The words at 1.70 V alternate by 10 to 20 mV, and the figure moves by more than the row's
margin with changes that the model barely sees, so none of these is kept. Code 16 is the
tuner's wrong first decision (design failures, First decision in the running modulator).
The loop keeps its fixed C1 and C2, with which the droop bench is that of the whole run of
57259f5.

Attempt 6: native bank switches
-------------------------------

The banks of attempt 5 with the landed OTA1 and R3 and R4 at the widths that follow the
unit resistor, but with one native nfet in each bit (nfet_03v3_nvt, 0.6 um a unit at the
kit's least length of 0.5 um, gate on the code bit) in place of the low-threshold
transmission gates and their inverters. The switch table (``python3 sizing/switch.py``)
compares the gates over mid's swing at the three corners. The regular-threshold gate at
0.15 um reads 231 kOhm at 0.9 V at ss (design failures, Regular-threshold bank switches).
The native nfet keeps 3.9 to 10.0 kOhm from 0.5 to 1.3 V at ss, 0.08 to 0.20 ns with its
unit, and adds 1.6 fF at mid when on and 0.4 fF when off, where the low-threshold gate
read 17.1 kOhm (0.34 ns) and 4.8 fF. At code 13 at tt integrator1's mid carries 120 fF and
integrator2's 41 fF, of which the banks 108 and 27 fF (passives and loop decks), against
322 and 89 fF in attempt 4. Droop deck at tt with the static code 13 (``signoff sim`` with ``--at code=13``
on 709083d, extracted quantizer). The last four rows ran in copies of the tree as a
diagnosis only, with each on unit reaching mid through 1 Ohm and each off unit floating,
and a fixed network being that of the main tree.

.. list-table::
   :header-rows: 1

   * - Variant
     - track_error_mv
   * - native switches
     - 19.3
   * - each on switch 1 Ohm, no switch capacitance
     - 17.1
   * - the same, with integrator1's fixed network of the main tree
     - 19.3
   * - the same, with integrator2's fixed network of the main tree
     - 16.1
   * - both fixed networks of the main tree
     - 27.4

With the native switches the words from 600 ns after the step alternate by 60 to 150 LSB
(15 to 37 mV), the alternation growing through the run. Ideal switches leave the row
failed by almost as much, and the main tree's fixed networks in both integrators read
27.4 mV in this deck, against 8.29 mV in the main tree's droop deck. The switches and the
banked networks are therefore not what fails the row. This deck differs from the main
tree's in the tuner inside core_droop on the reference pins, the step at 800 ns in place
of 450 ns and the words read up to 2.72 us, so that deck and the words' growing
alternation are to be settled before the banks can be judged on the droop row.

Every run of this attempt, and of attempts 4 and 5, ran the droop deck at reltol 3e-3, at
which a fifth of the comparators' decisions in the running loop did not follow out2 (design
failures, Decisions under the relaxed tolerance). With the deck at the default of 1e-3, the
native switches and the static code 13 read 8.53 mV (``signoff sim`` with ``--at code=13``
on 709083d with the tolerance change of eba3937, extracted quantizer, in a work tree), so
the earlier figures of the banked loop do not judge the banks.

Attempt 7: the banks at the default tolerance
---------------------------------------------

The banks of attempt 6 with the droop deck at reltol 1e-3 and steps of at most 50 ps, the
tuner's tap held during the comparison, and the code pins' selection made in .param lines
(design failures, Tuner inside the banked core). ``signoff sim`` at tt_1v80_27c in a work
tree, extracted quantizer.

.. list-table::
   :header-rows: 1

   * - Code
     - track_error_mv
     - Words from 300 ns after the step
   * - static 13
     - 8.53
     -
   * - found by the tuner at power-up, 13
     - 9.50
     - 5.6 mV rms, worst 9.5 mV

The banks are kept. The fixed loop read 4.13 to 8.77 mV with the step moved from 430 to
470 ns and its words 4.1 mV rms, so the banked loop meets the row with less margin.


Variant at ratio 16
-------------------

droop8_model holds the eight-path variant's model to the droop row's 10 mV at ratio 16
(25 MS/s), the worst of five words from 1.5 us after the step over 40 step times 1 ns apart
across the 40 ns word period. Its first reading, on the cells of 01dd1f0 with the extracted
quantizer8 and no change made for it, is the starting point (model bench through ``signoff
sim`` at tt on 01dd1f0 and at ss and ff on cb4c34a, whose cells and model are the same).

.. list-table::
   :header-rows: 1

   * - Corner
     - droop_worst_mv
     - Worst step time
     - SNDR at OSR 64 (dB)
   * - tt_1v80_27c
     - 15.48
     - 811 ns
     - 52.90
   * - ss_1v71_0c
     - 16.94
     - 781 ns
     - 51.00
   * - ff_1v89_100c
     - 18.21
     - 805 ns
     - 51.59

At tt the 200 words scatter by 4.6 mV rms with a mean of -0.4 mV, and by 4.9 mV without the
noise estimate, so the figure is the word's own quantization noise at OSR 64. One transistor
droop run at tt (Project runs, Variant droop at ratio 16) reads 3.56 mV rms over 31 words and
6.82 mV over the five words, so the transistors sit below the model here as in the tone
records.

Attempt 1. R4 C2 was raised from 1.2 to 1.77 T with a 14-unit lead for the SNDR at OSR 128
(Margin and budget attempts, Variant SNDR at OSR 128), which raised the SNDR at OSR 64 by 2.3
to 3.5 dB. On the cells of 9e3f4f2 the row read 7.67, 15.72 and 9.13 mV at tt, ss and ff
(whole run), and one transistor droop run at tt 6.09 mV over the five words (Project runs,
Variant at R4 C2 of 1.77 T). At 1.2 T with the model's own Rf the row read 12.55 and 20.36 mV
at tt and ss (model bench through signoff sim on 536fbf6). The statistic was also taken on the
block figures of 9514220, whose Rin and Roff carried the corrected parts, at ten pairs of zeros and leads, R2 C1 of 1.8 to 2.2 T and R4 C2 of
1.77 to 2.5 T with R4 leads of 0.97 and 1.24 ns: the worst corner read 13.04 to 17.68 mV, and no
pair held 10 mV at every corner. The worst of 200 words moves by 3 to 5 mV between pairs whose
SQNR at OSR 64 differs by less than the sweep's scatter, so the row follows the words' spread,
about 4.6 mV rms at tt, and 10 mV needs about 4 dB more SQNR at OSR 64 at ss. The transistor
run at the new zeros is made by ``make run-droop8`` and recorded in Project runs.
