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

Attempt 2
---------

Cells: the committed feedback paths and resistor units, with a phase generator whose
timing devices were widened where the window matching table (``python3 sizing/match.py``,
phase generator and feedback paths with the kit's mismatch, Rf ideal, six seeds) showed
the spread to come from. The pull-up of each window NAND3's closing literal, 1.5 um wide
before, set most of the spread and is now 6 um (close_wp), and the four window-register
flops and the clock inverter that drives them are twice as wide (register_s = 2). No
device was added. Windows bench on the extracted quantizer, ``signoff sim`` with
``--samples 10`` at tt_1v80_27c, run attempt2.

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
     - 0.129
     - 0.066
     - 0.003
     - 0.023
     - 0.034
     - 0.056
     - 0.049
     - 0.039
     - 0.077
     - 0.030

Nine of the ten samples meet the row, and the worst is 0.129 % in sample 1, whose paths 2
and 3 differ by 0.29 %. Without mismatch the extracted quantizer reads 0.024 %, as before.
On the mismatch table the timing spread fell from 0.130 to 0.067 % rms over its six seeds.
The samples are not paired with those of the committed cells: operating points of each
sample's own deck and seed give other resistor values than before (the Rf spread of
sample 2 reads 0.105 % with the committed cells and 0.048 % with these), so the kit's
random draws moved with the new expressions.

The bench takes each window's charge as its far end's voltage over the replica's Rf, so
the mismatch of a path's own Rf reaches the figure only through the reference gate's
divider. Read from those operating points, the four Rf of these ten samples spread by
0.034 to 0.156 % (0.102 % and 0.156 % in samples 5 and 6). Folded into the bench's charges
by their ratios, the spread would read 0.034 to 0.199 %, and four samples would miss.

The cells are kept. At every corner the extracted quantizer's D stays within 0.7 % of its
tt value, and the schematic's least gap is 75 ps at tt. The neighbour-bit spread exceeds
0.1 % at tt and ss, as it did with the committed cells (0.104 and 0.110 %).

.. list-table::
   :header-rows: 1

   * - Corner
     - d_vrefp
     - d_vrefn
     - neighbour_spread_pct
     - gap_ps, schematic
   * - tt_1v80_27c
     - 0.9523
     - 0.9683
     - 0.101
     - 75
   * - ss_1v71_0c
     - 0.9458
     - 0.9637
     - 0.110
     - 100
   * - ff_1v89_100c
     - 0.9569
     - 0.9697
     - 0.095
     - 54

The dc_track bench with the extracted quantizer at tt_1v80_27c reads 3.7 mV at 1.65 V and
6.7 mV at 1.95 V (run a2_dc), against 0.7 mV at 1.95 V with the committed cells. At 1.94
and 1.96 V the same cells read 2.5 and 2.4 mV (run a2_dc_near), so most of the 1.95 V
figure belongs to that rail's bit pattern and not to the 0.2 mV that the change of D
accounts for.

The windows bench now divides each path's charge by that path's own Rf (printed as rf0 to
rf3, the far end's drop over the pin current against the replica), so the row holds Rf
and window width together. The same cells with the loop's zeros at 1.8 T and 1.2 T, read
that way (windows bench, extracted quantizer, 10 samples at tt_1v80_27c):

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
     - 0.211
     - 0.041
     - 0.042
     - 0.067
     - 0.117
     - 0.195
     - 0.081
     - 0.086
     - 0.074
     - 0.119

Six of the ten samples meet the row, and the worst is 0.211 %. Without mismatch it reads
0.022 %.

Analysis after attempt 2
------------------------

Seven 2.85 x 28.0 um units give each Rf about 0.09 % of body mismatch with the sign-off
models' coefficient, and the rms spread of four such paths exceeds 0.1 % in about one
sample in four from the resistors alone. The timing devices now add about 0.07 % rms. To
hold every one of ten samples within 0.1 %, each path must match to about 0.045 % rms,
which needs about four times the resistor area. The body capacitance grows with it, and
the lag of the current at S (0.43 to 0.49 ns at tt now) would reach about 1.8 ns, or about
0.9 ns with every resistor halved and C1 and C2 doubled (design review R18). Lags near
1 ns made this loop limit-cycle before its zeros were moved, so that change must be taken
through the product model and the droop bench together. It has not been made. The model's
SNDR over the same mismatch samples is held by the project row sndr_mismatch, which is
what the path spread threatens.

Attempt 3
---------

Cells: the cells of 612d504 with every resistor unit of the quantizer at 5.73 x 57.55 um
(about four times the area, the same resistance) and the window register three times as
wide (register_s = 3). Windows bench on the quantizer's schematic, ``signoff sim`` with
``--schematic --samples 10`` at tt_1v80_27c, in a copy of the tree. The cells were not
drawn.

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
     - 0.363
     - 0.377
     - 0.329
     - 0.325
     - 0.389
     - 0.342
     - 0.352
     - 0.359
     - 0.297
     - 0.315
   * - each sample's charges over the nominal run's
     - 0.021
     - 0.044
     - 0.069
     - 0.044
     - 0.062
     - 0.034
     - 0.019
     - 0.009
     - 0.118
     - 0.078

Without mismatch the row reads 0.359 %. With these units the current at S lags the
reference gate by 1.14 to 1.29 ns, and in the middle of a window the far end's drop over
the pin current is not yet the resistance, so the bench reads each Rf 6 to 7 % low and
1 % apart between paths. The row then measures the bench, not the paths. The second row of
the table takes that pattern out by dividing each sample's four delivered charges by the
nominal run's. On that reading nine of the ten samples are within 0.1 % and the worst is
0.118 %, against 0.191 % for the 2.85 um units of 612d504 read the same way.

The cells are not kept. Their lag is more than twice that of the committed units, and the
loop has not been checked with it, and the windows bench would need a DC measurement of
each Rf to read such lines. With these three attempts the row is out of reach in this tree:
the resistor area that brings the mismatch near 0.1 % gives a lag that the loop and its
zeros were not chosen for.

Attempt 4
---------

Cells: the array at half impedance, every unit 5.73 x 28.0 um at the same length as the
first drawn core's, so that the lag of each Rf's current at S stays at 0.61 to 0.63 ns at
tt, with the reference, hold and enable gates of each path twice as wide and the quantizer
drawn in fingers of up to 8 um. Windows bench on the extracted quantizer, whole run of
57259f5, 10 fixed-seed samples at tt_1v80_27c.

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
     - 0.102
     - 0.140
     - 0.120
     - 0.056
     - 0.125
     - 0.092
     - 0.086
     - 0.066
     - 0.035
     - 0.134

Five of the ten samples are within 0.1 %, the worst is 0.140 %, and the nominal run reads
0.016 %. The wider units halve each Rf's own mismatch, and what is left is mostly the
window edges, which the phase generator sets through its window register, rings and
drivers. Those are still a schematic with estimated wire loads, and their edges are to be
drawn alike for the four paths, so the row waits for the drawn phase generator.


Split of the charge part
------------------------

The windows bench prints each sample's spread in two parts: the charge part, from each
path's window charge over the replica's Rf, and the Rf part, from each path's own Rf. The
charge part is split further by ``python3 scripts/spread_split.py FOLDER``. A path whose
window is longer than the mean by dt delivers dt over the 5 ns period more of the
replica's charge, and that share of each path's charge deviation is the width part. The
rest comes from the reference gates and the far ends. The tail part is the spread of the
charge that reaches S after the reference gate has closed (tail0 to tail3). It is taken at
S and also carries each Rf's lag, so it is a guide to the rest and not a share of it. Each
part is the rms over the four paths in % of the mean charge.

The cells of 7048c63 (those of attempt 4 after the OTA1 and bank changes of main), windows
bench on the extracted quantizer, ``signoff sim`` with ``--samples 10`` at tt_1v80_27c, run
spread0 (41 CPU-minutes for the nominal run and the 10 samples):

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
     - rms
   * - path_spread_pct
     - 0.088
     - 0.161
     - 0.132
     - 0.053
     - 0.107
     - 0.104
     - 0.106
     - 0.058
     - 0.035
     - 0.152
     - 0.107
   * - charge part
     - 0.084
     - 0.133
     - 0.094
     - 0.061
     - 0.080
     - 0.055
     - 0.032
     - 0.051
     - 0.033
     - 0.099
     - 0.078
   * - width part
     - 0.076
     - 0.041
     - 0.045
     - 0.061
     - 0.068
     - 0.076
     - 0.015
     - 0.088
     - 0.078
     - 0.081
     - 0.066
   * - rest
     - 0.034
     - 0.126
     - 0.093
     - 0.028
     - 0.028
     - 0.126
     - 0.037
     - 0.069
     - 0.058
     - 0.061
     - 0.075
   * - tail part
     - 0.031
     - 0.124
     - 0.079
     - 0.058
     - 0.024
     - 0.134
     - 0.055
     - 0.064
     - 0.083
     - 0.070
     - 0.079
   * - Rf part
     - 0.046
     - 0.032
     - 0.052
     - 0.028
     - 0.037
     - 0.063
     - 0.088
     - 0.033
     - 0.049
     - 0.064
     - 0.052

Six samples miss the row, and the nominal run reads 0.036 % (charge part 0.033 %, Rf
part 0.045 %, which is the extracted layout's own difference between the four Rf). The
rest is the larger share, and it follows the tail: the rest less the tail reads 0.033 %
rms. In samples 6, 8 and 9 the rest and the width part are of opposite sign in
most paths, as a reference gate that closes late would give, with a wider window and a
shorter float of the far end before the hold takes it. The tail is about 0.148 of the replica's window
charge, and right after the close the far end still drives about 45 uA into S, so each ps
by which a path's hold starts late adds about 0.02 % to its charge. The hold starts where
the phase generator's hold inverter (xd0 to xd3, 1.5 and 3 um at 0.15 um) senses the
skewed inverter's slow falling edge, so that inverter's threshold mismatch is the first
lever. The width part comes from the window register, ring and drivers as before.

Attempt 5
---------

Cells: those of 7048c63 with the phase generator's hold inverters (xd0 to xd3) twice as
wide and twice as long (hold_s = 2, 3 x 0.3 um and 6 x 0.3 um), the same drive with four
times the area. On the window matching table (``python3 sizing/match.py``, now with the
half-impedance Rf of 11.6 kOhm and 30 fF on each far end) the spread fell from 0.073 to
0.063 % rms over its six seeds. Windows bench on the extracted quantizer, ``signoff sim``
with ``--samples 10`` at tt_1v80_27c, run spread5, stopped after three samples (16
CPU-minutes for the nominal run, three samples and two unfinished ones).

.. list-table::
   :header-rows: 1

   * - Sample
     - nominal
     - 1
     - 2
     - 3
   * - path_spread_pct
     - 0.040
     - 0.107
     - 0.138
     - 0.115
   * - charge part
     - 0.040
     - 0.106
     - 0.114
     - 0.072
   * - Rf part
     - 0.043
     - 0.046
     - 0.031
     - 0.053
   * - gap_ps
     - 185
     - 183
     - 180
     - 167

The larger gate of the hold inverter slows the skewed inverter's edge, so the hold starts
later and the tail grows from 0.148 to 0.163 of the replica's charge. D at tt rose from
0.9766 to 0.9852 (VREFP) and from 0.9839 to 1.0084 (VREFN), 2.5 %, which moves the full
scale, and sample 1 read 0.107 % against 0.088 % before. The run was stopped there and
the cells are not kept. The table's mean charges rose as well, by 1.0 % (VREFP) and 1.4 %
(VREFN), so part of its gain may come from the later hold, which takes a far end that has
drained further.

Attempt 6
---------

Cells: those of attempt 5 with the skewed inverter's pull-down 1.6 um wide in place of
1.33 um (hold_w), which brings the hold's start back so that D at tt stays within 0.8 % of
that of 7048c63 (on one seed of the window matching table the mean charges moved by
-0.05 % and +0.24 %). The table reads 0.062 % rms over its six seeds. Windows bench on the extracted quantizer, ``signoff sim`` with
``--samples 10`` at tt_1v80_27c, run spread6 (43 CPU-minutes for the nominal run and the
10 samples). The resistor draws are paired with those of the split above, as the Rf parts
show.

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
     - rms
   * - path_spread_pct
     - 0.105
     - 0.126
     - 0.097
     - 0.023
     - 0.133
     - 0.073
     - 0.095
     - 0.024
     - 0.072
     - 0.139
     - 0.097
   * - charge part
     - 0.101
     - 0.102
     - 0.059
     - 0.039
     - 0.108
     - 0.040
     - 0.044
     - 0.022
     - 0.073
     - 0.083
     - 0.073
   * - width part
     - 0.117
     - 0.042
     - 0.029
     - 0.044
     - 0.072
     - 0.107
     - 0.040
     - 0.089
     - 0.069
     - 0.043
     - 0.071
   * - rest
     - 0.048
     - 0.118
     - 0.073
     - 0.043
     - 0.037
     - 0.124
     - 0.029
     - 0.079
     - 0.065
     - 0.065
     - 0.075
   * - Rf part
     - 0.046
     - 0.032
     - 0.053
     - 0.029
     - 0.037
     - 0.063
     - 0.090
     - 0.033
     - 0.050
     - 0.064
     - 0.053

Four of the ten samples miss the row, against six before, the worst is 0.139 % against
0.161 % and the rms over the samples is 0.097 % against 0.107 %. The split does not show
the gain where it was aimed: the rest stays at 0.075 % rms and the width part rises from
0.066 to 0.071 %. The tail part reads 0.148 % rms, and 0.125 % in the nominal run of
attempt 5, so with the later hold the tail no longer tracks the rest.

.. list-table::
   :header-rows: 1

   * - Corner, nominal run
     - gap_ps
     - d_vrefp
     - d_vrefn
     - d_mismatch_pct
     - hold_overlap_ps, worst path
     - hold_current_ua, worst path
   * - tt_1v80_27c
     - 195
     - 0.9710
     - 0.9918
     - 2.12
     - 5
     - 0.61
   * - ss_1v71_0c
     - 237
     - 0.9653
     - 0.9998
     - 3.50
     - 0
     - 0
   * - ff_1v89_100c
     - 172
     - 0.9738
     - 0.9827
     - 0.91
     - 47
     - 16.3

The gap holds at every corner and D stays within 0.92 % of its tt value (VREFN at ff). At
tt the cells of 7048c63 read a gap of 184 ps, D of 0.9766 and 0.9839 (0.74 % apart) and
hold overlaps of 6 to 7 ps with 0.72 uA. The stronger pull-down restarts the hold early
at ff, where every path's hold now overlaps its reference gate by 46 to 47 ps with about
16 uA, against the 50 ps and 5.2 uA recorded in the failure notes, and VREFP and VREFN
deliver 2.1 % apart at tt, a difference that the error at 1.80 V follows (dc_track was not
run). The cells are not kept. The next attempt must add the hold inverter's area without
moving the hold's start at any corner.

Attempt 7
---------

Cells: those of 50fe4b8 with wire estimates on the phase generator's ring nets (0.9 fF on
each of wa0 to wa3 and n0 to n3, a ring drawn as a closed loop) and on the window
register's literals (5 fF each), as phasegen8 carries them, with the window register three
times as wide (register_s = 3, from 2) and the closing pull-up of each ring NAND3 9 um wide
(close_wp, from 6 um), commit 335d36c.

The window matching table (``python3 sizing/match.py``, ideal Rf, six seeds) can now keep
the kit's mismatch in one stage alone (``only=STAGE``), through the kit's mismatch factor
given to each gate. On the cells with the wire estimates and the old sizes it read 0.069 %
rms with every stage, and 0.023 % for the window register, 0.043 % for the ring NAND3s,
0.034 % for the drivers, 0.044 % for the hold (skewed inverter and hold inverter) and
0.028 % for the feedback paths alone (runs of ``match.py try`` on 53b0d97). Split by device,
the ring's stack read 0.032 % and its closing pull-up 0.027 %, the skewed inverter's
pull-down 0.031 % and the hold inverter 0.039 %. Sizes tried on the same table:

.. list-table::
   :header-rows: 1

   * - Phase generator, against close_wp = 6, register_s = 2
     - rms over six seeds (%)
     - worst seed (%)
     - mean charge, VREFP and VREFN runs (%)
   * - as today
     - 0.069
     - 0.096
     - 0, 0
   * - ring stack twice in W and L (ring_s = 2)
     - 0.078
     - 0.105
     -
   * - closing pull-up 12 x 0.3 um
     - 0.070
     - 0.094
     -
   * - drivers twice as wide (driver_s = 2)
     - 0.066
     - 0.088
     - -0.52, -2.70
   * - close_wp = 9, register_s = 3
     - 0.063
     - 0.086
     - -0.26, -0.18
   * - close_wp = 12, register_s = 4
     - 0.062
     - 0.082
     - -0.52, -0.40
   * - close_wp = 9, register_s = 3, ring_s = 1.41
     - 0.063
     - 0.085
     - -0.42, -0.52
   * - close_wp = 12, register_s = 4, hold_s = 1.41, hold_w = 1.6
     - 0.065
     - 0.097
     - -1.16, -0.70
   * - close_wp = 12, register_s = 4, hold_s = 2, hold_w = 2.2
     - 0.069
     - 0.104
     - -2.19, -2.10

Widening a stage loads the stage before it and slows the edges that the other stages sense,
so the ring stack and the hold gave nothing, and only the register with the closing
pull-up, which drives it, gained. close_wp = 9 with register_s = 3 was taken for its small
change of D. Model bench, ``signoff sim signoff/core_droop.toml model --corner tt_1v80_27c
--samples 10`` on 335d36c, extracted quantizer and schematic phase generator, run
edges_tt (about 16 minutes on two cores):

.. list-table::
   :header-rows: 1

   * - Sample
     - nominal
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
     - rms
   * - path_spread_pct
     - 0.027
     - 0.046
     - 0.034
     - 0.138
     - 0.030
     - 0.096
     - 0.031
     - 0.017
     - 0.083
     - 0.175
     - 0.153
     - 0.097
   * - path_spread_charge_pct
     - 0.028
     - 0.089
     - 0.065
     - 0.090
     - 0.031
     - 0.062
     - 0.084
     - 0.056
     - 0.116
     - 0.142
     - 0.166
     - 0.098
   * - charge part in ps of the 5 ns period
     - 1.4
     - 4.4
     - 3.2
     - 4.5
     - 1.6
     - 3.1
     - 4.2
     - 2.8
     - 5.8
     - 7.1
     - 8.3
     - 4.9
   * - path_spread_rf_pct
     - 0.006
     - 0.064
     - 0.050
     - 0.053
     - 0.040
     - 0.037
     - 0.068
     - 0.057
     - 0.074
     - 0.034
     - 0.040
     - 0.053
   * - sndr_db
     - 58.98
     - 58.72
     - 59.23
     - 58.61
     - 59.01
     - 59.47
     - 59.42
     - 59.10
     - 58.01
     - 57.57
     - 58.38
     -

Three of the ten samples miss the row and the worst is 0.175 %, against 0.184 % with three
missing on 50fe4b8, and the charge part reads 0.098 % rms against 0.101 %, so the table's
gain of 9 % does not reach the bench. The samples are not paired with those of 50fe4b8.

The same bench on the wire estimates alone at the old sizes (53b0d97, run wire_tt, stopped
after three samples to run the corners) pairs with it, as the Rf parts show, and reads the
charge part at 0.084, 0.062 and 0.095 % in samples 1 to 3 against 0.089, 0.065 and 0.090 %
with the wider register. Nominal runs of both, the same bench with ``--samples 0`` (runs
edges_ssff and wire_ssff at ss and ff, the tt figures from the runs above):

.. list-table::
   :header-rows: 1

   * - Nominal run
     - gap_ps tt, ss, ff
     - d_vrefp tt, ss, ff
     - d_vrefn tt, ss, ff
     - hold_overlap_ps, worst path, tt, ss, ff
     - sndr_db tt, ss, ff
     - droop_worst_mv tt, ss, ff
   * - 335d36c, wider register
     - 233.3, 283.9, 205.7
     - 0.9646, 0.9595, 0.9658
     - 0.9732, 0.9752, 0.9701
     - 9, 0, 39
     - 58.98, 59.62, 58.86
     - 5.71, 10.11, 7.18
   * - 53b0d97, wire estimates alone
     - 228.6, 280.6, 200.0
     - 0.9671, 0.9622, 0.9683
     - 0.9753, 0.9775, 0.9722
     - 10, 0, 39
     - 59.46, 59.65, 59.50
     - 5.47, 7.91, 7.18

The wider register misses droop_model at ss (10.11 mV against 10), costs 0.48 dB of SNDR
at tt and 27 uA of the phase generator's current in the matching deck (183 to 210 uA), and
gains nothing on the bench, so the cells are not kept. The wire estimates alone move the
gap at tt from 215.7 to 228.6 ps, and its rise at ss stays at about 52 ps as on 50fe4b8
(51.6 ps). The edge part stays near 5 ps rms against the 2 ps that the row needs, and the
table of single stages shows no stage that holds most of it: the ring, the hold and the
drivers each give 0.034 to 0.044 %. Retiming both edges of each window by one stage sized
for matching is the lever left.
