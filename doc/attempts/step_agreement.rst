Step agreement attempts
=======================

The step bench holds the model against the transistors on one bit change at a window
boundary: S's peak about VCM and S's area about VCM up to the next edge, each in both
directions, with the assistant and without it. The project's rows step_peak and step_area
hold the worst direction of the assisted step within 10 % of the transistors' at every
corner. The transistors' S stays within the s_edge row's 15 mV in every attempt below.

Attempt 1
---------

Cells: the assistant with Ca at 128 units and the first OTA1 (90 um pair, 4.0 mS at tt).
The model carries OTA1 as its two branches, each a cubic through the branch sweep's
currents and flat beyond its cascode's current, entering the fitted response as a
deviation current over gm through the mirror pole, and the assistant as x, Ra and Ca into
out1, its current added to the direct branch's deviation. The first step deck drove one
far end through 150 Ohm and 100 fF with 100 ps edges in a 0101 pattern at a 1.80 V rail,
with the assistant's bit from a 50 Ohm source.

.. list-table:: Peak error, worst direction (step bench by hand on model runs' netlists)
   :header-rows: 1

   * - Corner
     - Assisted (%)
     - OTA1 alone (%)
   * - tt_1v80_27c
     - 265
     - 9.0
   * - ss_1v71_0c
     - 210
     - 13.3
   * - ff_1v89_100c
     - 430
     - 4.9

The deck's assistant switched 100 to 190 ps after the far end on its own gates, which the
circuit never does, since one window edge drives both. Not kept.

Attempt 2
---------

The step deck runs the phase generator and the quantizer itself into both integrators, the
comparators deciding a 0101 pattern from in2, so every window edge is a bit change with the
circuit's own timing, and the model is driven by the deck's own far-end and x moves. The
model's assistant current lags x by (6/7) squared of the paths' lag, and reaches out1 through
its own impedance, the fitted response over OTA1's transconductance with the mirror pole, the
fold-node pole and the right-half-plane zero taken out. Same cells as attempt 1.

.. list-table:: Step bench by hand, attempt 2
   :header-rows: 1

   * - Corner
     - Transistors assisted, fall / rise peak (mV)
     - Model assisted (mV)
     - Peak / area error (%)
     - OTA1 alone, peak / area error (%)
   * - tt_1v80_27c
     - -7.57 / +10.00
     - -14.05 / +16.37
     - 85.7 / 41.5
     - 6.8 / 10.2
   * - ss_1v71_0c
     - -5.74 / +9.00
     - -9.59 / +12.31
     - 67.1 / 29.2
     - 13.5 / 11.6
   * - ff_1v89_100c
     - -8.74 / +11.32
     - -22.22 / +24.02
     - 154.1 / 91.9
     - 3.2 / 1.5

The model's assistant charge per window was within 6 % of the deck's, but out1 moved much
faster on the deck 0.5 to 2 ns after an edge (71 mV 1 ns after the rise against the model's
25 mV), so out1's impedance was the error. Not kept.

Attempt 3
---------

Cells: OTA1 at 1.8 times its gm (120 um pair, 7.3 mS at tt) and the lead at 10 units.
out1's impedance with S held at VCM is taken from the loop deck's own current injection
into out1, as out1's response plus OTA1's loaded gain times S's response, fitted as the
amplifiers are (0.10 to 0.11 dB and 0.54 to 0.65 degrees from 10 kHz to 1 GHz at every
corner) and carried in the model in place of the computed form.

.. list-table:: Step bench by hand, attempt 3
   :header-rows: 1

   * - Corner
     - Transistors assisted, fall / rise peak (mV)
     - Model assisted (mV)
     - Peak / area error (%)
     - Computed impedance on the same decks, peak / area (%)
     - OTA1 alone, peak / area error (%)
   * - tt_1v80_27c
     - -6.37 / +8.34
     - -6.62 / +8.73
     - 4.7 / 14.3
     - 44.2 / 16.1
     - 8.6 / 6.0
   * - ss_1v71_0c
     - -4.76 / +7.64
     - -5.26 / +7.55
     - 10.5 / 57.0
     - 81.2 / 21.4
     - 19.2 / 23.3
   * - ff_1v89_100c
     - -7.69 / +9.55
     - -9.16 / +10.83
     - 19.1 / 13.6
     - 99.2 / 42.0
     - 4.6 / 4.0

At tt the assisted fall's area is 14 % high and the rise's 7 %, so the model's antisymmetric
excursion is about 10 % too large. At ss the model without the assistant is 19 to 23 % off,
so OTA1's branch or clip model, not the impedance, is the error there (its branches clip at
86.8 uA at code 1). Kept, as the best of the three.

State
-----

step_peak and step_area stand in signoff/pending with the figures of the whole run. The
levers left are OTA1's branch model at ss (the clip acting after the fold node's pole) and
the assisted area's antisymmetric part.

Eight-path variant
------------------

The variant's step bench (``make run-step8``) runs the same procedure on its own network,
ota8 as its two branches from its own branch sweep and the assistant of cells/assist8.spice,
with a 00110011 pattern so that each bit change settles for 5 ns. No row holds it yet, and
the 10 % of the four-path rows is the aim. On the cells of 3052028 (Project runs, Variant's
first integrator with the assistant) the assisted step reads S's peak 19.4, 43.7 and 17.1 %
and its area 20.4, 53.7 and 17.9 % from the transistors' at tt, ss and ff, the model above
the transistors in every case. Without the assistant the model reads 9.0, 16.4 and 6.5 % on
the peak and 11.7, 20.1 and 9.8 % on the area. The assisted error is thus mostly the
assistant's part, as in the four-path core before attempt 3, and at ss it is the largest
there as well, where the fall's area on transistors (-10.3 mV ns) is about two thirds of the
model's (-15.8 mV ns).
