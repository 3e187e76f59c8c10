Margin and budget attempts
==========================

The project holds the modulator to margins beyond the specification's rows: an SNDR of
60 dB at every corner and over the mismatch samples (sndr_margin, sndr_mismatch), a noise
estimate of at most 60 uV at every corner (noise_budget), the slowest comparator decision
on 1 mV within 0.8 ns (comparator_delay), and the model's out2 within 10 % of the
transistors' when the transistors' bits drive it (replay). Each attempt names the cells it
ran on and where its figures came from. Every figure is from the model or from the
transistors with the extracted quantizer, as its row says.

SNDR margin
-----------

Attempt 1. OTA2 in its own cell with a 36 x 0.5 um pair, the lead across R2 cut from 0.48
to 0.30 ns and the lead across R4 from 1.4 to 0.91 ns, OTA1 at twice its pair current, and
the comparator with output drivers, on the first drawn array (model bench at each corner
in a work tree, with the fitted amplifiers). The SNDR read 59.14, 57.87 and 60.64 dB at tt,
ss and ff, so the shorter leads did not raise the worst corner, and the ss figure missed
the specification's 58 dB.

Attempt 2. The zeros chosen over the three corners at once with model/choose.py, which
scales R2 and R4 alike at every corner so that each corner keeps its own RC spread. With
the first array the worst corner of a three-tone sweep was near 59.9 dB at R2 C1 = 1.8 T
and R4 C2 = 1.0 T. The model bench read 59.85, 58.12 and 58.75 dB, but the droop row
read 9.82 mV against 7.87 mV at 1.2 T, so R4 C2 stayed at 1.2 T.

Attempt 3. The array at half impedance, its gates doubled and C1 at 4 pF. With R2 C1 at
1.6 T the fitted model read 60.57, 58.46 and 57.58 dB, because the loop's zeros fall with
the RC products at ff. A sweep over the three corners at once put the zeros back at 1.8 T
and 1.2 T. In the whole run of 57259f5, with the quantizer drawn in fingers of up to 8 um, the model reads 59.84, 58.06 and 59.51 dB at tt, ss and ff (SQNR 60.86, 58.25 and 60.46 dB), and the droop row 8.29 mV.

Attempt 4. C1 and C2 as banks of 3 x 3 um units on the tuner's code, R3 and R4 halved,
both leads in whole units, each corner at its ideal code (13, 1 and 30 at tt, ss and ff,
static), with the zeros kept at 1.8 T and 1.2 T (model bench through ``signoff sim`` with
``--samples 0``, extracted quantizer). With one transmission gate of a 0.84 um pfet per unit
the model read 58.98, 59.98 and 59.86 dB (SQNR 59.82, 60.56 and 60.92 dB), so the worst
corner rose from 58.06 to 58.98 dB and moved to tt. A 0.42 um pfet gave 59.26, 60.48 and
59.43 dB but failed the droop row (Droop step attempts), so it was not kept. At tt the
model without the switches' capacitance at mid reads 60.56 dB of SQNR, with ideal
amplifiers 59.64 dB, without the lag at S 59.28 dB and with instant comparators 59.82 dB,
so of the blocks none holds the SQNR back and the switches' capacitance is the lever.
A sweep of the zeros over the three corners at their codes (model/choose.py) gave 61.2 dB
at the worst corner for R2 C1 = 1.6 T and R4 C2 = 1.0 T, but lower zeros took the droop
step to 24.7 mV before (R38), and the droop row at 1.8 T and 1.2 T already reads 9.78 mV
with the banks, so the zeros stay. With R3 and R4 at widths that follow the unit resistor
(w = 0.69 and 2 um) the droop step on transistors read 12.7 to 25.6 mV at tt with a static
code and 19.3 to 31.3 mV through the tuner's power-up, and the agreement bench 5.85 mV at
ff, so the banks are not in the loop (design failures, Bank switches on transistors), and
the whole run keeps fixed C1 and C2.

Attempt 5. The banks of attempt 4 with one native nfet of 0.6 um a unit as each bit's
switch (Droop step attempts, attempt 6), each corner at the code that its own tuner deck
finds (13, 1 and 30), model bench through ``signoff sim`` with ``--samples 0`` on caf68d5,
extracted quantizer. The model read 59.86, 60.22 and 60.33 dB at tt, ss and ff (SQNR
60.15, 59.93 and 60.97 dB), so the worst corner rose from 58.06 dB (fixed C1 and C2, ss)
to 59.86 dB (tt). The passives deck put 120, 68 and 191 fF at integrator1's mid and 41,
29 and 58 fF at integrator2's at those codes. The loop deck read pm1_deg 88.8, 80.9 and
111.4 and pm2_deg 65.8, 65.4 and 68.9 at tt, ss and ff at the tuned code, and moved by at
most 1.6 degrees at codes 0 and 31. The droop step read 19.3 mV on transistors and the
agreement bench 4.96 mV at ff, so the banks still fail both rows.

Attempt 6. The tuned products 2 % below the replica's at code 13, with one unit fewer in
C2's fixed part (36) and four fewer in C1's (144), the tuner unchanged and the tune bench's
targets moved with them. This follows a model sweep on the block figures of the whole run
of 7de347e, with C1 and C2 scaled alike: at 0.98 the SNDR read 60.09, 60.43 and 60.46 dB
at tt, ss and ff, against 59.86, 60.22 and 60.33 dB at 1.00. At tt the sweep gave 59.01,
59.44, 59.64, 59.86, 60.09, 60.06 and 60.52 dB at 1.06 down to 0.94.

Built in a work tree on cff8bf7, with the windows deck's R3 as drawn. The runs were
``signoff sim`` of the model bench with ``--samples 0``, and of the droop, agreement, loop
and tune benches, on the extracted quantizer:

.. list-table::
   :header-rows: 1

   * - Figure
     - cff8bf7
     - Products 2 % lower
   * - Model SNDR at tt, ss, ff
     - 59.89, 60.17, 59.95 dB
     - 59.72, 60.55, 60.03 dB
   * - SQNR at tt, ss, ff
     - 59.66, 61.14, 61.30 dB
     - 60.93, 60.91, 61.76 dB
   * - Agreement at ff
     - 3.75 mV
     - 3.81 mV
   * - Residuals at tt, ss, ff
     - 0.00, 0.89, 1.38 % (whole run of 7de347e)
     - 0.00, 1.16, 1.90 %
   * - pm_int2 at ss
     - 65.4 degrees (whole run of 7de347e)
     - 65.45 degrees

- The worst corner fell from 59.89 to 59.72 dB, so the model's response to a 2 % change
  lies within the scatter of its three noise draws.
- The droop step read 4.87 mV at the bench's step at 800 ns, against 9.50 mV for the
  landed cells. Copies of the droop deck with the step at 780 and 820 ns read:
  - products 2 % lower: 5.36 and 10.97 mV;
  - the landed cells (the whole run of 7de347e): 7.83 and 5.60 mV.
- The step's phase moves the droop figure by up to 6 mV, so the smaller figure at 800 ns
  is no margin.

The change was not kept.

Analysis. The RC products are 25 % higher at ss and 20 % lower at ff than at tt. A lower
R2 C1 or R4 C2 raises the in-band loop gain at ss and loses stability margin at ff, so
every pair of zeros in the sweep leaves one of those corners near 58 to 59 dB. The SQNR
of the single 100 kHz tone also moves by about 0.5 dB with sub-percent changes of any block
figure. A loop filter whose coefficients follow the corner (C1 and C2 tuned on a code) is
the lever left. The tuner and its code are built, and banks whose switches the droop and
agreement rows accept are what it still needs.

With the comparator drawn as a mirror image the model reads 60.85, 60.56 and 60.01 dB at
tt, ss and ff (model bench through ``signoff sim`` at each corner on 2bee4a9), so the row
is met, by 0.01 dB at ff, which lies inside the scatter above.

Attempt 7. R2 C1, R4 C2 and both leads chosen again together, on the model with the block
figures of all three corners at once. With OTA1 carried as its two branches and the
assistant the model bench read 59.21, 59.61 and 59.19 dB at tt, ss and ff on the landed
cells (model bench through ``signoff sim`` with ``--samples 0`` on 50fe4b8, extracted
quantizer, codes 13, 1 and 30 from each bench's own tuner deck). model/choose.py of 54dab8c
read those three logs and swept the zeros, named at tt and code 13, with R2 and R4 scaled
alike at every corner and each lead a whole number of bank units. Each point is four 65536-sample records
with the tone centre 0.3 mV apart about 1.80 V, averaged in power, without the noise
estimate, and the droop figure is the model bench's own (40 step times, with the noise
estimate). Each column gives the worst of the three corners for the swings and the droop.

.. list-table:: Model sweep on the block figures of 50fe4b8
   :header-rows: 1

   * - R2 C1, R4 C2 (T)
     - Lead units (R2, R4)
     - SQNR tt, ss, ff (dB)
     - Worst (dB)
     - out1, out2 (V)
     - Droop (mV)
   * - 1.81, 1.21 (landed)
     - 10, 8
     - 59.54, 60.44, 60.45
     - 59.54
     - 0.321, 0.079
     - 7.91
   * - 1.4, 0.8
     - 12, 11
     - 62.14, 60.83, 62.19
     - 60.83
     - 0.291, 0.064
     - 7.18
   * - 1.4, 0.9
     - 12, 11
     - 61.86, 61.67, 62.14
     - 61.67
     - 0.295, 0.072
     - 8.15
   * - 1.4, 1.0
     - 12, 11
     - 61.63, 61.98, 61.95
     - 61.63
     - 0.292, 0.070
     - 8.15
   * - 1.5, 0.8
     - 12, 11
     - 61.87, 61.36, 62.33
     - 61.36
     - 0.297, 0.065
     - 8.89
   * - 1.5, 0.9
     - 12, 11
     - 61.81, 61.71, 62.37
     - 61.71
     - 0.301, 0.071
     - 7.91
   * - 1.5, 1.0
     - 12, 11
     - 61.71, 61.85, 61.39
     - 61.39
     - 0.301, 0.070
     - 7.42
   * - 1.6, 0.8
     - 12, 11
     - 62.06, 60.95, 62.05
     - 60.95
     - 0.303, 0.065
     - 8.89
   * - 1.6, 0.9
     - 12, 11
     - 61.51, 61.42, 61.32
     - 61.32
     - 0.310, 0.070
     - 7.91
   * - 1.6, 1.0
     - 12, 11
     - 61.83, 61.54, 61.59
     - 61.54
     - 0.309, 0.069
     - 7.91
   * - 1.5, 0.9
     - 8, 11
     - 61.72, 61.62, 62.16
     - 61.62
     - 0.301, 0.072
     - 7.42
   * - 1.5, 0.9
     - 16, 11
     - 61.93, 61.34, 61.81
     - 61.34
     - 0.301, 0.071
     - 8.15
   * - 1.5, 0.9
     - 12, 8
     - 62.11, 61.71, 61.51
     - 61.51
     - 0.301, 0.072
     - 6.69
   * - 1.5, 0.9
     - 12, 14
     - 61.70, 61.26, 61.79
     - 61.26
     - 0.296, 0.069
     - 8.89

Low R4 C2 costs the ss corner, whose products are 25 % above tt's, and the droop figure
rises toward 9 mV at 0.8 T. Points within about 0.3 dB of one another lie inside the scatter
of four records. 1.5 T and 0.9 T with 12 and 11 lead units, which keep both leads' time
constants near the landed 0.45 and 0.97 ns, give the highest worst corner with the droop
figure within 8 mV, and were taken: R2 at l 10.4 um (1.89 kOhm at tt) and R4 at l 26.7 um
(4.53 kOhm), both w 2, from the passives deck's law of 0.162 kOhm per um and 0.20 kOhm of
heads. Because these zeros lie below the landed ones, the droop bench ran first on
transistors at tt (``signoff sim`` on the cells of 38f3e14, extracted quantizer,
code 13 found at power-up) and read 2.70 mV, against 3.19 mV for the landed cells in the
whole run of 6f30960, so the candidate was kept. The edited cells then read:

.. list-table:: Benches on the cells of 38f3e14 (signoff sim with ``--samples 0``, extracted quantizer)
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - model sndr_db (sqnr_db)
     - 60.95 (61.59)
     - 60.60 (60.95)
     - 61.09 (61.72)
   * - the same on the landed cells
     - 59.21 (60.80)
     - 59.61 (59.92)
     - 59.19 (60.08)
   * - model out1, out2 swing at x = 0.8 (V)
     - 0.299, 0.071
     - 0.294, 0.065
     - 0.283, 0.062
   * - model droop_worst_mv
     - 5.71
     - 7.91
     - 4.54
   * - loop pm1, pm2 at the tuned code (code)
     - 68.33, 67.23 (13)
     - 64.06, 66.25 (1)
     - 80.43, 69.86 (30)
   * - loop pm1, pm2 at code 0, in the same run
     - 69.33, 67.77
     - 64.14, 66.30
     - 81.94, 70.94
   * - loop pm1, pm2 at code 31, in the same run
     - 67.22, 66.88
     - 62.27, 65.66
     - 80.39, 69.85
   * - droop track_error_mv
     - 2.70
     -
     -
   * - step s_largest_mv, peak and area error (%)
     - 8.13, 2.02, 19.09
     -
     -
   * - the same on the landed cells (54dab8c)
     - 8.34, 4.65, 14.31
     -
     -

The model's fitted responses moved with R2's load on OTA1 (fit1 0.45 dB and 1.61 degrees
at tt against 0.75 dB and 4.31 degrees), and the SNDR rose by 1.74, 0.99 and 1.90 dB, so
sndr_margin is met at every corner without mismatch. The tt figure stays just below the
61.0 to 61.6 dB that every mismatch sample needs (R75). The step bench's area error rose
from 14.3 to 19.1 % at tt, a row already pending. The tune bench's R4 C2 target is the new
product at tt and code 13, 4.4997 ns (Design failures, Tune target after a change of R4),
and its R4 C2 residual reads at most 0.67 % over the ten samples at tt, against the 0.57 %
that the landed cell's comment gives for R4 at 72 um2. The agreement bench at tt read a DC error of 0.71 mV, delta_mv
0.58 mV, the replay 7.47 %, the word ratio 0.69, s_shift 0.0016 mV and VDDA power 4.41 mW,
against 0.80 mV, 0.59 mV, 8.4 %, 0.69, 0.0024 mV and 4.40 mW in the whole run of 6f30960.
The planted faults of the window ring, the assistant's references and the replica's bits
still fail their rows at tt on these cells (sndr_typical 45.83 dB, s_edge 38.58 mV and
tune_residual 14.00 %).

The same sweep on the new cells' own block figures (model bench logs of 38f3e14) put the
worst corner at 61.23, 61.33 and 61.09 dB for R2 C1 of 1.4, 1.5 and 1.6 T at R4 C2 of
0.9 T with 12 and 11 units, so the choice holds once R2's load on OTA1 is in the fitted
responses. Eight units across R4 raised the worst corner from 61.33 to 61.61 dB, inside
the scatter of four records, while tt fell from 62.01 to 61.61 dB, and tt is the corner
whose samples need the margin, so no second candidate was built.

Variant SNDR at OSR 128
-----------------------

The variant aims at 64 dB of model SNDR at OSR 128 at every corner, against the locked sndr8
row's 58 dB. The whole run of 912275f read 63.87, 63.30 and 62.91 dB at tt, ss and ff with
R2 C1 at 2.0 T and R4 C2 at 1.2 T (T = 2.5 ns) and leads of 0.25 and 0.97 ns.

Attempt 1. The zeros and both leads were swept on the variant's own block figures of the
three corners at once (``python3 model/eight_path.py --own`` on the model bench logs of
5151088 through signoff sim, and the same sweep with each corner's window depths scaled to
the full-scale D as a restored D would give), each case the SQNR at OSR 128 over tones of 85,
100 and 115 kHz averaged in power, bounded by out1 within 0.35 V at 2.10 V. At today's
depths only one case of 240 held the swing, 66.65 dB at 1.8 T and 1.4 T against 65.74 dB at
today's zeros, whose out1 reads 0.397 V. With the depths at full scale the worst corner rises
to a plateau of 68.5 to 69.5 dB for R4 C2 of 1.6 to 2.2 T at any R2 C1 of 1.6 to 2.0 T, against
65.6 dB at today's 1.2 T, with out1 at 0.33 to 0.36 V. R2 C1 was kept, so that no zero falls
below today's, and R4 C2 raised to 1.77 T (R4 of l 26.25 um), where 14 lead units (1.24 ns)
hold pm8_int2 at 58.8, 60.0 and 59.4 degrees at tt, ss and ff and 11 units read 56.8 at tt
(loop bench through signoff sim on a copy of 5151088). The model bench then read 64.50,
64.68 and 63.49 dB at tt, ss and ff at today's D, and at OSR 64 56.39, 53.87 and 55.67 dB
against 52.90, 51.00 and 51.59.

On the cells of 9e3f4f2 (Rin and Roff of whole units, each path's charge over its own settled
Rf) the whole run read 64.63, 64.40 and 63.57 dB at tt, ss and ff. The .noise estimate of
77.9 uV at ff caps the SNDR there at 65.2 dB, so 64 dB asks about 70 dB of SQNR at ff, above
the sweep's plateau. The transistors' tone records at tt on the same cells then read 63.22 to
65.37 dB of SQNR and -64.7 to -72.4 dBc, none within the noiseless model's 65.62 to 77.48 dB,
with the in-band noise 5.5 dB over the model's, where at 1.2 T they had lain within the model's
spread (Project runs, Variant at R4 C2 of 1.77 T). The model's gain at the higher zero is not
the circuit's. R4 C2 taken back to 1.2 T with the model's own Rf read sndr8 63.71 and 63.36 dB at
tt and ss and agreement8 4.13 mV at ss against the specification's 4 mV (model bench through
signoff sim on 536fbf6), so 1.77 T stays. The aim of 64 dB is missed at ff, and the
transistors' records at the new zero stand in signoff/pending (tone_records8). A zero sweep
that holds the transistors' records beside the model's, and the noise at ff, are the levers
left.

SNDR over mismatch samples
--------------------------

In the whole run of 57259f5 the five samples at tt read 57.63 to 59.61 dB, so the worst sample is 2.2 dB below the nominal run. The limit is that of the SNDR
margin above. With C1 and C2 as banks, each sample at its own tuned code, the samples read
58.06 to 59.81 dB in the whole run of 7de347e and 58.20 to 59.76 dB in that of 4e19afc,
whose windows deck carries R3 as drawn. The worst sample, sample 2, stays 1.7 dB below the
nominal run.

With the comparator clocks matched and OTA1's mirror sinks at 47.4 x 4 um, the samples read
60.27 to 61.13 dB in the whole run of cf82677, against 60.60 dB for the nominal run, and the
row is met.

With the comparator drawn as a mirror image (Design failures, Comparator drawn off its own
symmetry) the samples read 59.81, 60.48, 59.83, 60.24 and 60.56 dB, against 60.85 dB for
the nominal run (model bench through ``signoff sim`` with its five samples on 2bee4a9), so
the row misses by 0.19 dB. The model run on sample 1's new figures with its old delay law
read 59.81 dB, and on its old figures with the new law 60.27 dB, as without the swap, so
the loss does not come from the delay deck. Of the other figures OTA2's fitted response
moved most, with the new comparator load on out2 (its bandwidth from 473.6 to 515.5 MHz in
sample 1), and the model's figure moves by a few tenths of a dB with such changes (Analysis
above). The row is pending again.

With R2 C1 at 1.5 T and R4 C2 at 0.9 T (SNDR margin, attempt 7) the ten samples at tt read
59.27 to 61.29 dB against 60.95 dB for the nominal run (model bench through ``signoff sim``
with 10 samples on 80bb10a). Two miss 60 dB: sample 9 at 59.27 dB with a path spread of
0.185 %, and sample 8 at 59.99 dB with 0.084 %. The five samples at 0.02 to 0.04 % read
60.61 to 61.29 dB. The row stays pending on the path spread.

With the phase generator's wire estimates added to those cells (Path spread attempts,
attempt 7) the nominal run reads 61.15 dB and the ten samples 58.78 to 61.35 dB (whole run
of 912275f). Two still miss 60 dB, sample 9 at 58.78 dB (path spread 0.185 %, its window
part 7.6 ps) and sample 10 at 59.90 dB (0.154 %, 8.3 ps). The other eight read 60.10 to
61.35 dB, sample 3 among them at 60.59 dB with a spread of 0.144 % and a window part of
4.8 ps. The two samples with the largest window parts read lowest, so the window edges are
the lever that the row waits for.

Noise budget
------------

Attempt 1. OTA1's pair current doubled, which took its current sources from 36.7 to
24.0 uV at tt and the estimate from 77.0 to 69.4 uV (69.0 at ss, 76.2 at ff).

Attempt 2. The array at half impedance, res_high_po units of 5.73 x 28.0 um. The array's
share fell from 55.8 to 39.4 uV at tt. In the whole run of 57259f5 the estimate is 57.0, 56.4 and 63.9 uV at tt, ss and ff, with the array at 39.4, 39.7 and 41.4 uV, OTA1's pair at 28.6, 26.5 and 34.6 uV and its current sources at 24.0, 22.5 and 28.6 uV.

Attempt 3. OTA1's pair at twice its gm (620 uA a side, W = 180 um, tail 1.24 mA) and its
top sources at 700 uA, with the C1 and C2 banks (noise bench through ``signoff sim`` in the
main tree at each corner's code). The estimate read 48.6, 47.8 and 54.2 uV at tt, ss and
ff, the pair at 24.5 uV and the current sources at 18.6 uV at ff, and VDDA power 4.34 mW
at tt. The row was met, but pm_int1 fell to 61.5 degrees at ss, the model's SNDR read
58.60, 59.49 and 59.19 dB, and the droop step 20.5 mV, and the change went out of the loop
with the banks (design failures, OTA1 noise at twice the pair's gm).

Attempt 4. OTA1's pair at twice its gm (W = 180 um, 620 uA a side, tail 1.24 mA) with fixed
C1 and C2, and its top sources at 700 uA narrowed from 587 to 300 um, a gm/ID of about 7 in
place of 9.4, with their reference diode at 3.2 um and 0.28 V across them at ss (commit
2879937, ``signoff sim`` in a work tree, extracted quantizer in the benches that carry it).
A gm/ID of 5 did not fit the headroom at ss (design failures, OTA1 top sources at a gm/ID
of 5). The figures were:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - noise vn_uv
     - 49.50
     - 49.66
     - 54.34
   * - OTA1 pair, current sources, flicker (uV)
     - 20.3, 14.6, 12.6
     - 18.8, 13.5, 12.0
     - 24.5, 18.1, 14.4
   * - pm1_deg, pm2_deg
     - 73.4, 59.1
     - 68.5, 58.4
     - 87.4, 64.5
   * - offset sigma, 30 samples (mV)
     - 0.93
     - 0.92
     - 0.94
   * - model sndr_db (sqnr_db)
     - 59.71 (59.54)
     - 57.49 (57.27)
     - 60.65 (61.42)
   * - OTA1 fit (dB, degrees)
     - 0.19, 1.08
     - 0.11, 0.59
     - 0.23, 1.39
   * - vdda_mw at 1.80 V
     - 4.36
     -
     -
   * - droop track_error_mv
     - 19.76
     -
     -

The noise row was met at every corner, with 5.7 uV to spare at ff. With 587 um sources at
a gm/ID of 9.4 the same loop read 49.5, 49.8 and 54.3 uV, so the narrower sources moved the
estimate by less than 0.1 uV. Their own share fell from 10.6 to 9.6 uV a device at ff, but
the sinks' and the top-source bias's rose by about as much, because at ff the sources sit
just below their saturation voltage and their output conductance takes a part of the pair's
signal current (OTA1's gain in the loop deck fell from 50.1 to 49.3 dB at ff). The narrower sources carry less drain capacitance
on the fold nodes, which raised pm_int1 at ss from 59.4 to 68.5 degrees. The five mismatch
samples at tt read 58.20 to 59.70 dB.

The model's SNDR at ss missed the specification's 58 dB, against 58.06 dB for the landed
OTA1 in the same work tree, and the droop row read 19.76 mV against 10 mV, with the words at
1.70 V alternating between about -19 and +20 mV. Four variants ran on copies of the tree.
An output capacitor of 8.5 x 8.5 um, which put OTA1's crossover back at 220 MHz (the landed
cell's is 226 MHz at tt), left the droop row at 17.84 mV. A 151 x 0.42 um pair, which cut
the model's capacitance at S at ss from 953 to 840 fF, read 57.92 dB at ss and 17.11 mV. A
pair at 1.5 times the landed gm (465 uA a side, tail 930 uA, 234 um sources) read 57.5 uV at
ff and 57.80 dB at ss, and the same with a 113 x 0.42 um pair 57.8 uV and 57.29 dB. None was
kept, and OTA1 stays as landed (design failures, OTA1 at twice the pair's gm in the fixed
loop).

Analysis. The pair's gm is the lever for the noise row, and twice the gm meets it in the
fixed loop, but every OTA1 with more gm that was run took the model's SNDR at ss 0.14 to
0.77 dB below the landed cell's and under 58 dB, and each one on the droop bench took
the droop step to 17 to 20 mV. The
landed loop holds those two rows with 0.06 dB and 1.7 mV to spare, so a stronger OTA1 needs
a loop filter with more margin at ss before it can land. A lower gm/ID for the top sources
is worth little in noise at the headroom that the output's top at ss leaves them.

Comparator delay
----------------

Attempt 1. Four output drivers from the inverter chain with the NAND SR latch behind them,
a 12 um pair and a larger latch: 0.74 to 0.88 ns at ss on the extracted quantizer.

Attempt 2. A keeper of two small inverters in place of the NAND SR latch: 0.80 ns at ss,
but the droop row read 12.5 mV and the SNDR 57.9 dB at ss, so it was not kept.

Attempt 3. The quantizer drawn with fingers of up to 8 um in place of 4 um, which shortens
the comparators' inner wires. In the whole run of 57259f5 the slowest path and bit resolve 1 mV in 0.55, 0.71 and 0.49 ns at tt, ss and ff, and the row is met.

The matched comparator clocks (Design failures, Comparator clock handover) made the row
miss at ss. With no other comparator switching beside a sampling edge,
each comparator's own clock kick puts its threshold about +25 to +28 mV above VCM on in2
at ss (in2 read 0.1 ns ahead of the clock). The delay deck's +28 mV sample then lands
within a millivolt of the threshold and takes 0.81 ns, against 0.53 ns at +53 mV, and the
law without a threshold term reads 1.10 ns for 1 mV at ss (model bench at ss on 0372407).
On the landed clocks the deck at ss read +29 mV in 0.59 ns on paths 0 and 1, whose
previous comparator reset beside the edge and cancelled part of the kick, while paths 2
and 3 did not decide at +27 mV at all, which the law left out. A fit with a threshold term
was tried on the deck's points and is not kept: at tt and ff no sample lies between the
threshold and +52 mV, so the threshold is not pinned and the fit puts it on the +52 mV
sample. The levers left are the kick itself (the input pair's coupling to the tail and
drains when the clock rises, against out2's impedance) and a delay deck whose least
overdrives bracket the comparators' threshold.

Attempt 4. Copies of the delay deck with in2 on a slow ramp showed that 8 to 11 mV of the
threshold came from the drawn comparator itself: with both inputs driven through 5 Ohm the
extracted comparator decided that far above VCM at tt and ss, and its schematic within
2 mV (Design failures, Comparator drawn off its own symmetry). The comparator is now drawn
as a mirror image about its tail, and the delay deck drives in2 through 5 Ohm, as VCM is
driven, so that the law's overdrive is the one at the comparator's inputs (Design
failures, Comparator delay read beside the threshold). Every sample of every path then
flips, both bits take 0.535 ns at 25 mV at ss, and the law reads 0.48, 0.68 and 0.37 ns
for 1 mV at tt, ss and ff (model bench through ``signoff sim`` at each corner on 2bee4a9).
The row is met again. A copy of the deck with 10, 5, 2 and 1 mV as well, at ss on the same
cells, put the threshold between -1.0 and -1.9 mV; the +1.0 mV sample took 0.694 ns and
the -1.9 mV sample 0.810 ns, so about 1 mV beyond the threshold takes near 0.75 ns, and the
law fitted from 25 to 100 mV reads the regeneration of small inputs about 0.07 ns short at
ss. The deck keeps 25 mV as its least overdrive, since the comparators' mismatch offsets in
the samples would otherwise move the small samples' true overdrive.

Replay
------

Attempt 1. The model with the fitted amplifiers, every Rf at S and each summing node's
capacitance, on the first array: 10.2 to 10.8 % at tt, 7.8 to 8.8 % at ss and 11.5 to
22.8 % at ff (agreement bench in a work tree). Doubling the lag of each Rf's current gave
6 to 8 % at tt, and opening the windows 0.2 ns later 8 to 9 %, so most of what is left at tt
and ss is in how each Rf's current reaches S, which the model carries as a first-order lag
of a distributed line. The lag was not tuned to the replay.

Attempt 2. The array at half impedance with the drawn gates and drivers of the final cells.
In the whole run of 57259f5 the worst rail reads 13.5 % at tt, 11.1 % at ss and 11.4 % at ff (8.0 to 13.5 % over the three rails at tt).

Attempt 3. The banks with native switches of attempt 5 of the SNDR margin, at ff (agreement
bench through ``signoff sim`` with ``--samples 0`` on caf68d5): 23.2 to 25.5 % over the
three rails, against 11.4 % with fixed C1 and C2 and 28 % with the low-threshold gates.
The transistors' DC error rose to 4.0 to 5.0 mV while the model read 0.03 to 2.06 mV, so
delta_mv read 4.96 mV against 4. The model carries the switches' capacitance at mid and
not their resistance, but the droop deck with 1 Ohm switches failed by almost as much as
with the native ones (Droop step attempts, attempt 6), so the resistance was not added to the model.

Analysis. At ff about 55 % of the leftover power is below 5 MHz, and a cubic in place of a
quadratic gives 7.8 to 12.4 %, so the model's slow states (amplifier poles near 0.7 to
1.4 MHz and the integrators' leak) still settle from a zero start within the 1 us run. A
warm-up of the model in closed loop before the replay was not stable (8 to 29 % with its
length) and was not kept.

Attempt 4. The matched comparator clocks, and the model's amplifiers fitted from a current
into their summing nodes with OTA1's mirror sinks at 47.4 x 4 um (Design failures, Amplifier
response seen by the windows). On the matched clocks alone the agreement bench read 16.3 to
23.2 % at tt, 14.8 to 17.5 % at ss and 29.7 to 43.1 % at ff (signoff sim on 0372407). Review
copies at ff with OTA1 replaced by its fitted response read 16.1 % at 1.80 V and 11.1 % at
1.95 V, and the model refitted from a current into S and S2 read 6.0 to 11.4 % at tt and
12.3 to 21.4 % at ff, 7.4 % at 1.80 V against a run at reltol 5e-4. With both changes in
the cells the bench reads 7.2 to 10.5 % at tt, 7.3 to 12.9 % at ss and 13.6 to 19.1 % at ff
(agreement bench through signoff sim on cf82677), against 10 %.

With the comparator drawn as a mirror image, which moved the paths' common threshold on
out2 from 24 to 37 mV (read from the agreement folders of the whole run of 97b9e5b) to 16 to 21 mV above VCM, the bench reads 9.9 to 14.5 % at tt,
5.7 to 13.2 % at ss and 4.9 to 15.2 % at ff (whole run of 59461c9). The worst corner fell
from 19.1 to 15.2 %, and tt rose from 10.5 to 14.5 %, at 1.80 V. This was not an attempt at
the replay, and the row stays pending.
