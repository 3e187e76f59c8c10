Variant mismatch attempts
=========================

The eight-path variant's rows over mismatch samples are project rows at tt. sndr8_mismatch
holds the variant model's SNDR at OSR 128 to at least 62 dB in every sample. path_spread8
holds the rms spread of the eight paths' delivered window charges to at most 0.043 %, the
spread at which the model at tt loses 1 dB of SNDR at OSR 128 on the worst of 12 fixed-seed
error patterns (scripts/spread_sweep8.py on the variant's tt block figures; the mean loss
reaches 1 dB at 0.062 %). Over a 2.5 ns window, 0.043 % is 1.08 ps rms of window width if
the Rf units take none of it, or 0.76 ps with the spread split equally between edges and Rf.
CI runs three samples (design review R72), and ``make run-mismatch8`` runs ten.

Attempt 1
---------

Cells: today's gates on the edge path (window register, ring NAND3, drivers and fbpath
enables), each path's Rf of seven res_high_po units of 5.73 x 28.0 um, quantizer8 as a
schematic. Ten samples of the variant's model bench at tt in its mismatch mode, every
sample at its own tuner code, which is 13 in all ten (signoff sim of the model bench with
10 samples on a copy of 512a354 with the bench's mismatch mode, the model before each
path's own Rf divided its charge).

.. list-table:: Variant samples at tt, schematic quantizer8
   :header-rows: 1

   * - Sample
     - Path spread (%)
     - Edge part (%)
     - Edge (ps)
     - Rf part (%)
     - SNDR, OSR 128 (dB)
   * - 1
     - 0.151
     - 0.154
     - 3.85
     - 0.034
     - 59.75
   * - 2
     - 0.156
     - 0.132
     - 3.31
     - 0.049
     - 62.13
   * - 3
     - 0.138
     - 0.118
     - 2.94
     - 0.062
     - 62.78
   * - 4
     - 0.205
     - 0.181
     - 4.52
     - 0.082
     - 63.59
   * - 5
     - 0.131
     - 0.138
     - 3.45
     - 0.091
     - 60.11
   * - 6
     - 0.150
     - 0.144
     - 3.59
     - 0.037
     - 61.86
   * - 7
     - 0.095
     - 0.107
     - 2.67
     - 0.048
     - 62.89
   * - 8
     - 0.093
     - 0.093
     - 2.34
     - 0.082
     - 63.35
   * - 9
     - 0.107
     - 0.112
     - 2.79
     - 0.023
     - 62.38
   * - 10
     - 0.140
     - 0.109
     - 2.72
     - 0.090
     - 64.18

Every sample misses path_spread8, by 2.2 to 4.8 times, and three of ten miss
sndr8_mismatch, the worst by 2.25 dB. The edge part is at least as large as the Rf part in
every sample: the paths' window widths differ by 2.9 to 5.1 ps rms against 0.61 ps in the
nominal run, as design review R73 foresaw for today's gates in a 2.5 ns window. The edge
part needs about three to four times less spread and the Rf part about 0.03 %. The levers
are the plan's: larger gates on the edge path, with phasegen8's power and the comparators'
load re-budgeted, and larger Rf units. Neither was tried in this attempt.

The model delivers each window's measured charge whatever the path's own Rf, so its SNDR
does not see the Rf part. Dividing the charge by the Rf that the windows deck reads was
tried and taken back, because that reading does not settle in a 2.5 ns window on the
extracted quantizer8 (Design failures, Model charge without the path's own Rf).
