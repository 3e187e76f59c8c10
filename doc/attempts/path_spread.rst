Path spread attempts
====================

The path-spread row holds the rms spread of the four paths' window charges, about their
mean, to at most 0.1 % in every one of 10 fixed-seed mismatch samples at tt_1v80_27c. Each
attempt below names the cells it ran on and where its figures came from.

Attempt 1
---------

Cells: the redesigned feedback paths and phase generator (far ends held at VCM, reference
gates of about 300 Ohm), with resistor units of 5.73 x 57.55 um. Windows bench on the
schematic, ``signoff sim`` with ``--samples 10`` at tt_1v80_27c.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - path_spread_pct
     - 0.056
     - 0.082
     - no figure
     - 0.097
     - 0.284
     - 0.148
     - 0.156
     - 0.103
     - 0.133
     - 0.087

Four of the nine measured samples meet the row, and the worst is 0.284 %. Sample 3 gave no
figure because one comparator's offset and the bench's kickback left it without every bit
pair, which the bench now avoids with a stiffer forcing source. Without mismatch the spread
is 0.05 %. The spread follows the window widths, which differ by up to 28 ps between paths
in sample 5, while the resistor units account for about 0.04 %. An earlier version of the
same cells, with a minimum-length hold inverter, gave 0.21 to 0.41 %, and the long-channel
inverter halved it.

Analysis. 0.1 % of a 4.9 ns window is 4.9 ps, so each path's window edges must match to
about 3 ps rms. The edges are set by minimum-size devices in the window register, the ring
NAND3, the drivers and the fbpath gates, whose threshold mismatch gives several ps each.
Larger gate area in that chain, about four times for half the spread, or all four windows
timed from one common edge, are the levers left.

Committed cells
---------------

Cells: the same feedback paths and phase generator with resistor units of 2.85 x 28.0 um,
which were chosen for the loop's sake (the lag of the 5.73 um units made the loop
limit-cycle). Windows bench on the extracted quantizer, 10 samples at tt_1v80_27c, from
whole runs of the clean clone. The first row is from the second whole run. The second row
is from a later whole run with the present post script, because the first definition
averaged each path over its windows of both bits. The forced bits leave paths 0 and 1 with uneven counts of
the two bits after settling, and VREFP and VREFN deliver charges about 1.4 % apart on the
extracted quantizer, so that mix alone read as 0.098 % of spread without mismatch. Each
path's charge is now the mean of its VREFP and VREFN charges.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - path_spread_pct, first definition
     - 0.102
     - 0.134
     - 0.156
     - 0.084
     - 0.363
     - 0.157
     - 0.162
     - 0.098
     - 0.134
     - 0.157
   * - path_spread_pct, present definition
     - 0.090
     - 0.093
     - 0.142
     - 0.094
     - 0.279
     - 0.114
     - 0.174
     - 0.123
     - 0.105
     - 0.104

Three of the ten samples meet the row, and the worst is 0.279 %. Without mismatch the
extracted quantizer reads 0.024 % (0.023 to 0.028 % over the corners), so what remains is
mismatch: the 2.85 um units give about 0.07 % and the timing devices the rest.
