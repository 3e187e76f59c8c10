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
  the next issue draws, and in the idle tuner.
- Sharing one simulation between benches would need one bench to read another's run
  folder. The architecture rules that out ("No bench reads another bench's code"), and so
  does the plan ("none writes a cache").
- Numerical tolerances and step caps are no lever. Attempts 1 and 2 move the figures by as
  much as the rows measure, and the default tolerance is needed for the comparators'
  decisions (design review R44).

The whole run stays above 150 CPU-minutes. It is listed in signoff/pending under run_time
with its figure from the last whole run.
