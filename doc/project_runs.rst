Project runs
============

The project runs answer design review findings R8, R9, R11, R37, R48, R49, R52 and R55 and measure the effect of the
relaxed transient tolerance. They are too long or too specific for CI and are run by make
targets, each at the typical corner through ``signoff sim`` unless it names its corners, with every result in its own
folder under build/runs/.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Target
     - Runs
     - Result
   * - ``make run-droop-budget``
     - dc_track at 1.70 V (R8)
     - build/runs/droop_budget.md
   * - ``make run-reference``
     - dc_track at 1.65 and 1.80 V with 5 and 50 Ohm reference sources (R9)
     - build/runs/reference.md, with the slope in mV per Ohm
   * - ``make run-startup``
     - the startup bench (R11)
     - build/runs/startup.log
   * - ``make run-reltol``
     - dc_track at 1.65 V with reltol 1e-3 and 3e-3
     - build/runs/reltol.md
   * - ``make run-temperature``
     - dc_track at 1.80 V at 0, 27 and 100 C (R37)
     - build/runs/temperature.md
   * - ``make run-drift``
     - the passives deck at code 13 at 0, 27 and 100 C
     - build/runs/drift.log
   * - ``make run-tune-mismatch``
     - the tune bench over 10 mismatch samples at ss_1v71_0c and ff_1v89_100c (R48)
     - build/runs/tune_ss.log, build/runs/tune_ff.log
   * - ``make run-droop-worst``
     - the model bench at tt, then the droop bench at the step time that the model finds
       worst of 40 (R52)
     - build/runs/droop_worst.log
   * - ``make run-tones``
     - 2048-sample tone records on transistors at each corner and at each phase of TONE_PHASES
       (0, 90 and 180 degrees), beside eight model records of the same length with and without
       the noise estimate (R55, R62), 25 to 28 CPU-minutes a record on an 8-core AMD EPYC
     - printed table
   * - ``make run-mismatch8``
     - the variant's model bench over ten mismatch samples at tt (R72, R73), about 3.4
       CPU-minutes a sample on an 8-core AMD EPYC
     - build/runs/mismatch8.md
   * - ``make run-droop8``
     - the variant's droop deck at ratio 16 with core_logic8 in Verilator, at the cells' own
       zeros, or with R2_8_L and R4_8_L (drawn lengths in um) on a copy of the tree, and
       DROOP8_STEP_NS for the step time
     - build/runs/droop8.log and the printed figures

   * - ``make run-tones8``
     - the variant's 2048-sample tone records on transistors at each corner of TONE8_CORNERS and
       phase of TONE8_PHASES, beside its model's eight records of the same length, about 45
       CPU-minutes a record on an 8-core AMD EPYC
     - printed table
   * - ``make run-step8``
     - the variant's step bench at tt, ss and ff, about 2.1 CPU-minutes of decks a corner
     - build/runs/step8.log and each corner's command.log
   * - ``make project-runs``
     - all of the above
     -

``signoff run`` runs no bench that no row uses and lists such benches in a note, so the
startup bench, which has no row, adds nothing to CI. The dc_track runs change the rail, the
reference impedance (``vref_ohm``) and the tolerance (``tolerance``, which sets reltol) with
``--at``. The deck holds its own defaults (5 Ohm, 1e-3) as ``.param`` lines, and the
bench's copy of the deck leaves out a default that ``--at`` sets, because ngspice keeps the
last ``.param`` of a name. Before that mend the dc_track bench, once a command bench, kept
the deck's defaults where ``--at`` set these two (Design failures, Parameters of command
benches).
``RUN_JOBS`` (default 2) sets how many runs go at once. Where the configuration gives the
quantizer a layout, the runs simulate its extracted netlist, and ``RUN_FLAGS=--schematic``
keeps its schematic. scripts/dc_runs.py reads the run folders, fails on a
missing figure or an ngspice error, and prints the table, the run times and the slopes.

Every figure below is at tt_1v80_27c and from the transistors, never from the model. The
amplifiers, bias and phase generator are schematics with junction areas and estimated wire
loads, and each section says whether the quantizer was its schematic or its extracted
layout.

Start-up bench
--------------

VDDA ramps from 0 to 1.80 V in 200 ns through 1 Ohm, with the 20 uA bias current ramped
alongside it. The 200 MHz clock runs from the start, its buffer on VDDA. VREFP, VREFN and
VCM ramp from 0 V between 250 and 450 ns, each through 5 Ohm, and the rail is at 1.80 V
throughout. Every node starts at 0 V (``uic``) and no initial condition resets the
integrators. The post script prints for each reference pin the largest current over the
whole run, the largest current before the references are up, both averaged over 1 ns, and
the largest 20 ns mean before then, which is what a forward-biased junction would draw.
The source currents ring from one time point to the next under the trapezoidal rule (up to
2 mA at tt), so the raw peak is no measure. The bits have settled once every sliding
sinc-cubed mean of the path bits (16-sample boxes, as in the decimator) from then on is
within 30 mV of the rail pin. A settled loop's sliding mean still peaks near 21 mV at tt,
which is why the limit is not 10 mV.

Results on the first circuit
----------------------------

These runs used the cells of commit ede1a55 (629 MOSFETs in core_droop) with the benches of
this tree, from a copy of that tree, with up to eight ngspice runs sharing the machine's eight
cores. Times are wall minutes of each run, from its run folder.

.. list-table:: Droop budget (R8), dc_track at 1.70 V
   :header-rows: 1

   * - Rail estimate
     - error_mv
     - Minutes
   * - 1.700372 V
     - 0.41
     - 5.0

The systematic part of the droop budget is met with margin at 1.70 V. The words of the droop
bench on the same cells scatter by up to 7.8 mV about the rail over the five words from
1.5 us after the step, which is the quantization peak of the budget and about twice its
4 mV line.

.. list-table:: Reference impedance (R9), dc_track with 5 and 50 Ohm sources
   :header-rows: 1

   * - Rail
     - Estimate at 5 Ohm
     - Estimate at 50 Ohm
     - Slope
   * - 1.65 V
     - 1.649152 V
     - 1.650482 V
     - 0.030 mV per Ohm
   * - 1.80 V
     - 1.803287 V
     - 1.806562 V
     - 0.073 mV per Ohm

The estimate rises with the reference impedance at both rails, by less than the 0.1 mV per
Ohm that finding R9 expects. At the 5 Ohm of every bench the drop is 0.4 mV at most, inside the
0.6 mV line of the DC budget.

.. list-table:: Transient tolerance, dc_track at 1.65 V
   :header-rows: 1

   * - reltol
     - Rail estimate
     - error_mv
     - Minutes
   * - 1e-3
     - 1.648713 V
     - 1.25
     - 5.5
   * - 3e-3
     - 1.649152 V
     - 0.81
     - 4.3

The relaxed tolerance moved the estimate by only 0.44 mV, and the benches ran at 3e-3 until
copies of the decks with out2 and the comparator clocks saved showed that at 3e-3 a fifth of
the decisions at 1.70 V did not follow out2 (Design failures, Decisions under the relaxed
tolerance). The bit mean hides such errors, which the loop corrects on average, but the
droop row and the replay do not. Every transient deck of the whole modulator now runs at
1e-3. The tables below that mark 3e-3 as CI's were made before the change.

.. list-table:: Start-up (R11), largest current of each reference pin in uA
   :header-rows: 1

   * - Pin
     - 1 ns peak, whole run
     - 1 ns peak before the references are up
     - 20 ns mean before then
   * - VREFP
     - 252
     - 140
     - 38.5
   * - VREFN
     - 142
     - 142
     - 74.7
   * - VCM
     - 264
     - 133
     - 26.4

The references are up at 448 ns, and the bits settle at 1065 ns, 615 ns after the
references. Before the references ramp, the rail drives about 54 uA through Rin and Roff into
the VREFN pin, which is then at 0 V, and smaller currents through the Rf paths into VREFP and
VCM. None of these means exceeds what the pins carry in normal operation, where VREFN
averages 63 uA and reaches 81 uA over 20 ns. In this order no reference rises above VDDA,
so the drain junctions of the VREFP gates stay reverse-biased. The run took 8.3 minutes.

Results on the redesigned paths
-------------------------------

These runs used the redesigned feedback paths and phase generator, with reference pins for
each path on the quantizer (398 MOSFETs in core_droop) and the quantizer's schematic
(``RUN_FLAGS=--schematic``). Their resistor units were 5.73 x 57.55 um, which were replaced
by 2.85 x 28.0 um units before the cells were committed, so these runs do not describe the
committed quantizer. Up to seven ngspice
runs shared the machine, and the same deck took from 1.1 to 4.0 minutes as the load changed.

.. list-table:: dc_track runs
   :header-rows: 1

   * - Run
     - Rail
     - vref_ohm
     - reltol
     - Rail estimate
     - error_mv
     - Minutes
   * - droop budget (R8)
     - 1.70 V
     - 5
     - 3e-3
     - 1.698523 V
     - 1.44
     - 2.8
   * - reference (R9)
     - 1.65 V
     - 5
     - 3e-3
     - 1.650558 V
     - 0.60
     - 1.1
   * - reference (R9)
     - 1.65 V
     - 50
     - 3e-3
     - 1.651433 V
     - 1.47
     - 1.2
   * - reference (R9)
     - 1.80 V
     - 5
     - 3e-3
     - 1.799420 V
     - 0.54
     - 2.3
   * - reference (R9)
     - 1.80 V
     - 50
     - 3e-3
     - 1.804656 V
     - 4.70
     - 2.4
   * - tolerance
     - 1.65 V
     - 5
     - 1e-3
     - 1.649199 V
     - 0.76
     - 4.0
   * - tolerance
     - 1.65 V
     - 5
     - 3e-3 (CI then)
     - 1.650558 V
     - 0.60
     - 4.0

The slope against the reference impedance is 0.019 mV per Ohm at 1.65 V and 0.116 mV per
Ohm at 1.80 V. The tolerance moves the 1.65 V estimate by 1.36 mV.

These figures hide a fault that the droop and start-up benches show. On these cells the loop
breaks into bursts of a low-frequency oscillation. In the droop run the bits come in runs of
up to 19 equal bits (10 on the first circuit), and the decimated words swing by up to 165 mV
between 1.1 and 1.3 us and by 24 mV in the words that the row counts (droop.track_error_mv
23.7 mV against 10 mV, with all 24 words from the step on equal to the sum of the path bits).
The 1 us mean of dc_track averages the bursts out. In the R8 run above, sinc-cubed means of
its own bits taken every 16 samples stray up to 38.6 mV from the rail (11.2 mV on the first
circuit), while the 1 us mean is within 1.44 mV. In the start-up run the references are up
at 448 ns, but the sliding mean stays more than 30 mV off the rail in bursts until 1810 ns,
against 1065 ns on the first circuit. Its reference pins peak at 93 (VREFP), 126 (VREFN) and
236 uA (VCM) over 1 ns, and at 74 uA (VREFN) and 76 uA (VCM) over 20 ns before the
references are up, which is again the rail current through the resistors. The droop run took
3.7 minutes and the start-up run 4.4 minutes.

Results on the cells of c0ae476
-------------------------------

These runs used the cells of commit c0ae476 (the redesigned paths with 2.85 x 28.0 um units)
from a clean copy of that tree, with the extracted quantizer, at tt_1v80_27c, three runs at
a time while one other simulation shared the machine. ``make project-runs RUN_JOBS=3``
made them.

.. list-table:: dc_track runs
   :header-rows: 1

   * - Run
     - Rail
     - vref_ohm
     - reltol
     - Rail estimate
     - error_mv
     - Minutes
   * - droop budget (R8)
     - 1.70 V
     - 5
     - 3e-3
     - 1.697083 V
     - 2.88
     - 3.0
   * - reference (R9)
     - 1.65 V
     - 5
     - 3e-3
     - 1.645943 V
     - 4.02
     - 2.5
   * - reference (R9)
     - 1.65 V
     - 50
     - 3e-3
     - 1.649481 V
     - 0.48
     - 2.3
   * - reference (R9)
     - 1.80 V
     - 5
     - 3e-3
     - 1.798462 V
     - 1.49
     - 2.4
   * - reference (R9)
     - 1.80 V
     - 50
     - 3e-3
     - 1.803353 V
     - 3.40
     - 2.3
   * - tolerance
     - 1.65 V
     - 5
     - 1e-3
     - 1.646209 V
     - 3.75
     - 1.4
   * - tolerance
     - 1.65 V
     - 5
     - 3e-3 (CI then)
     - 1.645943 V
     - 4.02
     - 1.1

The systematic error at 1.70 V is 2.9 mV, inside the 4 mV line of the droop budget. The
slope against the reference impedance is 0.079 mV per Ohm at 1.65 V and 0.109 mV per Ohm at
1.80 V, as finding R9 expects, so the 5 Ohm of every bench costs at most 0.5 mV. The relaxed
tolerance moves the 1.65 V estimate by 0.27 mV.

In the start-up run the references are up at 448.5 ns and the bits settle at 1724.5 ns,
1.28 us after the references. The reference pins peak at 85 (VREFP), 118 (VREFN) and 204 uA
(VCM) over 1 ns, and the largest 20 ns mean before the references are up is 72 uA (VREFN),
the rail's current through Rin and Roff into the unpowered pin, below the 81 uA that VREFN
carries over 20 ns in normal operation on the first circuit. No reference rises above
VDDA in this order.

Results on the retuned loop
---------------------------

These runs used the cells of commit 27a4c77, which are those of 612d504: the extracted
quantizer, the loop's zeros at R2 C1 = 1.8 T and R4 C2 = 1.2 T, and the phase generator
with the widened window register. They were made with ``make project-runs RUN_JOBS=3`` in
the clean clone of 27a4c77 after its whole CI run, with no other simulation on the
machine.

.. list-table:: dc_track runs
   :header-rows: 1

   * - Run
     - Rail
     - vref_ohm
     - reltol
     - Rail estimate
     - error_mv
     - Minutes
   * - droop budget (R8)
     - 1.70 V
     - 5
     - 3e-3
     - 1.696778 V
     - 3.18
     - 1.8
   * - reference (R9)
     - 1.65 V
     - 5
     - 3e-3
     - 1.645648 V
     - 4.32
     - 1.7
   * - reference (R9)
     - 1.65 V
     - 50
     - 3e-3
     - 1.649408 V
     - 0.55
     - 1.6
   * - reference (R9)
     - 1.80 V
     - 5
     - 3e-3
     - 1.798645 V
     - 1.31
     - 1.6
   * - reference (R9)
     - 1.80 V
     - 50
     - 3e-3
     - 1.804061 V
     - 4.11
     - 1.7
   * - tolerance
     - 1.65 V
     - 5
     - 1e-3
     - 1.645332 V
     - 4.63
     - 2.1
   * - tolerance
     - 1.65 V
     - 5
     - 3e-3 (CI then)
     - 1.645648 V
     - 4.32
     - 1.3

The systematic error at 1.70 V is 3.2 mV, inside the 4 mV line of the droop budget. The
slope against the reference impedance is 0.084 mV per Ohm at 1.65 V and 0.120 mV per Ohm at
1.80 V, so the 5 Ohm of every bench costs at most 0.6 mV, the line of the DC budget. The
relaxed tolerance moves the 1.65 V estimate by 0.32 mV.

In the start-up run the references are up at 448.2 ns and the bits settle at 919.5 ns,
471 ns after the references. The reference pins peak at 83 (VREFP), 119 (VREFN) and 190 uA
(VCM) over 1 ns, and the largest 20 ns mean before the references are up is 72 uA (VREFN),
the rail's current through Rin and Roff into the unpowered pin, with 68 uA into VCM. No
reference rises above VDDA in this order. The run took 3.9 minutes.

Start-up on the banked loop
---------------------------

``make run-startup`` on the cells of 7fd0fa0, the cells of the whole run of 4e19afc, with
C1 and C2 as banks on the tuner's code and the extracted quantizer. The tuner and its
logic power up with the modulator, as in the droop bench. rst_n is released at 500 ns,
once the references are up.

- The references are up at 448 ns.
- The tuner reports tuned at 799 ns, 298.9 ns after the release, with code 13, the code of
  the tune bench at tt.
- The bits settle at 709.5 ns, while the tuner is still searching: the sliding mean of 46
  samples stays within 30 mV of the rail from then on, with the banks at the tuner's trial
  codes.

Reference pin currents, in uA:

.. list-table::
   :header-rows: 1

   * - Pin
     - 1 ns peak, whole run
     - 1 ns peak before the references are up
     - 20 ns mean before then
   * - VREFP
     - 756
     - 352
     - 250
   * - VREFN
     - 874
     - 275
     - 244
   * - VCM
     - 354
     - 354
     - 130

The fixed loop in the run above peaked at 83, 119 and 190 uA over 1 ns, with at most
72 uA as a 20 ns mean before the references were up. The tuner's divider lies across VREFP
and VREFN and draws about 175 uA while the tuner runs (datasheet, RC tuner); this run does
not separate its share from the loop's. No reference rises above VDDA in this order. The run took 20 minutes on one thread.

Start-up on the cells of 38eab85
--------------------------------

``make run-startup`` on the tree of 38eab85, extracted quantizer, tt_1v80_27c, the
tuner with the logic top (its logic and the decimator) in Verilator at ratio 0, rst_n
released at 500 ns. The run took 9.2 minutes of analysis on one thread while nothing else
ran.

- The references are up at 448 ns. No reference rises above VDDA: read from the run's
  pins.txt, each reference source stays at least 31 mV below VDDA from the first saved
  point at 3.5 ns, more than the largest drop of 23 mV across its 5 Ohm at any time point.
- The tuner reports tuned at 799 ns, 299.0 ns after the release, with code 13.
- The sliding mean of 46 samples stays within 30 mV of the rail from 978.5 ns on, 530.5 ns
  after the references and 179.5 ns after tuned.

Reference pin currents, in uA:

.. list-table::
   :header-rows: 1

   * - Pin
     - 1 ns peak, whole run
     - 1 ns peak before the references are up
     - 20 ns mean before then
   * - VREFP
     - 762
     - 230
     - 205
   * - VREFN
     - 875
     - 351
     - 277
   * - VCM
     - 348
     - 348
     - 132

Two copies of the tree, each with one change to the start-up deck and nothing else, ran
beside each other on the same machine:

- rst_n released at 605 ns: tuned at 899 ns with code 13, and the sliding mean within
  30 mV from 993.5 ns on, 94.5 ns after tuned.
- rst_n at 500 ns with the decimator's valid and word saved: the same tuned time, code and
  settling time as above. The first three words, 4, 8 and 12 clk50 edges (80, 160 and
  240 ns) after tuned, read -365.7, -10.3 and +2.4 mV from the rail, and every later word
  to the end of the run at 2.5 us is within 4.4 mV, so the word 12 edges after tuned is
  within 10 mV in this run.

A deck outside the tree with the same power-up read its words settled much later
(Design note, Start-up and the first settled word).

DC error over temperature
-------------------------

This run used the cells of c0d76a7, the extracted quantizer with fixed C1 and C2, through
``signoff sim signoff/core_droop.toml dc_track --corner tt_1v80_27c --at vrail=1.80 --at
temp=0,27,100`` in the main tree, three runs at once (the target ``make run-temperature``
makes the same runs). Only the temperature changes, with the process and VDDA of tt.

.. list-table:: dc_track at 1.80 V, tt process and supply
   :header-rows: 1

   * - Temperature
     - Rail estimate
     - Error against the rail pin
     - Minutes
   * - 0 C
     - 1.799111 V
     - -0.80 mV
     - 4.4
   * - 27 C
     - 1.800963 V
     - +1.05 mV
     - 4.1
   * - 100 C
     - 1.804347 V
     - +4.43 mV
     - 3.8

The error at 1.80 V rises by about 52 uV/C at the typical process, as design review R37
found at each corner, so the spread of the 1.80 V error over the corners (+1.05 mV at tt)
is mostly temperature. A 1.80 V error is not a D error, which pivots there, but a
difference between VREFP's and VREFN's charge, the S offset, or the Rin to Roff ratio. The
windows bench prints D for each reference, and the model bench prints the S offset at each
corner.
Over 0 to 100 C that is 5.2 mV, against the 5.0 mV temperature line of the DC budget.


Tuned products over temperature
-------------------------------

``make run-drift`` runs the passives deck at tt with the code held at 13, the code that
the tuner finds at 27 C, at 0, 27 and 100 C, on the cells of a6f2937 (banks in the loop).
The code is static once tuned, so this is the drift of a loop tuned at 27 C.

.. list-table:: Products at code 13 against their value at 27 C
   :header-rows: 1

   * - Temperature
     - Rin C1
     - R3 C2
     - R4 C2
   * - 0 C
     - -1.24 %
     - -1.27 %
     - -1.25 %
   * - 100 C
     - +4.20 %
     - +4.32 %
     - +4.24 %

The capacitors do not move, and the resistor unit rises by about 570 ppm/C, so a loop tuned
at 27 C is 4.3 % slow at 100 C, more than the 3 % residual that the tune rows hold at the
tuner's own temperature. A release of rst_n at the operating temperature retunes the loop.


Tuner over mismatch at ss and ff
--------------------------------

The tune_residual_mismatch row holds the tune bench's 10 samples at tt, where every sample
finds code 13 (at most 0.57 % in the whole run of 4e19afc). The same bench ran over 10
samples at each extreme corner on the cells of 7fd0fa0, through ``signoff sim
signoff/core_droop.toml tune --corner ss_1v71_0c --samples 10`` and the same at
ff_1v89_100c, three runs at once (``make run-tune-mismatch`` makes the same runs). These
runs are not part of CI.

.. list-table:: Tune bench over 10 mismatch samples
   :header-rows: 1

   * - Corner
     - Codes found
     - Worst residual of the 10
     - Samples above 3 %
   * - ss_1v71_0c
     - 1 in nine samples, 0 in sample 10
     - 3.21 % (R3 C2, sample 10)
     - 1
   * - ff_1v89_100c
     - 30 in all ten
     - 1.52 %
     - 0

At ss nine samples read 0.83 to 0.93 %. In sample 10 the tuner stops at code 0, where R3 C2
is 3.21 % low. Near code 0 one step is one unit in 37 of C2 (2.7 %), so half a step of
rounding, the replica's mismatch against the loop's and the spread between the three
products together pass 3 % (design review R48; tune_range in signoff/pending).


Path balance on transistors
---------------------------

Copies of the dc_track deck, with out2, out1, the comparator clocks and the bits written at
the transient's own time points as the agreement bench writes them, ran at tt on the
extracted quantizer with the schematic amplifiers and tuner, to find what splits the four
paths. Each path's threshold is the level of out2 - VCM, read 0.3 ns ahead of its clock,
that separates its decisions (the agreement bench's measure). The first three rows run the
clocks of the landed phase generator and the matched clocks, and the others take one
coupling out of a copy with the matched clocks. OTA1's mirror sinks were still 71.1 x 6 um.

.. list-table:: Thresholds at 1.50 V, tt_1v80_27c
   :header-rows: 1

   * - Copy
     - Thresholds of paths 0 to 3 (mV)
     - Largest departure from their mean (mV)
     - Word rms (mV)
   * - landed clocks
     - 13.8, 15.7, 26.5, 31.5
     - 5.7
     - 8.34
   * - matched clocks
     - 27.9, 28.9, 30.3, 28.0
     - 0.09
     - 5.39
   * - comparators' inputs on ideal copies of in2 and VCM
     - 7.3, 7.8, 6.3, 8.2
     - 0
     - 5.51
   * - coupling of the ck, w, d and b nets to in2, VCM and S taken to VSSA
     - 31.9, 33.1, 30.9, 33.2
     - 0
     - 4.35
   * - both taken out
     - 9.5, 9.5, 10.0, 11.8
     - 0
     - 3.95
   * - phase generator on a supply of its own
     - 28.8, 29.4, 30.0, 30.0
     - 0.13
     - 6.08

With matched clocks no path-dependent coupling is left at the thresholds' resolution. What
remains is a threshold common to the four paths, +28 to 36 mV on out2 read 0.3 ns ahead of
the clock, of which about 21 to 26 mV is each comparator's own kick when its clock rises.
It folds no noise, because every path carries it. The same copies at 1.65, 1.80 and 1.95 V
pooled read a threshold spread of 0.71 mV at tt and 0.70 mV at ff, with the word 0.90
times the model's at tt but 1.7 times at ff (Design failures, Amplifier response seen by
the windows). Copies at ff with OTA1's mirror sinks at 47.4 x 4 um read the word at
1.87, 2.13 and 1.52 mV at the three rails, against 3.48, 2.59 and 4.08 mV.

Droop step at other step times
------------------------------

``signoff sim signoff/core_droop.toml droop --corner tt_1v80_27c --at step_at=830n`` on the
cells of 745b920 (landed clocks) read 3.89 mV over five words from 2330 ns, with code 13
found 288.9 ns after the release. On the cells of cf82677 (matched clocks, OTA1's mirror
sinks at 47.4 x 4 um), the model bench at tt put the worst of its 40 step times at 784 ns
with 6.45 mV (model, .noise estimate added), and the droop bench at that step time read
1.69 mV on transistors, against 5.11 mV at the bench's own 800 ns. These are the two
steps of ``make run-droop-worst``, run one after the other by hand.

Tone records
------------

The two steps of ``make run-tones`` (the tone bench at every corner and at 0, 90 and 180
degrees of tone phase, then the model bench at every corner with ``--samples 0``) were run
by hand on the cells of c7fc7ab, which are those of 326446b, and ``scripts/tone_records.py``
read each corner. Each transistor record is a copy of the dc_track deck with the rail a
200 mV-peak sine of 97.66 kHz about 1.80 V, at the code that its own tuner deck finds, 2048
samples after 203.5 ns of settling, and took 25 to 28 CPU-minutes with the machine busy. The
model's eight records of each corner are of the same length and procedure (Hann window,
signal bins 0 to 2 with bin 0 taken as bin 2's mirror, noise bins 3 to 16), with the tone's
phase differing between records, once without the noise estimate and once with it and a
noise draw of its own. ngspice's devices are silent in a transient, so the transistors'
figure is an SQNR, held against the noiseless model's spread, and the SNDR beside it is that
SQNR with the corner's .noise estimate added in power over the noise bins. The third
harmonic is bin 3 against bin 1, and each half of the band (bins 3 to 9 and 10 to 16) is
given against the noiseless model's mean spectrum.

.. list-table:: Transistors' 2048-sample tone records
   :header-rows: 1

   * - Corner
     - Phase (deg)
     - SQNR (dB)
     - With the noise estimate (dB)
     - Third harmonic (dBc)
     - Lower half over the model (dB)
     - Upper half over the model (dB)
     - Within the noiseless model
   * - tt_1v80_27c
     - 0
     - 61.16
     - 60.44
     - -67.2
     - +7.6
     - -0.7
     - yes
   * - tt_1v80_27c
     - 90
     - 58.10
     - 57.73
     - -70.8
     - +6.0
     - +4.7
     - no
   * - tt_1v80_27c
     - 180
     - 57.45
     - 57.13
     - -64.5
     - +8.7
     - +4.7
     - no
   * - ss_1v71_0c
     - 0
     - 61.76
     - 60.98
     - -75.8
     - +1.1
     - +0.9
     - yes
   * - ss_1v71_0c
     - 90
     - 63.16
     - 62.13
     - -70.8
     - +1.3
     - -0.7
     - yes
   * - ss_1v71_0c
     - 180
     - 62.09
     - 61.26
     - -70.0
     - +4.6
     - -0.2
     - yes
   * - ff_1v89_100c
     - 0
     - 62.36
     - 61.21
     - -65.9
     - +6.3
     - -7.4
     - yes
   * - ff_1v89_100c
     - 90
     - 60.67
     - 59.86
     - -82.3
     - +0.5
     - -2.5
     - yes
   * - ff_1v89_100c
     - 180
     - 59.71
     - 59.05
     - -63.9
     - +6.6
     - -2.8
     - yes

.. list-table:: The model's eight records of the same length
   :header-rows: 1

   * - Corner
     - Without the noise estimate, least, median and largest (dB)
     - With the noise estimate, least, median and largest (dB)
     - Mean third harmonic, noiseless (dBc)
   * - tt_1v80_27c
     - 60.93, 63.59, 65.47
     - 59.29, 61.21, 64.42
     - -84.6
   * - ss_1v71_0c
     - 60.49, 62.65, 66.49
     - 58.00, 60.68, 63.83
     - -84.0
   * - ff_1v89_100c
     - 55.05, 60.04, 62.93
     - 56.77, 59.83, 62.32
     - -88.8

Seven of the nine records lie within the noiseless model's spread, and the two at tt that
do not read 58.10 and 57.45 dB against its least of 60.93 dB, 57.73 and 57.13 dB with the
noise estimate, below the specification's 58 dB. The third harmonic stands at -63.9 to
-75.8 dBc in eight of the nine records, against the noiseless model's mean of -84.0 to
-88.8 dBc and the target of -80, and at -82.3 dBc only at ff at 90 degrees. The lower half
of the band carries 6.0 to 8.7 dB more than the model at tt, and 6.3 and 6.6 dB more at ff
at 0 and 180 degrees, a fifth to three quarters of it in bin 3.
At ff the model's own shaped noise is largest in the upper half, where the transistors
carry 2.5 to 7.4 dB less, so their totals stay within its spread. The harmonic comes from
OTA1's input at the window edges (Design failures, Third harmonic at the summing node), and
the attempts to remove it are in Tone record attempts.

Before this, one record a corner at 0 degrees was held against the model's records with the
noise estimate (cells of 59461c9, 61.16, 61.76 and 62.36 dB at tt, ss and ff), which is not
like for like, because a transistor loop with more quantization noise than its model can
still read inside a spread that the noise estimate widens (design review R62). On the cells
of cf82677, before the comparator was drawn as a mirror image, that procedure read 60.67,
57.47 and 61.54 dB.


Tone records with the assistant
-------------------------------

The tone bench was run at every corner and at 0, 90 and 180 degrees on the cells of
cbe1b56 (the assistant, OTA1 at 1.8 times its gm and the lead at 10 units), which d1d24bf
keeps, through ``signoff sim signoff/core_droop.toml tone`` with ``--at tone_samples=2048``
and ``--samples 0``, the two steps of ``make run-tones`` by hand. The model bench then ran at
every corner with ``--samples 0`` on the tree of d1d24bf, and ``scripts/tone_records.py``
read each corner. The model now carries OTA1's two branches and the assistant. Each
transistor record took 19 to 23 CPU-minutes of ngspice with the machine busy.

.. list-table:: Transistors' 2048-sample tone records with the assistant
   :header-rows: 1

   * - Corner
     - Phase (deg)
     - SQNR (dB)
     - With the noise estimate (dB)
     - Third harmonic (dBc)
     - Model at the same phase, SQNR (dB) and third harmonic (dBc)
     - Within the noiseless model
   * - tt_1v80_27c
     - 0
     - 58.51
     - 58.17
     - -90.5
     - 57.35, -90.6
     - yes
   * - tt_1v80_27c
     - 90
     - 57.25
     - 57.00
     - -73.5
     - 62.05, -90.2
     - yes
   * - tt_1v80_27c
     - 180
     - 59.79
     - 59.35
     - -82.7
     - 60.54, -89.4
     - yes
   * - ss_1v71_0c
     - 0
     - 57.12
     - 56.88
     - -79.1
     - 59.46, -89.7
     - yes
   * - ss_1v71_0c
     - 90
     - 57.78
     - 57.50
     - -84.0
     - 56.84, -90.8
     - yes
   * - ss_1v71_0c
     - 180
     - 61.12
     - 60.55
     - -88.0
     - 58.95, -89.7
     - no
   * - ff_1v89_100c
     - 0
     - 59.17
     - 58.70
     - -81.8
     - 62.80, -82.7
     - yes
   * - ff_1v89_100c
     - 90
     - 57.88
     - 57.52
     - -79.9
     - 62.15, -95.0
     - yes
   * - ff_1v89_100c
     - 180
     - 57.96
     - 57.60
     - -83.2
     - 56.08, -93.9
     - yes

.. list-table:: Averages in power over the records, against the targets
   :header-rows: 1

   * - Corner
     - Transistors' in-band noise over the noiseless model's (dB, target within 1.5)
     - Transistors' third harmonic (dBc, target at most -80)
     - Model's eight records without and with the noise estimate, least to largest (dB)
   * - tt_1v80_27c
     - +0.76
     - -77.7
     - 57.11 to 62.05; 55.78 to 61.32
   * - ss_1v71_0c
     - -0.51
     - -82.2
     - 56.00 to 59.46; 57.22 to 63.76
   * - ff_1v89_100c
     - +2.33
     - -81.4
     - 56.08 to 64.37; 56.45 to 62.64

Eight of the nine records lie within the noiseless model's spread, and the ninth (ss at 180
degrees) above it. The third harmonic fell from -63.9 to -75.8 dBc in eight of nine records
before the assistant to -79.1 to -90.5 dBc in eight, and the tt record at 90 degrees still
reads -73.5 dBc, which keeps tt's average at -77.7 dBc. At ff the transistors carry 2.3 dB
more in-band noise than the model, most of it in the lower half of the band (+3.1 to +5.2
dB against the model's mean spectrum). With the noise estimate the records read 56.88 to
60.55 dB, and the model's own records of this length 55.78 to 63.76 dB, so a single
2048-sample record scatters by about 5 dB either side of the 65536-sample figure that the
SNDR rows take (59.12, 59.57 and 59.52 dB). Only ff at 0 degrees puts the model's third
harmonic within 3 dB of the transistors' record at the same phase.

Tone records on the new zeros
-----------------------------

``make run-tones RUN_JOBS=4`` was run on the cells of 912275f (R2 C1 at 1.5 T, R4 C2 at
0.9 T, leads of 12 and 11 units, and the phase generator's ring nets with their wire
estimates), held to four cores beside the two whole runs of the run-time table. Its model
benches ran on the same tree. Each transistor record took 19.5 to 23.5 CPU-minutes of
ngspice with the machine busy.

.. list-table:: Transistors' 2048-sample tone records on the new zeros
   :header-rows: 1

   * - Corner
     - Phase (deg)
     - SQNR (dB)
     - With the noise estimate (dB)
     - Third harmonic (dBc)
     - Model at the same phase, SQNR (dB) and third harmonic (dBc)
     - Within the noiseless model
   * - tt_1v80_27c
     - 0
     - 64.75
     - 63.49
     - -79.3
     - 63.31, -85.5
     - no, above it
   * - tt_1v80_27c
     - 90
     - 62.33
     - 61.57
     - -82.0
     - 60.65, -80.9
     - yes
   * - tt_1v80_27c
     - 180
     - 62.84
     - 61.99
     - -83.8
     - 59.94, -92.6
     - yes
   * - ss_1v71_0c
     - 0
     - 64.12
     - 63.05
     - -77.5
     - 62.77, -89.1
     - no, above it
   * - ss_1v71_0c
     - 90
     - 62.86
     - 62.03
     - -84.7
     - 62.12, -82.0
     - yes
   * - ss_1v71_0c
     - 180
     - 61.36
     - 60.76
     - -79.9
     - 58.27, -85.7
     - yes
   * - ff_1v89_100c
     - 0
     - 63.55
     - 62.37
     - -79.1
     - 66.12, -89.3
     - yes
   * - ff_1v89_100c
     - 90
     - 59.47
     - 58.97
     - -81.7
     - 58.45, -90.8
     - yes
   * - ff_1v89_100c
     - 180
     - 61.22
     - 60.49
     - -76.4
     - 63.28, -93.0
     - yes

.. list-table:: Averages in power over the records, against the targets
   :header-rows: 1

   * - Corner
     - Transistors' in-band noise over the noiseless model's (dB, target within 1.5)
     - Transistors' third harmonic (dBc, target at most -80)
     - Model's eight records without and with the noise estimate, least to largest (dB)
   * - tt_1v80_27c
     - -2.70
     - -81.3
     - 57.86 to 63.91; 58.67 to 62.46
   * - ss_1v71_0c
     - -2.42
     - -79.8
     - 57.83 to 63.61; 58.90 to 63.97
   * - ff_1v89_100c
     - +0.01
     - -78.5
     - 58.16 to 66.12; 57.25 to 62.79

With the new zeros the transistors gain more than the model. At tt and ss they carry 2.7
and 2.4 dB less in-band noise than the noiseless model, and their records at 0 degrees lie
above the model's largest, so the model is the pessimistic side there and the noise target
is missed in that direction. At ff the noise matches to 0.01 dB. The third harmonic,
averaged in power, reads -81.3 dBc at tt and misses -80 dBc by 0.2 dB at ss and 1.5 dB at
ff, where the record at 180 degrees reads -76.4 dBc. The records read 58.97 to 63.49 dB with
the noise estimate, against 56.88 to 60.55 dB on the cells of cbe1b56. The model's own third
harmonic lies within 3 dB of the transistors' record at the same phase at tt and ss at
90 degrees (1.1 and 2.7 dB), and 6 to 17 dB below it in the other seven.

Variant over mismatch samples
-----------------------------

``make run-mismatch8`` runs the variant's model bench in its mismatch mode over ten
fixed-seed samples at tt and scripts/mismatch8_table.py writes one row a sample. The first
ten were run on a copy of 512a354 with the bench's mismatch mode, the schematic quantizer8
and the phase generator before its drivers broke before they made (signoff sim with 10
samples, held to three cores); their table is in Variant mismatch attempts, attempt 1. Every
sample found code 13. The path spread reads 0.093 to 0.205 % with an edge part of 2.3 to
4.5 ps, against path_spread8's 0.043 %, and three of ten samples read below 62 dB at OSR 128,
the worst 59.75 dB. The variant's model leaves out each path's own Rf in its charge (Design
failures, Model charge without the path's own Rf). CI runs samples 1 to 3 of the same seeds
on today's cells.


Variant droop at ratio 16
-------------------------

``make run-droop8`` runs the droop8 deck, the droop deck of the eight-path variant. The
whole core_droop8 with the extracted quantizer8 converts a rail that steps from 1.80 to
1.70 V with a 50 ns edge, and core_logic8 (the retiming flops, the tuner and decimator8 at
ratio 16) is co-simulated in Verilator. rst_n is released at 100 ns, after the references
and the phase generator have settled, the tuner sets the code and the decimator starts at
tuned, as in the four-path droop deck. ``droop_post.py --paths 8 --words 5`` checks every
word after the step against the path bits taken through retime0 and retime1. Against the rail
pin it reads the worst of the first five words from 1.5 us after the step as track_error_mv,
the count of the model's statistic, and the worst of every word to the end of the run as
track_error_all_mv. The deck prints the zeros'
lengths in force (r2_8_l, r4_8_l), because ``--at`` cannot set them (Design failures, Zeros
of the droop8 deck beyond --at). The words come every 40 ns at 25 MS/s, so the deck runs
1.76 us past the step against the four-path deck's 1.92 us.

The first run was made through ``signoff sim`` at tt on the cells of 01dd1f0 with the step at
800 ns and the cells' own zeros (r2_8_l 14.3 um, r4_8_l 17.5 um, set through ``--at`` to
the same values), before the target existed, and its post script was run again by hand with
``--words 5``. It took 1289 s of analysis (92,260 time points, 14,298 rejected) on one core
of an 8-core AMD EPYC beside other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, extracted quantizer8
     - Model at the same corner
   * - code, tuned after the release
     - 13, 297.75 ns
     - 13, 295.10 ns (the model bench's tuner deck)
   * - words checked against the retimed path bits
     - 44
     -
   * - first word counted
     - 2327.73 ns
     - 2327.37 ns for the step at 811 ns
   * - worst of the five words from 1.5 us
     - 6.82 mV
     - 15.48 mV, worst of 40 step times
   * - worst of every word to the end of the run (six)
     - 11.00 mV
     -

``make run-droop8 R2_8_L=14.3 R4_8_L=17.5`` on 30e040a, the same zeros written into a copy of
the tree, read the same figures to every printed digit (1095 s of analysis, the same 92,260
time points), so the copy carries the cells unchanged. The five words read -0.26, +4.13,
-4.17, -0.99 and +6.82 mV, and the sixth -11.00 mV. The
31 words from 0.5 us after the step scatter by 3.56 mV rms about the rail with a mean of
+0.06 mV, against 4.6 mV rms in the model's 200 words (Design failures, Word noise of the
variant at ratio 16). The model's first word falls 0.36 ns from the deck's, so the retimed
frame that the model's word timing counts is the deck's.

Variant's first integrator with the assistant
---------------------------------------------

These runs tried an assistant on the variant's first integrator, which is not kept in
core_droop8 because of the third harmonic below (Tone record attempts, Eight-path variant).
The variant's first integrator carries the assistant (cells/assist8.spice) on the cells of
3052028, and its model carries ota8 as its two branches from its own branch sweep
(benches/ota1_branches8.sp) with the assistant's current. Each bench below ran through
``signoff sim signoff/core_droop8.toml BENCH --samples 0`` held to two cores, with the
extracted quantizer8 and the other cells as schematics, at the code of its own tuner deck
(13, 1 and 30 at tt, ss and ff).

The windows deck was run at tt as two copies of the model bench's windows8 deck, one with the
assistant and one without it, with S read over the counted frames (after 40 ns). S swings
-22.9 to +22.4 mV about VCM (11.7 mV rms) without the assistant and -9.9 to +12.4 mV
(5.5 mV rms) with it.

.. list-table:: Loop and model benches with the assistant
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - pm8_int1, loop.pm1_deg (deg)
     - 70.59
     - 67.80
     - 82.39
   * - pm8_int2, loop.pm2_deg (deg)
     - 57.95
     - 59.06
     - 59.18
   * - OTA1's loaded DC gain, loop.gain1_db (dB)
     - 45.06
     - 45.91
     - 42.67
   * - sndr8, model.sndr_db at OSR 128 (dB)
     - 64.42
     -
     -
   * - model.sndr_osr64_db (dB)
     - 55.60
     -
     -
   * - function8, model.transistor_error_mv (mV)
     - 6.73
     -
     -
   * - agreement8, model.delta_mv (mV)
     - 1.26
     -
     -
   * - power8, model.vdda_mw (mW)
     - 6.20
     -
     -
   * - dc_model8, model.model_error_middle_mv (mV)
     - 5.41
     -
     -
   * - .noise estimate, model.noise_estimate_uv (uV)
     - 70.34
     -
     -

The model bench's branch sweep at tt gives the direct branch 3.68 mS and the mirrored
branch 3.76 mS, each clipping near 283 uA, with the mirror pole at 72.3 MHz, and the
assistant's Ra and Ca at 9.95 kOhm and 2.54 pF. Its decks took 11.4 CPU-minutes at tt
(both dc_track8 runs 7.4, windows8 2.2, delay8 1.4, the branch sweep 0.1). The loop bench
took 31, 23 and 43 s of ngspice at tt, ss and ff.

``make run-step8`` runs the variant's step bench (benches/step8.sp through
benches/step_bench.py with ``--paths 8``), whose comparators decide a 00110011 pattern so
that each bit change settles for two 2.5 ns windows. Its steps were run by hand at the three
corners. Its decks took 124, 138 and 120 s of CPU at tt, ss and ff, 6.4 CPU-minutes in all,
so the bench is a make target and not part of CI.

.. list-table:: The variant's step bench, S about VCM after a bit change (mV, mV ns)
   :header-rows: 1

   * - Corner
     - Transistors' peak, fall and rise
     - Model's peak, fall and rise
     - Transistors' area, fall and rise
     - Model's area, fall and rise
     - Peak and area error, worst direction (%)
     - Without the assistant: transistors' and model's peak, peak and area error (%)
   * - tt_1v80_27c
     - -5.89, +6.48
     - -7.03, +7.30
     - -14.33, +16.13
     - -17.26, +18.53
     - 19.4, 20.4
     - 20.48, 21.98; 9.0, 11.7
   * - ss_1v71_0c
     - -4.50, +5.93
     - -6.47, +6.74
     - -10.30, +15.16
     - -15.84, +16.71
     - 43.7, 53.7
     - 17.42, 19.22; 16.4, 20.1
   * - ff_1v89_100c
     - -7.82, +8.33
     - -9.16, +9.38
     - -21.44, +25.09
     - -25.29, +26.38
     - 17.1, 17.9
     - 26.47, 28.19; 6.5, 9.8

The tone bench of the variant (the first step of ``make run-tones8``) ran at tt at 0 and
90 degrees through ``signoff sim signoff/core_droop8.toml tone --at tone_samples=2048`` on the
same cells, and scripts/tone_records.py with ``--paths 8`` read them against the model bench
run above. The record at 180 degrees was stopped after 6 minutes. Each record took 2619 and
2391 CPU-seconds of ngspice (44 and 40 CPU-minutes).

.. list-table:: The variant's 2048-sample tone records at tt with the assistant, OSR 128
   :header-rows: 1

   * - Phase (deg)
     - SQNR (dB)
     - With the noise estimate (dB)
     - Third harmonic (dBc)
     - Lower and upper half over the model (dB)
     - Model at the same phase, SQNR (dB) and third harmonic (dBc)
   * - 0
     - 68.24
     - 64.74
     - -68.4
     - +5.2, -3.0
     - 67.91, -85.5
   * - 90
     - 66.45
     - 63.85
     - -69.9
     - +7.0, -1.1
     - 72.69, -80.5

The noiseless model's eight records read 66.39 to 72.69 dB (median 69.63 dB) and 64.39 to
68.03 dB with the noise estimate, with a mean third harmonic of -79.9 dBc. Averaged in power
over the two records, the transistors' in-band noise is +1.89 dB over the model's and their
third harmonic -69.1 dBc.

Variant at R4 C2 of 1.77 T
--------------------------

These runs used the cells of 9e3f4f2: R4 C2 at 1.77 T with a 14-unit lead, no assistant, Rin
and Roff of whole units, and the extracted quantizer8, at tt with code 13. The tone records
are ``make run-tones8 TONE8_CORNERS=tt_1v80_27c RUN_JOBS=3`` with MODEL8_RUN on the model
bench's run of 210c9a4 at tt, whose cells are the same, held to three cores beside the
two-core whole runs (about 42 minutes a record). The droop run is ``make run-droop8`` at the
cells' own zeros, held to one core (1451 s of analysis).

.. list-table:: Variant tone records at tt, R4 C2 of 1.77 T
   :header-rows: 1

   * - Tone phase (deg)
     - Transistors' SQNR (dB)
     - With the noise estimate (dB)
     - Third harmonic (dBc)
     - Lower, upper half over the model (dB)
   * - 0
     - 65.37
     - 63.23
     - -70.3
     - +7.6, +2.7
   * - 90
     - 64.51
     - 62.69
     - -72.4
     - +6.9, +4.6
   * - 180
     - 63.22
     - 61.79
     - -64.7
     - +11.5, +2.1

The noiseless model's eight records of the same length read 65.62 to 77.48 dB (median
70.44 dB), and its records at the same phases 70.88, 65.62 and 70.59 dB with a third harmonic
of -76.0, -72.4 and -100.0 dBc. No transistor record lies within the model's spread, the
in-band noise averaged in power is 5.5 dB over the model's, and the third harmonic averaged in
power is -67.9 dBc. At R4 C2 of 1.2 T, without the assistant, the records at tt had read
66.39, 71.48 and 66.16 dB and -78.0, -79.8 and -74.5 dBc, within the model's spread. So the
higher zero that the model chose costs the transistors about 2 dB of SNDR at tt where the
model gains 0.8 dB. It stays, because 1.2 T with the model's own Rf misses agreement8 at ss
(Margin and budget attempts, Variant SNDR at OSR 128).

The droop run reads 6.09 mV over the five words from 1.5 us after the step and 6.09 mV over
every word to the end of the run, against 6.82 and 11.00 mV at 1.2 T (first word at
2327.7 ns, code 13, 44 words checked against the bits).
