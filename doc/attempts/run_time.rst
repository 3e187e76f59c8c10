Run-time attempts
=================

The whole run of every configuration is held to 150 CPU-minutes on the machine that
measures it (design review R33), so that a machine 1.75 times slower still ends inside
CI's two hours on two cores. The whole run of 7de347e took 344.7 CPU-minutes on 8 cores,
and its run-time table adds up to 371.5 minutes of runs; that of 4e19afc, after these
attempts and with nothing else running, took 350.6 CPU-minutes (347.1 minutes of runs),
and that of d81a79b, the same but for the offset deck's loads, 434.0 CPU-minutes. Every attempt below ran on this
machine (8 cores of an Intel Xeon at 2.00 GHz under KVM), on copies of that run's decks,
with the kit's corner header and the .spiceinit that signoff writes, each ngspice on one
thread. A rerun of that run's dc_track deck at tt_1v80_27c and 1.80 V gave the same
bits to the last digit (bit mean 0.500444), so a change in a figure below is the
attempt's and not the run's.

Where the time goes
-------------------

- A dc_track run is 1204.5 ns of the whole modulator, 573 MOSFETs (300 in the extracted
  quantizer, 163 in the phase generator, 61 in the idle tuner) and 1454 capacitors. At
  tt_1v80_27c and 1.80 V it took 383 s with one other run beside it and 482 s inside the
  whole run, with up to eight runs at once. Of the 383 s, 295 s were the devices' load
  (101048 Newton iterations at 22372 accepted and 4395 rejected time points).
- Nine tenths of the accepted time points lie in the 1.5 ns after each edge of clk200
  (histogram of the agreement run's own time points over the 5 ns period). There the
  clock, the comparator that samples, its latch and two paths' reference gates all
  switch. No node steps the solver for no reason.
- The rows make each simulation twice or more. This is because each figure belongs to one
  bench, and signoff runs each bench on its own.

  - The agreement bench's nine whole-modulator runs are the dc_track decks at 1.65, 1.80
    and 1.95 V, with two more vectors saved (71 minutes in the whole run of 7de347e).
  - Its block simulations are the model bench's at the same corners (16.5 minutes).
  - The windows bench's decks at the three corners and at samples 1 to 5 are the model
    bench's windows decks, without the clock vectors (about 30 minutes).
  - The quantizer configuration reruns the windows deck at the three corners (7.8
    minutes).
  - About 125 of the 371.5 minutes repeat a simulation that another bench also makes. The
    rest, about 246 minutes, is each simulation once, which is itself above 150.

- The same benches took 1.9 to 2.7 minutes a dc_track run in the whole run of 57259f5 and
  5.2 to 6.1 minutes in that of d4b4aa2, with the same figures. The earlier machine was
  about 2.2 times as fast. The default tolerance adds about 20 %, and the idle tuner adds
  61 MOSFETs.

Attempt 1: device bypass
------------------------

ngspice's ``bypass=1`` keeps a device's last evaluation while its terminal voltages move
less than the Newton tolerance.

- **dc_track deck** (two runs at once, otherwise idle): 290 s against 383 s, 24 % less.
  The iterations, 100587, were nearly the same, and the load took 206 s against 295 s.

  - The bit mean moved from 0.500444 to 0.501145, an error of 0.42 mV against 0.53 mV.
  - In the agreement deck's copy, with out2 saved, the decisions of every path split
    cleanly on out2 read 0.3 ns after each comparator clock, as without bypass.

- **windows deck** at tt_1v80_27c: 117 s against 153 s, 23 % less. But the figures moved
  by as much as the rows measure:
  - rf2 from 1.00208 to 1.00246 of the replica;
  - path_spread_pct from 0.0172 to 0.0081;
  - neighbour_spread_pct from 0.063 to 0.052;
  - gap 183.81 ps against 183.76 ps.

  A charge error of 4e-4 in the windows deck would be 0.4 mV of DC error in the whole
  modulator. That is a tenth of the agreement row's 4 mV, and the ff corner holds that row
  with 0.25 mV to spare (whole run of 4e19afc).

Bypass was not kept in any deck. It would save about 35 of the 371.5 minutes on the
whole-modulator runs alone, and it would make the transistors' reference less exact than
the figures compared with it.

Attempt 2: a longer time step in the windows deck
-------------------------------------------------

The windows deck's ``.tran 10p 166n`` caps every step at 10 ps. With a cap of 20 ps the run
took 105 s against 153 s (31 % less), and with 40 ps it took 74 s (52 % less). But the
window edges moved:

.. list-table::
   :header-rows: 1

   * - Step cap
     - gap_ps
     - Window widths
     - Hold overlaps
   * - 10 ps (as landed)
     - 183.8
     - as landed
     - 6 to 7 ps
   * - 20 ps
     - 168.5
     - 15 ps longer
     - 14 to 16 ps
   * - 40 ps
     - 148.6
     - 20 to 30 ps longer
     - 25 to 28 ps

The gap would no longer be the gates' conduction at the resolution that its row and the
path spread need. The step stays at 10 ps. (The delay deck already runs at 20 ps, where its
fitted delays move by about 1 ps.)

Attempt 3: more Newton iterations a time point
----------------------------------------------

If the rejected time points were failed Newton solves, a higher ``itl4`` would keep them
and change no tolerance. With itl4=40 the dc_track deck made the same 101048 iterations,
22372 accepted and 4395 rejected time points as with the default of 10. So every rejection
is one of truncation error, and the option saves nothing. It took 445 s against 383 s, with
other runs beside it. This is how far the time of one run moves with the machine's other
load.

Analysis
--------

The Python model takes about 65 s of a model run's 6 minutes: 16 s reading the decks'
tables and 48 s for the eight loop simulations of the SNDR, SQNR, swing and DC errors.
That comes to about 14 minutes over the whole run's model and agreement runs.

- The simulations that no bench repeats come to about 246 minutes. The levers left are
  the sizes of the circuits themselves: fewer MOSFETs in the phase generator (163), which
  is to be drawn next, and in the idle tuner.
- Sharing one simulation between benches would need one bench to read another's run
  folder. The architecture rules that out ("No bench reads another bench's code"), and so
  does the plan ("none writes a cache").
- Numerical tolerances and step caps are no lever. Attempts 1 and 2 move the figures by as
  much as the rows measure, and the default tolerance is needed for the comparators'
  decisions (design review R44).

The whole run stays above 150 CPU-minutes. It is listed in signoff/pending under run_time
with its figure from the last whole run.

Attempt 4: fewer frames in the windows deck
-------------------------------------------

The windows deck forces 8 frames over 166 ns: 0101 and 1010 to settle, then 0000 1111
0101 1010 0000 1111. Its windows repeat every four frames once the loop has settled, so
the repeat of 0000 1111 brings no new window. Three shorter decks were run with the
extracted quantizer at the quantizer configuration's three corners, and the 131 ns and
146 ns decks also at tt_1v80_27c over the 10 mismatch samples, beside the 166 ns deck run
the same way (``signoff sim signoff/quantizer.toml windows`` on the working tree of
02696c3 with each deck). Each counted
window of the 131 and 116 ns decks is a window that the 166 ns deck simulates as well, at
the same time and after the same bits.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - Windows counted
   * - 166 ns, two settling frames (as landed)
     - 17097
     - 23, five in path 0 and six in each other path
   * - 146 ns, the first frame left out
     - 15037
     - 23, as landed
   * - 131 ns, two settling frames, then 0000 1111 0101 1010 and one window more
     - 13492
     - 16, one in each frame for every path
   * - 116 ns, one settling frame, then 1010 0000 1111 0101 and one window more
     - 11947
     - 16, one in each frame for every path

The last window of the two shortest decks only closes the counted frames, for the gap in
front of it and its bit. ngspice took 6.1 and 5.9 ms a time point in the 166 and 131 ns
decks run side by side at tt_1v80_27c (104.3 and 80.0 s of analysis, pair_old and
pair_E2), so a run's time follows its time points, and the 131 ns deck saves 23 % a run,
about 22 of the 95 CPU-minutes of windows decks in a whole run. Every deck gave the gap
and the largest gap of the 166 ns deck to 0.02 ps at every corner and in every sample, and
D for each reference to 7e-5.

- **One settling frame.** The loop settles from power-up over about 25 ns. In samples 4
  and 9 a reference gate conducts outside its windows at 4 ns, and there the 146 ns deck's
  first counted window (19.4 ns) lay 2.6e-4 and 2.9e-4 of the unit charge from the same
  window settled. neighbour_spread_pct rose from 0.074 to 0.096 % and from 0.067 to
  0.090 %, while the path spread moved by at most 0.003 %. In the 166 ns runs the
  fifth window (24.4 ns, the 116 ns deck's first counted) is still 3.0e-4 out in sample 4,
  and every window from the sixth is within 1e-5. So the deck keeps two settling frames.
- **Four counted frames.** A window's Rf reading moves with the bits around it, from 1.000
  of the replica in 0000 and 1111 to 1.003 and 1.012 in 0101 and 1010 (tt_1v80_27c, no
  mismatch). In the 166 ns deck each path averages a different set of repeated frames, so
  the paths' mean Rf differ with no mismatch at all: path_spread_rf_pct reads 0.082, 0.093
  and 0.043 % at tt, ss and ff, against 0.021, 0.016 and 0.010 % with one window of each
  frame a path (131 ns deck). Each path's Rf moved by up to 0.0014, path_spread_charge_pct
  by at most 0.003 % and neighbour_spread_pct by 0.001 to 0.002 %, but path_spread_pct moved
  by -0.067 to +0.074 %:

.. list-table::
   :header-rows: 1

   * - path_spread_pct, %
     - tt
     - ss
     - ff
     - Sample 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - 166 ns deck
     - 0.068
     - 0.074
     - 0.032
     - 0.030
     - 0.092
     - 0.064
     - 0.109
     - 0.135
     - 0.061
     - 0.089
     - 0.063
     - 0.142
     - 0.096
   * - 131 ns deck
     - 0.040
     - 0.040
     - 0.036
     - 0.042
     - 0.026
     - 0.138
     - 0.045
     - 0.103
     - 0.044
     - 0.035
     - 0.089
     - 0.175
     - 0.148

The path spread of the 166 ns deck therefore carries the frames that each path happens to
average, by as much as the row's 0.1 %. The model takes the same per-path Rf, and the model
bench at tt_1v80_27c read sndr_db 60.85 and 60.71 dB and sqnr_db 62.21 and 61.26 dB with
the 166 and 131 ns decks (model_head and model_E2). The 131 ns deck weighs every frame once
in every path, whatever state the counter starts in, and every boundary still sees all four
bit pairs, but it has six frames and a window where the design review's R5 asks for at
least eight. None of the three decks was kept, because each moves a figure by more than its
scatter, and the windows deck stays at 166 ns. Landing the 131 ns deck needs the path spread
to be taken over one window of each frame in every path, which moves the row's figure as
above.

Attempt 5: a leaner phase generator
-----------------------------------

The phase generator's schematic holds 165 MOSFETs, counted through its subcircuits.
ngspice loads every MOSFET once a Newton iteration whatever its width, so only a device
left out saves time, and a narrower driver saves none. Each group lies on the path of an
edge that the clock rows, the gap or the path spread measure, or it loads the window
register's literals alike:

.. list-table::
   :header-rows: 1

   * - Group
     - MOSFETs
     - Why it stays
   * - clk200 inverters, one for the window register and one for the comparator clocks
     - 4
     - the comparators' load would otherwise slow the register's clock and so every window edge
   * - Johnson counter, two flops and two inverters
     - 22
     - one inverter closes the counter's loop and the other gives the register its fourth literal
   * - window register, four flops
     - 36
     - one flop a literal, so that every window closes on a flop output and none through an inverter
   * - window ring, four NAND3
     - 24
     - each window waits on the previous one, and the ring device's length sets the gap
   * - window drivers, a pass gate and an inverter for w, two inverters for wb
     - 32
     - w and wb cross together at the fbpath gates (29 and 36 um of gate), and the pass gate's
       output is also the next ring input and the hold's input
   * - comparator clocks, four NOR2
     - 16
     - every clock rises from one clk200 edge through equal gates
   * - hold drivers, a skewed inverter, an inverter and a pass gate
     - 24
     - the skewed inverter times the hold, and the two halves of the hold gate switch together
   * - clk50 inverters and the three equal gates on the other literals
     - 7
     - without the three gates path 0's window would close on a larger load than the others

Taking clk50 from the counter instead would move its edge by half a clk200 period against
the bits, and a capacitor in place of the three equal gates would not follow a gate's
capacitance over its swing. No reduction was found that leaves every timed edge where it
is, so cells/phasegen.spice is unchanged and nothing was simulated for this attempt. The
lever table's saving for a leaner phase generator is not reached by pruning the present
circuit.

Attempt 6: parallel fingers merged into one device
--------------------------------------------------

The extracted quantizer holds 300 MOSFETs, and 120 of them are fingers in 48 groups that
share their gate, bulk, drain and source nets and their size (the Magic netlist of the
quantizer that a dc_track run extracts, grouped by those nets). Merged, the
quantizer would hold 228, and a whole-modulator deck about 12 % fewer devices. A merged
group must simulate as its fingers do, with its mismatch drawn for its whole area.

Single devices at ss_1v71_0c and 0 C, 0.9 V on gate and drain, two fingers of w = 6 um and
l = 0.5 um against one device of w = 12 um with nf = 2 and the fingers' junctions summed
(a small operating-point deck, not committed):

.. list-table::
   :header-rows: 1

   * - Device
     - Two fingers (uA)
     - One device, nf = 2 (uA)
     - Difference
   * - nfet_01v8
     - 207.7
     - 213.0
     - +2.5 %
   * - nfet_01v8_lvt
     - 426.7
     - 435.3
     - +2.0 %
   * - pfet_01v8
     - 0.214
     - 0.209
     - -2.1 %
   * - pfet_01v8_lvt
     - 99.8
     - 101.7
     - +1.9 %

At l = 0.15 um and w = 8 um the nfet_01v8 pair and its nf = 2 device agree exactly, and
one device of w = 16 um without nf differs by 0.6 %. The kit's models select their
parameters with nf, so a merged device is another device. A copy made with m keeps the
current but shares one mismatch draw between the fingers, which makes a merged pair's
offset about 1.4 times its fingers' (Tool notes). Neither form was kept, and the quantizer
is simulated finger by finger as extracted.

Attempt 7: one simulation a bench, and decks side by side
---------------------------------------------------------

The locked rows take dc_error and power from the agreement bench's own whole-modulator runs
and the window gap from the model bench's windows deck. So dc_track runs only for its own
rows, at 1.50 and 2.10 V at every corner and at 1.70 V at tt (7 runs in place of 16), and
over 140 samples after its settling, through the deck's samples parameter, while the
agreement's runs keep 200. core_droop has no windows bench, and the model bench runs at
the ten mismatch samples over which the path spread and sndr_mismatch are judged, and
leaves out the droop statistic there. The model and agreement benches start their decks
side by side, and the two configurations and the tests run side by side.

.. list-table::
   :header-rows: 1

   * - Whole run of .ci/run on a clean clone
     - CPU-minutes
     - Wall minutes
     - Notes
   * - fd01047, before
     - 356.3
     - 56.1
     - 130 bench runs
   * - ad26a86, decks side by side without limit
     - 312.1
     - 51.6
     - up to about 40 ngspice runs on 8 cores; the droop deck had 60 % of a core and took
       34.3 minutes, and the agreement's runs 31.0 CPU-minutes a corner (Design failures,
       Decks side by side crowding the machine)
   * - 348bc1e, decks on core slots freed when reaped
     - not measured
     - stopped
     - benches waited on their own ended decks (Design failures, Benches waiting on their
       own ended decks)
   * - f6bf0ba, decks on core slots held by ngspice
     - 298.7
     - 44.5
     - 113 bench runs; the droop deck 26.1 minutes, the agreement 28.2 CPU-minutes a corner
   * - 2241d71, the same benches
     - 287.3
     - 41.8
     - failed: the model bench at ss timed out at 20 minutes while its decks waited for
       slots, so one model run is missing from the figure (Design failures, Bench time-outs
       that counted the wait for a core slot)

Every figure that the same simulation makes is the same as in the whole run of 59461c9.
dc_track's own rails read 0.63, 2.44 and 3.78 mV at tt, ss and ff against 0.51, 2.11 and
3.67 mV over 200 samples, and 0.78 mV at 1.70 V against 0.66 mV. The run table of the README
gives each bench's minutes. The saving is 57.6 CPU-minutes, against about 90 in the plan's
lever table for these levers, because the model bench now runs 13 times for its samples
and a deck inside a whole run, with every core busy, takes about a quarter more CPU time
than beside a single other run (482 against 383 s for a dc_track run, Where the time goes).
The run stays above 150 CPU-minutes and 30 minutes.

Attempt 8: fewer, wider fingers in the drawn quantizer
------------------------------------------------------

Attempt 6 merged fingers in the netlist. Here the layout itself draws them wider, so that
the extracted quantizer holds fewer devices and still matches its schematic, which gives
every device its whole width. The extracted quantizer of ba83d33 holds 300 MOSFETs, 120 of
them fingers in 48 groups. In each path these are the comparator's tail and input pair (two
fingers each) and, in the fbpath, the PMOS of the VREFP enable NAND and of the VREFN enable
NOR (2 x 6 um and 3 x 6 um), the VREFP gate (4 x 7 um PMOS and 3 x 8 um NMOS) and the hold
gate (2 x 8 um NMOS and 3 x 6.4 um PMOS). The comparator was left as drawn, because its
mirror image needs an even number of fingers and its pair and tail set its threshold and
delay. Three fbpath layouts were drawn by layout/quantizer.py, the last also with the landed
column pitch, and run on the extracted quantizer at tt_1v80_27c without mismatch samples
(working trees on ba83d33, `signoff sim signoff/quantizer.toml windows --corner
tt_1v80_27c`).

.. list-table::
   :header-rows: 1

   * - fbpath fingers
     - MOSFETs
     - gap_ps
     - D of VREFN
     - neighbour_spread_pct
     - coupled, largest path
     - hold_current_ua, largest path
   * - up to 8 um (as landed)
     - 300
     - 219.9
     - 0.9776
     - 0.070
     - 0.045
     - 0.62
   * - up to 14 um
     - 264
     - 220.6
     - 0.9760
     - 0.095
     - 0.047
     - 0.61
   * - 7 um and wider merged up to 16 um, within the kit's widest model bin
     - 284
     - 215.0
     - 0.9752
     - 0.090
     - 0.048
     - 0.66
   * - enable PMOS alone up to 14 um
     - 280
     - 217.8
     - 0.9772
     - 0.091
     - 0.054
     - 0.54

The 14 um layout is DRC and LVS clean. The 16 um layout fails LU.2, because the 16 um hold
NMOS has diffusion more than 15 um from the tap strip above it, so an NMOS finger with one
tap strip must stay below about 14 um. With fingers of up to 14 um the model bench read
sndr_db 60.51 dB against 60.85 dB, dc_error_1v80_mv -0.40 mV against -0.70 mV and
droop_worst_mv 4.98 mV against 6.20 mV at tt_1v80_27c, and at ss_1v71_0c
neighbour_spread_pct 0.118 % against 0.085 %. decision_1mv_ns moved by 1 ps at tt and ss,
and the clock rows by less than 0.01 ps. The dc_track deck at tt_1v80_27c and 1.80 V was run
three times with 300 and with 264 MOSFETs, each pair started together:

.. list-table::
   :header-rows: 1

   * - Pair
     - 300 MOSFETs (CPU s)
     - 264 MOSFETs (CPU s)
     - Saving
   * - 1
     - 147.1
     - 145.0
     - 1.4 %
   * - 2
     - 163.6
     - 148.3
     - 9.3 %
   * - 3
     - 216.5
     - 208.4
     - 3.8 %

The 264-MOSFET runs made 72254 Newton iterations against 71726. The same 300-MOSFET run took
from 147 to 217 s with the machine's other load and gave the same figures to the last digit
every time, so the saving is about 5 %, near the 6 % of the deck's MOSFETs that the layout
removes. The windows deck, where the quantizer is a larger share of the devices, took 102.8
and 78.8 s at tt and 123.1 and 88.4 s at ss in the model bench, one run after the other, and
106.7 and 104.6 s each beside a dc_track run. On 26b9187, with the 131 ns windows deck, two
windows runs side by side took 83.0 and 64.1 s, and the 14 um layout moved path_spread_pct
from 0.040 to 0.037 %, neighbour_spread_pct from 0.072 to 0.097 % and dc_error_1v80_mv from
-0.71 to -0.42 mV, and sndr_db from 60.68 to 60.95 dB, the other way from the move on
ba83d33.

A wider finger is another device. The kit bins its models by W from 7 um up, so a 6 um
finger merged into 12 um takes other parameters, and the junctions and drain-source coupling
of a wider finger differ from those of two narrow ones. The enable PMOS alone moved the
reference gates' edges enough to raise the coupled current by a fifth and lower the hold
current by an eighth. Holding the column at the landed 72.17 um pitch left those figures as
they were with the narrower column, and only neighbour_spread_pct went back to 0.072 %, so
those moves are the devices' and not the wiring's. Note that a finger's gate is contacted at
one end only, and its distributed gate delay grows with the square of its width, which the
capacitance-only extraction does not see.

No layout was kept. Every one moves the window figures by more than their scatter for a
reason of the circuit and not of measurement, and the saving is about 5 % of a dc_track run
and about a fifth of a windows deck. The quantizer stays in fingers of up to 8 um.

Attempt 9: the windows deck of attempt 4, each path over one window of every frame
-----------------------------------------------------------------------------------

The windows deck now ends at 131 ns: two settling frames (0101 1010), the four counted
frames 0000 1111 0101 1010, and the window that closes the last of them. Every counted
window is a window of the 166 ns deck, at the same time and after the same bits. The post
script places each window in the clk200 period whose bit it carries and takes every path's
figures over exactly one window of each counted frame. It fails when a path has no window
or two in a counted frame, or when the window before the counted frames or the one that
closes them is missing. Every boundary between paths still sees all four bit pairs
whatever state the counter starts in, which a test reads from the deck's own bits.

The quantizer configuration's windows bench at the three corners and over the ten mismatch
samples at tt was run once with each deck on the tree of 848bcf2, one run after the other
at the same load (``signoff sim signoff/quantizer.toml windows``, extracted quantizer):

- The deck takes 13492 time points and 38412 Newton iterations against 17097 and 48524,
  21 % fewer. Run side by side in two pairs, the transient analysis took 108.2 and 97.0 s
  against 126.0 and 117.0 s (ngspice's rusage). The 13 decks of the bench took 1007
  CPU-seconds against 1351.
- The gaps and holds are those of the 166 ns deck to 0.002 ps, and D and the tails are
  within 3e-4 and 1e-3.
- path_spread_rf_pct falls from 0.082, 0.093 and 0.043 % to 0.022, 0.017 and 0.010 % at
  tt, ss and ff. Over the ten samples path_spread_pct moves from 0.030 to 0.142 % to
  0.026 to 0.174 %, with four samples above 0.1 % in place of three.
- The model bench at tt reads sndr_db 60.68 and sqnr_db 61.51 dB against 60.85 and
  62.21 dB, and the clock rows move by less than 0.05 ps.

The new post script gives the same figures from the 166 ns deck's records to 0.002 %, so the
moves are the measurement's. The deck is kept. It holds six frames and a closing window,
fewer than the eight of design review R5, whose condition on the bit pairs it still meets.

The coupled charge of a path (coupled0 to coupled3, no row) now weighs its VREFP and VREFN
windows equally, because a VREFP window couples about 0.057 of the unit charge against
0.023 for a VREFN one, and the three figures that need 20 ns of record after a window's
lead (coupled and D at S) are taken over the counted frames that have it.

Attempt 10: a shorter settling before the samples
-------------------------------------------------

Every whole-modulator deck settled for 203.5 ns before its first sample row. Copies of the
dc_track deck saved from 3.5 to 1203.5 ns, with out1, out2 and the supply current written
at the transient's own time points, were run through the bench's own tuned code at the
three corners and at 1.50, 1.65, 1.80, 1.95 and 2.10 V (working tree of 5f112b6,
``signoff sim signoff/core_droop.toml dc_track --at vrail=... --samples 0``, extracted
quantizer), and ``python3 scripts/settling.py`` read their bit tables. The integrators
start at VCM, and the loop's start-up is over well before 203.5 ns:

- VDDA power is 0.05 to 0.12 mW high over the first frame, and its mean over 700 ns
  is the same from every start between 23.5 and 503.5 ns to 0.002 mW.
- out1 and out2 at each sampling instant come within about 10 mV of a state that the same
  path takes again after 103.5 ns by 66 to 86 ns, the latest at ss at 2.10 V and at ff at
  1.95 V, where they are still 49 mV away at 66 ns.
- The bits are in their repeating pattern (every word of 12 bits is one that the run
  shows again after 203.5 ns) from 3.5 to 33.5 ns at tt and ss, from 63.5 ns at ss at
  1.95 V and from 58.5 to 108.5 ns at ff at 1.80 to 2.10 V.

The rail estimate moves with the start of its samples by as much after the loop has
settled as before, because it follows the slow drift of the idle pattern. Over starts
every 20 ns from 203.5 to 503.5 ns the 140-sample estimate has an rms of 0.06 to 0.30 mV
about its mean, and at tt at 1.80 V it runs from 0.41 to 0.91 mV over the starts from
23.5 to 503.5 ns. Moving the start from 203.5 to 123.5 ns moved the 15 estimates by
0.25 mV rms with a mean of -0.01 mV, and moving it to 283.5 ns, where every run is settled,
moved them by 0.20 mV rms with a mean of +0.04 mV. The 200-sample estimate scatters by 0.01
to 0.09 mV over the six starts from 103.5 to 203.5 ns.

The settling is now 123.5 ns, six frames, the first frame after the latest pattern
(108.5 ns at ff) and 37 ns past the integrators. It is the settle parameter of the dc_track and tone decks,
which the agreement bench's runs take from dc_track. The figures that read the samples,
before and after:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - dc_track.error_mv at 1.50 V
     - 0.63 to 0.56
     - 2.06 to 2.01
     - 1.01 to 1.51
   * - dc_track.error_mv at 2.10 V
     - 0.42 to 0.01
     - 2.44 to 2.28
     - 3.78 to 3.58
   * - dc_track.error_mv at 1.70 V
     - 0.78 to 0.73
     -
     -
   * - agreement.transistor_error_mv
     - 0.74 to 0.71
     - 1.78 to 1.83
     - 4.16 to 4.17
   * - agreement.vdda_mw
     - 3.232 to 3.233
     - 2.984 to 2.983
     - 3.563 to 3.564
   * - agreement.threshold_spread_mv
     - 0.800 to 0.800
     - 0.539 to 0.540
     - 0.327 to 0.327
   * - agreement.word_rms_mv
     - 1.65 to 1.60
     - 1.64 to 1.73
     - 1.98 to 1.98
   * - agreement.replay_error_pct
     - 14.5 to 15.9
     - 13.2 to 10.1
     - 15.2 to 17.4

The tt column after the change is the agreement bench's own run. The other figures of
the agreement bench were read from the saved runs at each start by the bench's own code,
with the block figures of the same corner's model or agreement run. The replay moves most,
because it starts the model's slow states from zero at the first sample and so depends on
where the samples begin. A rail's replay reads 4.5 to 20.6 % at tt and 4.5 to 41.0 % at ff
over the starts from 23.5 to 203.5 ns, and the worst of the three rails has an rms of 1.9,
2.1 and 4.9 % at tt, ss and ff over the six starts from 103.5 ns. The word_ratio at tt
reads 0.805 against 0.832 on the same model.

A dc_track deck now takes 14453 time points in place of 15856 and 65150 Newton iterations
in place of 71479 (tt_1v80_27c at 1.70 V, both decks side by side), 8.8 % fewer, and 187 s
of CPU time against 198 s. The agreement bench's decks take 19734 to 19758 time points in
place of 21118 to 21157 at tt, 6.6 % fewer. That is about 3 CPU-minutes of a whole run on
the machine of the README's run table, 1.5 minutes on two cores.

Seven of the fifteen estimates moved by more than their own scatter over settled starts,
the largest 0.50 mV at ff at 1.50 V against 0.30 mV and 0.41 mV at tt at 2.10 V against
0.17 mV. Moving the start later, where every run is settled, moves them by as much, and
the mean move of -0.01 mV shows no settling bias, so the moves come from where the samples
fall in the idle pattern and the shorter settling is kept.

Attempt 11: the mismatch samples compute their rows' figures alone
------------------------------------------------------------------

The model bench ran the whole model at each of the ten mismatch samples, although only
path_spread and sndr_mismatch read a sample. A sample now prints its window figures and
its SNDR, and leaves out the SQNR, swings, DC errors, the SNDR at each OSR, the word noise
and the droop statistic, which the nominal corners keep. On the block figures of the model
bench at tt the figures left out take 10.1 s of the model's CPU time against 18.4 s for
the SNDR, about 1.7 CPU-minutes over the ten samples. The block decks stay, because the
SNDR takes every block figure.

Attempt 12: core slots from the affinity, and the whole runs
------------------------------------------------------------

benches/decks.py counted its core slots from os.cpu_count(), so a run held to two cores
still started up to seven decks beside the ones that signoff runs itself (design review
R68). It now counts the cores of the process's affinity, less one in eight, which gives
two slots on two cores and seven on eight.

The tree of acf4788, with attempts 9 to 12, and 326446b were run whole side by side on one
machine (8 cores of an AMD EPYC), each on a clean clone with an empty HOME and held to two
cores of its own, the second started 2 minutes after the first:

.. list-table::
   :header-rows: 1

   * - Whole run
     - CPU-minutes
     - Wall minutes
     - Deck CPU-minutes (scripts/run_times.py)
   * - acf4788, ``taskset -c 0,1``
     - 121.4
     - 61.6
     - 114.7
   * - 326446b, ``taskset -c 2,3``
     - 159.3
     - 80.3
     - 153.8

The run of acf4788 ended 18.7 minutes sooner and within the 65 minutes of the plan, with the
same figures to the last digit as its run of 7ed60fa on 8 cores. Of its 38 CPU-minutes less,
the agreement bench gave 17.5 and the model bench 13.6, benches whose decks 326446b ran
crowded up to seven on two cores, while the single droop deck took 12.3 against 14.4
minutes. So most of the saving is the crowding that the affinity removes, and the windows
deck, the settling and the mismatch samples give the rest. The run of 7ed60fa on all 8
cores took 150.8 CPU-minutes and 21.8 minutes, on a day when the droop deck took 14.6
minutes against 9.9 in the whole run of 7991dd8 on the same machine.
The run of dce0f58, which adds documents and the run_time reason to acf4788, took 123.4
CPU-minutes and 17.6 minutes on all 8 cores after the two-core runs, with the same figures.

Attempt 13: the eight-path variant in the whole run
---------------------------------------------------

The variant was built with its decks kept short, each measured before it was kept:

- Its whole-modulator decks run 140 samples of 2.5 ns after 62.25 ns of settling, in place
  of the 122.25 ns of their first form. Runs saved from 2.25 ns at 1.50 and 2.10 V at every
  corner put both integrators inside the range that they keep by 32 ns at the latest, and
  the 140-sample estimate moves by 0.5 to 1 mV with its start from the first frame on, with
  no trend (Design note, Eight-path variant on transistors). That is 13 % of each of the six
  decks' simulated time.
- Its start-up deck runs one phase generator through the sixteen counter states in a control
  loop. Sixteen instances in one deck ran over 25 CPU-minutes at tt without finishing
  (Design failures, Sixteen phase generators in one deck).
- No 1.80 V deck and no mismatch sample of the variant runs, and its circuit faults rerun
  the start-up and loop benches, not its model bench.
- The four-path configuration no longer runs the variant study's noise deck, which no row
  read.

The tree of 20f026d, with the variant, and 2fa775e, the tree before it, were run whole side
by side on one machine (8 cores of an AMD EPYC), each on a clean clone with an empty HOME
and held to two cores of its own, both started together:

.. list-table::
   :header-rows: 1

   * - Whole run
     - CPU-minutes
     - Wall minutes
     - Deck CPU-minutes (scripts/run_times.py)
   * - 20f026d, ``taskset -c 0,1``
     - 164.4
     - 83.0
     - 174.1
   * - 2fa775e, ``taskset -c 2,3``
     - 119.6
     - 60.3
     - 116.0
   * - 20f026d on all 8 cores, before the two-core runs
     - 208.6
     - 28.2
     - 199.7
   * - b098ac7 on all 8 cores, after the two-core runs
     - 143.8
     - 19.6
     - 133.5

The run with the variant ends within the plan's 100 minutes held to two cores and within the
specification's 30 minutes on eight, with the same figures in all its runs, so run_time has
left the pending list. It is 22.7 minutes longer than the run of 2fa775e, where the plan
aims at no longer. The deck CPU-minutes exceed the run's own where plain decks, whose
minutes are their spans, waited for a core. On eight cores the same benches take more CPU
time than on two, as the decks crowd the cores (the four-path agreement bench 43.2 against
34.9 CPU-minutes), which put the run of 20f026d above the 200 CPU-minutes that design review
R61 set for the whole run with the variant. The run of b098ac7, which differs in documents,
tests and two shared helpers, took 143.8 CPU-minutes and 19.6 minutes on eight cores after
the two-core runs, with the same figures, so the machine's own speed moved the eight-core
figure by more than that margin.

Attempt 14: the extracted quantizer8, its configuration and the variant's samples
---------------------------------------------------------------------------------

The variant's second step costs, measured at tt before it landed (helper runs on the work
tree, 8-core AMD EPYC, machine loaded): the extracted quantizer8 raises the variant's model
bench from 475 to 693 CPU-seconds a corner, its loop deck from 16 to 26 s and its noise deck
from 6 to 9 s; quantizer8.toml's windows bench takes 153 to 177 s a corner; a mismatch sample
of the variant, without its whole-modulator decks, takes 3.1 to 4.0 CPU-minutes. Together
about 45 CPU-minutes with three samples.

The levers that came with them:

- OTA1's branch deck ramps its input in a 400 us transient in place of a DC sweep, whose
  every point fell back to gmin stepping under sign-off's ngbehavior=hsa: about 3 s in place
  of 60 to 70 s, in each of the 23 runs of the model, agreement and step benches and their
  planted faults (Design failures, Branch sweep under the sign-off's ngspice behaviour).
- The model's branch sub-steps run in a C kernel (model/substep.c, built by make): a
  65536-sample tone run takes about 8 s in place of 20 s, with the same bits on the same
  figures.
- A deck that another bench of the tree has run with the same files, its includes read in
  and its comments left out, is read back from build/deck_runs in place of a second copy of
  that run. A bench that holds no run of its own waits for another's run of the same deck.
  The agreement bench's block decks, the step bench's loop and branch decks, the loop and
  noise benches, the mismatch samples' nominal decks and the tuner decks repeat the model
  benches' at the same corner and code.

Sharing quantizer8.toml's windows deck with the variant's model bench was tried by listing
the amplifier cells in the quantizer configurations and taken back, because sign-off then
judged the window rows as measured on a schematic.

The whole run of ce8151b on all 8 cores, with that sharing still in, took 30.05 minutes and
223.2 CPU-minutes (exit 2 on the two quantizer configurations only); its decks took 156.6
CPU-minutes, of which the whole-modulator decks took 72.7 (dc_track8 31.3, the agreement
bench's 26.7 and dc_track's 14.7). On eight cores the run is bound by CPU time, 223.2
CPU-minutes over eight cores being 27.9 minutes, so the specification's 30 minutes is missed
by 3 s there.

Held to two cores on clean clones side by side, the whole run of 6f30960 took 99.0 minutes
and 195.8 CPU-minutes, and 512a354 beside it 101.2 minutes and 199.5 CPU-minutes (README,
Run time), so the variant's second step and its levers together cost 3.7 CPU-minutes less
than the tree before. The two-core bound is met by 1.0 minute. The eight-core bound is
missed by 3 s on ce8151b, whose run was bound by CPU time, so the next lever must take CPU
time out of the whole-modulator decks, which take about half of the decks' time.

Attempt 15: the model's event loop in C
---------------------------------------

A 65536-sample tone record of the model took about 8 CPU-seconds on the tt figures, three
fifths of it in Stepper.advance and most of the rest in simulate's own loop over about
260,000 events. The whole event loop of kd1s.simulate and the stepping that it calls now run
in model/loop.c, built with the sub-step kernel into build/model/substep.so. The events keep
the heap's order (time, kind, path, sample). A span whose matrices are not yet held is handed
back to Stepper.matrices through a callback, so that the cache keys (the span in
femtoseconds, the first span of a key giving its matrices) and expm stay in Python and
unchanged. A tone record at tt meets 79 keys. s_response keeps the Python stepper.

Every sum in the kernel runs in the order of the Python expression that it copies, without
contraction. numpy sends those products to OpenBLAS, whose kernels add in another order and
with fused multiply-adds, so the states differ from the Python loop's in the last digits. In
every record compared below the bits are identical and the outputs agree to 1.4e-10 of their
largest value. The sub-step product now sums four rows at once, each in its own order as
before, which gives the same doubles and took the record from 0.94 to 0.64 s.

Measured on the work tree of d1a9064 with the Python loop against the same tree with the C
loop, 8-core AMD EPYC, other sessions on the other cores, the benches of both trees side by
side on one core each, all from the model:

| Run at tt_1v80_27c | Python loop | C loop |
|---|---|---|
| kd1s.tone_sndr, 65536 samples, figures of the model bench's command.log | 7.4 to 8.1 CPU-s | 0.64 CPU-s |
| model bench (core_droop, `--samples 0`) | 145.8 CPU-s | 116.6 CPU-s |
| the same outside its ngspice decks | 43.3 CPU-s | 11.2 CPU-s |
| model bench of core_droop8 | 721.4 CPU-s | 733.8 CPU-s |
| the same outside its ngspice decks | 21.0 CPU-s | 9.8 CPU-s |

Both model benches printed the same command.log byte for byte from either loop, and the
four-path one the same 263 figures as the command.log of the run before d1a9064, which adds
path_spread_edge_ps. The records compared bit for bit at 65536 samples were the tone with and
without the noise estimate (two draws), the replay of a tone's own bits and of those bits
with every fifth one flipped, and the eight-path variant at both feedback starts with and
without the noise estimate and with alternating windows. DC runs at 1.65 V (8192 samples)
and at the swing rails of both variants (8000 samples) were compared too. The ngspice decks'
own CPU time moved by up to a third between runs of the same deck on this loaded machine
(the variant's decks took 700.4 CPU-s in one tree and 724.0 in the other), so the time
outside them is the loop's figure, and the variant's bench is bound by its decks.

The same tree takes the read-back of attempt 14 out. In the whole run of 50fe4b8, 37 deck
runs had been read back from build/deck_runs in place of a bench's own run (the loop, noise,
branch and tuner decks of the agreement, noise and loop benches and of the mismatch
samples), about 10 CPU-minutes, and a bench that held no run of its own waited for
another's. Every bench now runs its own decks again. The loop deck's code ends (codes 0 and
31) are printed by the loop bench, and nothing else reads them, so the copies that the
model, agreement and step benches run stop after the bench's own code
(``.param code_ends = 0``): 6.9 CPU-seconds a run in place of 20.5 at tt, with the same
figures, in 22 runs of the four-path benches and their faults and 6 of the variant's model
bench.

Whole runs of ``.ci/run`` on clean clones with an empty HOME, one 8-core AMD EPYC (README,
Run time): held to two cores side by side, 912275f took 98.4 minutes and 194.6 CPU-minutes
and 50fe4b8 101.6 minutes and 200.1 CPU-minutes, with ``make run-tones`` on four other cores
for the first 70 minutes of both. So the bench's own runs and their levers together cost
5.5 CPU-minutes less than the read-back did, and with the read-back's 10 CPU-minutes the
levers come to about 15 CPU-minutes, an estimate, since the read-back's own cost was not
measured apart in this run. The two-core bound is met by 1.6 minutes. On all eight cores,
with nothing else running, 912275f took 29.4 minutes and 215.7 CPU-minutes, every row's
figure the same as in its two-core run, so the eight-core bound is met by 0.6 minutes. No
eight-core run of 50fe4b8 was made on this machine.

Attempt 16: the variant's start-up bench on its counter
-------------------------------------------------------

The startup8 deck started the whole phasegen8 with every path's load in each of its sixteen
counter states, and its planted fault reruns it at every corner (10.1 and 15.0 minutes in
the whole run of 912275f held to two cores). The counter's next state depends on nothing
else in the generator, so cells/phasegen8.spice now holds the counter, the window register
and the register's clock inverter as subcircuits, placed in phasegen8 in the order of their
devices, and the deck simulates those three alone. The old deck's counter table on the split
cell is the same to every digit as on the cell before it, and the flattened device list of
phasegen8 keeps its order, so the mismatch draws are those of before.

``signoff sim`` of the startup bench, one core of an 8-core AMD EPYC beside other runs:

.. list-table::
   :header-rows: 1

   * - Run
     - Before (5151088), CPU-s
     - After (01dd1f0), CPU-s
   * - bench at tt, ss and ff
     - 248.9 (analysis 60.8, 59.4 and 42.1 s)
     - 74.9 (analysis 18.3, 22.5 and 15.4 s)
   * - planted fault at tt, on a copy of the tree
     - 85.4 (analysis 61.5 s), 8 stuck states
     - 26.2 (analysis 17.0 s), 8 stuck states

Both read 0 stuck states and an entry within 5 clocks at every corner. The same old deck took
60.9 and 83.2 s of analysis at tt in two runs, so single runs here move by about a third.
The fault was run at tt alone, so its three corners after the change are an estimate of
about 80 CPU-s, and bench and fault together come to about 2.6 CPU-minutes against about
8.3 before.

Attempt 17: the whole runs of 9e3f4f2
-------------------------------------

9e3f4f2 carries the startup8 deck of attempt 16, and adds to the variant's model bench the
branch sweep of ota8, the passives deck with each path's window held open for 27 ns and the
droop statistic at ratio 16. Two whole runs of ``.ci/run`` on clean clones with an empty HOME,
held to two cores each and started together on one 8-core AMD EPYC, with the variant's tone
records and droop run on the other four cores for their first 50 minutes:

.. list-table::
   :header-rows: 1

   * - Whole run
     - CPU-minutes
     - Wall minutes
   * - 9e3f4f2, two cores
     - 159.5
     - 80.7
   * - 5151088, two cores
     - 163.1
     - 82.4
   * - 9e3f4f2, eight cores, alone, before the pair
     - 161.9
     - 22.4

By the run-time table the variant's startup bench and its planted fault took 2.2 and
5.7 CPU-minutes against 6.4 and 12.3, and its model bench 48.2 against 46.2. Both bounds hold.
The same machine ran 912275f in 98.4 minutes held to two cores in an earlier session, so the
machine's speed moves by more than a change of this size, and only the side-by-side pair
compares the trees.
