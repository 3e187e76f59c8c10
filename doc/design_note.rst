Design note
===========

core-droop carries the continuous-time K-Delta-1-Sigma modulator of *Design and Analysis
of First and Second Order K-Delta-1-Sigma Modulators in Multiple Fabrication Processes*
(S. Sharif, M.S. thesis, University of Nevada, Las Vegas, 2018; Chapters 4 and 5) from
3.3 V devices to the 1.8 V devices of SKY130. The changes below are deliberate, and each
has the reason that drove it.

Four paths
----------

The published modulator interleaves eight comparator paths whose phases come from a
current-starved ring (Section 4.1). core-droop uses four paths. A two-stage Johnson
counter on the 200 MHz bench clock has exactly four states, every one of them legal, so
the phase generator needs no reset and no state can be lost. Four paths at 50 MHz each
give the 200 MS/s that OSR 64 needs for a 1.5625 MHz band.

Phases from the bench clock
---------------------------

The ring's frequency follows process, supply and temperature (the thesis tabulates it
against supply in Section 4.1). Here the phases are decoded from the bench clock, so the
sampling instants and the window length follow a crystal. Only gate delays remain, and
they enter the conversion through the window gap alone. Each comparator clock is one gate
on the bench clock's edge, enabled by the window still open, so the four paths sample
within about a picosecond of one delay and no comparator samples while another resets.

Feedback levels from reference pins
-----------------------------------

The published feedback resistors are switched to the supply rails (Section 4.4). In
core-droop they are switched to VREFP (1.5 V) and VREFN (0.3 V), which the bench supplies
through 5 Ohm. The supply is the quantity being watched, so its droop must not set the
full scale. A fixed resistor Roff from VREFN carries the constant part of the rail
current, which centres the 1.50 to 2.10 V span on the feedback levels.

Far ends held at VCM
--------------------

In the published design each feedback resistor is connected through transmission gates
while its path is clocked and is left open otherwise (Section 4.4). In core-droop the far
end of each feedback resistor is connected to VREFP or VREFN during its own window and is
held at VCM by a low-threshold transmission gate from the close of that window until about
50 ps before the next one opens. A far end left open after its window kept its charge and
drained it into the summing node, which moved the window charge by 8 to 19 %. Holding it
at VCM sends that charge to the VCM pin. The cost is noise, because every Rf is then tied
to the summing node for most of the frame, and the .noise estimate rose from 61 to 77 uV
rms at tt, inside the 100 uV row.

Each path has its own reference pins on the quantizer (vrefp0 to vrefp3, vrefn0 to
vrefn3, and vroff for Roff), joined in core_droop, so that the windows can be measured on
the extracted layout from the current each path draws.

Second series resistor
----------------------

The feedback pulse starts half a sample after each decision and lasts one sample. A zero
in the first integrator alone (R2 with C1) cannot give a second-order noise transfer with
that delay. R4 in series with C2 gives a second zero, and together the two zeros form the
direct path that the delay needs.

The zeros were chosen with the behavioural loop in model/ (`python3 model/choose.py`),
with ideal amplifiers, the lead capacitors of both integrators (R2 x Clead1 = 0.49 ns,
R4 x Clead2 = 1.44 ns) and no noise floor. The model's SQNR for the 200 mV-peak 100 kHz
tone at OSR 64 lies between 63 and 64.5 dB for R2 C1 from 1.1 to 1.5 T and R4 C2 from
0.6 to 0.8 T, so the design sits in the middle of that plateau at R2 C1 = 1.3 T and
R4 C2 = 0.7 T (T = 5 ns). At x = 0.8 the model keeps OTA1's output within -0.28 to
+0.18 V of VCM and OTA2's within -0.03 to +0.06 V. Without the lead capacitors the same
loop reaches 69.5 dB, so the lead capacitors, which the amplifiers need for phase margin,
cost about 5 dB of SQNR. These figures are from the model, not from transistors.

The two zeros are placed well above what an ideal loop needs. The amplifiers' finite
crossover, their slow mirror path, the lag of each Rf and the gating delay make the loop
act as if its feedback came about 3 ns later than the half sample, and with the zeros of
an ideal loop (R2 C1 = 1.3 T, R4 C2 = 0.7 T) the transistor loop limit-cycled. R2 C1 is
1.8 T and R4 C2 is 1.2 T, chosen with the product model, which takes each path's timing,
charge and lag and both amplifiers' gain and bandwidth from block simulations, and checked
with the droop bench on the transistors.

The lead capacitors were then cut to what stability needs. OTA2 has its own cell with a
36 x 0.5 um pair, 0.4 of OTA1's width, so that S2 carries less capacitance, and the
lead across R2 is 0.30 ns and the lead across R4 0.91 ns at tt. With the amplifiers in the
model as fits to their loaded responses, the zeros were chosen again over the three corners
at once, because the RC products move by about +25 and -20 % at ss and ff. A lower R2 C1
raises the SNDR at ss and lowers it at ff, where the loop's zeros fall with the RC
products, so R2 C1 stays at 1.8 T and R4 C2 at 1.2 T (model/choose.py, three corners).

Capacitor banks
---------------

C1 and C2 are to be tuned at power-up on one 5-bit code, so that every product of a resistor
unit and C1 or C2 stays at its typical value at every corner. The banks below were designed
and run in the cells of dce42b5 to 1c28663, and again with native switches in caf68d5, but
the loop now carries the second design (the state is at the end of this section). The tuner (cells/rctune.spice,
rtl/rctune.sv) and its tune bench are in the tree and find the code. Both banks are built from one
cap_mim_m3_1 cell of 3 x 3 um (19.85 fF at tt), because the kit's edge term moves a small
plate differently from a large one and one code must serve both. C1 is 4 x (37 + code)
units and C2 is 37 + code units, which gives C = Cnom (0.74 + 0.02 code) with code 13 at
the typical products. The fixed parts and each bank bit are one instance with m and the kit's mult
equal, so that a group takes the mismatch of one plate of its area. The lead capacitors
are whole units as well.

.. list-table::
   :header-rows: 1

   * - Element
     - Units
     - Value at tt, code 13
   * - C1 fixed part, bank bits
     - 148; 4, 8, 16, 32, 64
     - 3.97 pF
   * - Lead across R2
     - 7
     - 0.139 pF, 0.32 ns with R2
   * - C2 fixed part, bank bits
     - 37; 1, 2, 4, 8, 16
     - 0.99 pF
   * - Lead across R4
     - 8
     - 0.159 pF, 0.96 ns with R4
   * - R2, R3, R4
     - res_high_po
     - 2.28, 50.6 and 6.08 kOhm

C2 is twice its earlier 0.5 pF so that one step is one unit, and R3 and R4 are halved to
keep R3 C2 at 50 ns and R4 C2 at 1.2 T. The top plates face S and S2. Each unit's bottom
plate reaches mid through a low-threshold transmission gate of its own (nfet_01v8_lvt
0.42/0.42, pfet_01v8_lvt 0.84/0.35), so that the switch resistance times the unit
capacitance is the same for every unit, and an off unit floats on its switch. Each bit has
a local inverter for the gate's complement.

The nfet is the least the kit models, because the switches' capacitance at mid costs the
loop more than their resistance. An on gate adds about 5 fF at mid, most of it the
channel's gate capacitance, and an off one about 0.7 fF at each side. Its resistance is
9.2 kOhm at 0.9 V at tt (sizing/switch_tg.txt), 0.18 ns with one unit. A pfet as narrow as
the nfet took a third off mid's capacitance and raised the model's SNDR, but its
resistance took the droop step on transistors from 9.8 to 27.3 mV, so the model, which
carries the switches' capacitance and not their resistance, must be checked against the
droop bench for any change of the switches. The passives deck
prints each network's capacitance to ground at mid (cmid1_ff, cmid2_ff), and the model
carries it, with the bank's share at S and S2 inside the summing-node capacitances that
the loop deck's transfers give.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - cmid1_ff
     - cmid2_ff
     - bank at S2 (fF)
     - C1 (pF)
     - C2 (pF)
   * - tt_1v80_27c, 13
     - 322
     - 88.6
     - 11.5
     - 3.969
     - 0.992
   * - ss_1v71_0c, 1
     - 116
     - 37.2
     - 20.5
     - 3.569
     - 0.892
   * - ff_1v89_100c, 30
     - 628
     - 165
     - 0.6
     - 4.452
     - 1.113

At these codes R2 C1 is 9.04, 9.09 and 9.06 ns and R4 C2 6.03, 6.03 and 6.08 ns at tt, ss
and ff, so the corners lie within 0.6 % of the typical products before the tuner's own
residual.

The loop deck takes both phase margins at the bench's code and at codes 0 and 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm1, code / 0 / 31 (deg)
     - pm2, code / 0 / 31 (deg)
   * - tt_1v80_27c, code 13
     - 89.8 / 89.3 / 89.3
     - 64.4 / 66.4 / 61.8
   * - ss_1v71_0c, code 1
     - 80.9 / 80.9 / 81.0
     - 65.3 / 65.4 / 61.9
   * - ff_1v89_100c, code 30
     - 110.5 / 112.7 / 110.3
     - 67.8 / 70.4 / 67.7

The zeros stay at R2 C1 = 1.8 T and R4 C2 = 1.2 T. With every corner at its ideal code
the model's SNDR is 58.98, 59.98 and 59.86 dB at tt, ss and ff, against 59.84, 58.06 and
59.51 dB with fixed C1 and C2. Lower zeros raise the model's SQNR at every corner (61.2 dB
at the worst corner for 1.6 T and 1.0 T), but the droop row bounds them. These figures are
from the model bench and the loop deck through ``signoff sim`` in a work tree, with R3 and R4
at their first widths. On transistors the droop row read 9.78 to 25.6 mV over small
variants of these cells (Droop step attempts, attempts 4 and 5), and the model, which
carries the switches' capacitance but not their resistance, does not show that spread.

In caf68d5 each bank bit switches its units through one native nfet (nfet_03v3_nvt, 0.6 um a
unit at the kit's least length of 0.5 um, gate on the code bit, no pfet and no inverter).
It keeps 3.9 to 10.0 kOhm over mid's swing at ss, 0.08 to 0.20 ns with its unit, and adds
1.6 fF at mid when on and 0.4 fF when off, so at code 13 at tt the banks put 108 fF on
integrator1's mid and 27 fF on integrator2's, against 322 and 89 fF with the low-threshold
gates. Off, a unit leaks about 70 MOhm at ff_1v89_100c, so an off bit joins the bank below
about 100 kHz, where the loop gain is large. The loop deck read pm1 of 80.0 to 112.1 and pm2
of 64.4 to 70.4 degrees at the tuned codes and at codes 0 and 31, the tune bench residuals
of 0.004, 0.89 and 1.38 % at tt, ss and ff, and the model's SNDR 59.86, 60.22 and 60.33 dB
(``signoff sim`` in the banks' work tree, extracted quantizer, amplifiers schematic).

The droop failures of both versions were the solver's and not the banks'. At reltol 3e-3 a
fifth of the comparators' decisions did not follow out2 (Design failures, Decisions under
the relaxed tolerance). At the default of 1e-3 the banked loop read 8.53 mV at tt with the
code held at 13, and 9.50 mV powering up through the tuner, which found code 13. The banks
with the native switches are in the loop.

Array impedance
---------------

The feedback resistors are held at VCM between windows, so every Rf is in the noise gain
of the summing node, and the array's thermal noise was the largest share of the estimate.
The array is drawn at half its first impedance: res_high_po units of 5.73 x 28.0 um in
place of 2.85 x 28.0 um give Rin of about 10 kOhm and each Rf about 11.6 kOhm. Units of
the same length keep the lag of each Rf's current at S, which goes with the square of the
unit's length and not with its width, and their wider area halves each Rf's own
mismatch. C1 is doubled to 4 pF, the reference, hold and enable gates of the feedback
paths are twice as wide, so that their share of Rf stays as it was, and OTA1 carries
twice its first pair current for its own noise and for the larger output current at the
span ends.

Assisted first integrator
-------------------------

In the published design the first amplifier returns the whole feedback current through the
integrating capacitor. Here OTA1 would carry each window's current, about 51 uA, and at every
window edge a bit change steps it by about 103 uA, which took S 44 to 63 mV from VCM before
the loop recovered. OTA1's transfer is some percent from linear there, so S's mean over a
sample followed the square and the cube of the signal and put a third harmonic into the band
(Tone record attempts). The first integrator therefore carries an assistant after the
assisted-opamp integrator of "Power reduction in continuous-time delta-sigma modulators using
the assisted opamp technique" (IEEE Journal of Solid-State Circuits, 2010), which supplies the
window current at out1, so that OTA1 carries only the difference.

The assistant (cells/assist.spice) drives a node x to the reference opposite the active
path's bit during its window, VREFP for bit 1 and VREFN for bit 0, through one pfet and one
nfet a path, and x reaches out1 through Ra in series with Ca. Ra is 6 of Rf's 5.73 x 28 um
units (10.0 kOhm), about Rf less R2, because out1 itself moves by the step's current times
R2, and its units give its current a distributed lag close to Rf's, so that the copy does not
lead the window current. Ca is 128 of the loop's 3 x 3 um capacitor units (2.54 pF), which
puts the high-pass corner at 6.3 MHz, four times the band edge and well below the 200 MS/s
rate. Ca blocks DC, so the assistant takes no in-band current from out1, and the rail still
reaches the loop only through Rin. What of the high-passed copy remains in the band is a
linear term of the loop, not a harmonic, and its DC part is zero by construction.

With the assistant, S's swing at ff fell only to -18.9 to +14.7 mV, because in runs of equal
bits the current that the high-pass no longer carries is over OTA1's gm, which is lowest at
100 C. OTA1 was therefore given about 1.8 times its gm: its pair is 120 um at 620 uA a side
(1.45 mA in all), the pfet cascode bias keeps its top sources in saturation at ff, and the
lead across R2 is 10 units in place of 7 to pay for the larger pair's capacitance at S. The
model carries OTA1 as its two branches, the direct one and the mirrored one through its
mirror pole, each clipped at its cascode's current, and the assistant with its lag, and the
step bench holds the model's S after a bit change against the transistors'.

Loop coefficients on the real blocks
------------------------------------

With OTA1 carried as its two branches and the assistant, the model follows the transistors
on a tone, so its SNDR is the circuit's, and on the cells of 50fe4b8 it read 59.21, 59.61
and 59.19 dB at tt, ss and ff. A study on that run's tt figures found that the zeros chosen
for the earlier blocks cost about 2 dB, while the amplifiers' finite bandwidth costs about
5 dB that only four times their bandwidth recovers, which the power budget does not carry.

The zeros and both leads were therefore chosen again on the model with every corner's block
figures at once, four 65536-sample records a point with the tone centre 0.3 mV apart
(model/choose.py). The sweep was bounded by the model's swings at x = 0.8 and its droop
statistic, and the candidate was run on transistors in the droop bench at tt before it was
taken, because lower zeros had broken the droop step on earlier loops. R2 C1 is now 1.5 T
and R4 C2 0.9 T at the tuner's code (R2 of w 2 and l 10.4 um, R4 of l 26.7 um), with leads
of 12 and 11 units that keep R2's lead time constant at 0.45 ns and put R4's at 0.99 ns.
The tuner's code law is unchanged, since R2 and R4 are fixed and C1 and C2 carry the
corner, and the tune bench's R4 C2 target follows the new R4.

In the whole run of 912275f the model's SNDR reads 61.15, 60.69 and 61.05 dB at tt, ss
and ff, against 59.21, 59.61 and 59.19 dB on the cells of 50fe4b8, its swings at x = 0.8
0.29 V on out1 and 0.07 V on out2, and droop_model 5.71, 7.91 and 4.30 mV. On transistors
the droop step reads 4.17 mV at tt, pm1 at least 62.3 degrees (ss, code 31) and pm2 at
least 65.7 degrees over the corners and code ends, and s_edge at most 10.5 mV (ff). The
mismatch samples at tt read 58.78 to 61.35 dB, two below 60 dB, and they follow the path
spread: the two below 60 dB carry 0.185 and 0.154 %, with 7.6 and 8.3 ps of window edge.

The window edges set most of the path spread, and no single stage of the chain that times
them dominates (sizing/match.py, one stage with mismatch at a time). A window register
three times as large with a closing pull-up of 9 um gained nothing on the model bench and
took droop_model at ss to 10.11 mV, so it was not kept (Path spread attempts, attempt 7).
The phase generator's ring outputs, NAND3 outputs and window register literals carry wire
estimates equal on every path, for a ring drawn as a closed loop.

Start-up and the first settled word
-----------------------------------

The decimator's latency, 12 clk50 edges from tuned to the first settled word at ratio 0, is
the length of the sinc-cubed filter (46 samples), and it holds only for a loop that has
settled before tuned. The datasheet had given it as the time after tuned at which the words
can be trusted, and had given the bits' settling at 920 ns from a start-up run on the cells
of 27a4c77. The droop bench does not test either: its supplies are up from the start, .ic sets
the integrators to VCM and rst_n is released at 100 ns, so its loop is near its state when
tuned rises. tuned marks the end of the tuner's search, 15 clk50 edges after the release
when no comparison is repeated, and not the end of the loop's own settling from power-up.

A deck outside the tree, written for a filed fault, powered the whole modulator up in the
datasheet's order (tt_1v80_27c, extracted quantizer, logic top co-simulated, the bits into
standard-cell flops on clk50 where the project's deck has 8 fF pin loads) and read its words
within 10 mV of the rail only 720 ns after tuned with rst_n released at 500 ns, and 640 ns
after tuned with a release at 605 ns, where the words after tuned were off by up to 301 mV.
That deck is not in the tree, and what else in it differs was not read. The project's
start-up deck on the cells of 38eab85, and a copy of it that saves the words, read the word
12 edges after tuned within 10 mV (Project runs, Start-up on the cells of 38eab85). The
loop's settling from power-up therefore moves by hundreds of nanoseconds with the details of
its start, and one run at one corner does not bound it. No row of the
specification sets a start-up time, so the datasheet now states the 12 edges for a loop that
has settled, says that after a power-up the words 12 edges after tuned can miss 10 mV, and
gives the start-up run's figure with its criterion.

Eight-path variant
------------------

The variant interleaves eight comparator paths 2.5 ns apart, each still at 50 MHz, so the
loop samples at 400 MS/s. At ratio 32 the word stays at 12.5 MS/s with OSR 128 in the
1.56 MHz band, and at ratio 16 it comes at 25 MS/s with OSR 64 in twice the band. No
transistor of it is drawn. Its loop is chosen on the model, and its far ends on a .noise
deck of its front end.

The variant takes a 400 MHz bench clock (clk400). A four-stage TSPC Johnson counter on it
has eight legal states of 2.5 ns, and every window runs from one falling edge of clk400 to
the next, so the clock's duty cycle moves only the comparator clocks' width and the
set-up, never a window. Each comparator clock is gated as in the four-path core and is high
for the first 1.25 ns of its state. The feedback for a sample starts half a sample after it,
on the falling edge of clk400, and lasts one sample. With today's delay law the slowest
decision at 1 mV comes 0.58, 0.33 and 0.73 ns before that edge at tt, ss and ff.

Windows from both edges of clk200 would last its high and its low phase in turn. At a duty
cycle of 51 % they are 2.55 and 2.45 ns, a charge error of 2 % that alternates every sample
and folds the shaped noise at fs/2 into the band. Such windows can only open on the edge
after the sampling edge, so both cases below start the feedback one sample after the
decision.

.. list-table::
   :header-rows: 1

   * - Windows, feedback one sample late
     - tt, OSR 128 / 64 (dB)
     - ss, OSR 128 / 64 (dB)
     - ff, OSR 128 / 64 (dB)
   * - equal, 2.5 ns
     - 64.53 / 55.83
     - 64.50 / 55.65
     - 63.50 / 54.48
   * - alternating, 2.55 and 2.45 ns
     - 47.18 / 43.84
     - 47.26 / 43.85
     - 51.92 / 47.82

The model builds the variant's loop from the four-path block figures of each corner.
Every capacitance of both integrators (C1, C2 and both leads) is halved, so the RC products
halve at the same code, and both amplifiers' poles and zeros are doubled. Paths k and k + 4
take four-path path k's charge, Rf, lag, clock delay and comparator law. A window keeps the
four-path window's logic delay and gap, so it lasts 2.5 ns less the gap. What a faster clock
does not scale stays as measured: the comparator delays, the lag of each Rf's current at S
(0.51 to 0.77 ns, now 0.2 to 0.3 of a sample), the clock-to-sample delay and the
capacitances at S, S2 and the mid nodes. A decision that lands after its comparator clock
falls is lost, and its latch keeps the path's last bit. Each start had its zeros retuned over
the three corners at once, for the best worst-corner SQNR at OSR 128 over tones of 85, 100 and
115 kHz with both outputs within VCM +- 0.35 V at 2.10 V, the R4 lead at 0.48 ns
(today's 0.96 ns halved). The SNDR carries the held scheme's .noise estimate below, white in
the model, so it doubles in power in the band of OSR 64. The tone is 200 mV peak at
100 kHz about 1.80 V.

.. list-table::
   :header-rows: 1

   * - Feedback start, zeros (T = 2.5 ns)
     - Corner
     - SNDR, OSR 128 / 64 (dB)
     - SQNR, OSR 128 / 64 (dB)
     - out1, out2 at 2.10 V (V)
   * - half a sample, R2 C1 = 2.0 T, R4 C2 = 1.2 T
     - tt
     - 64.76 / 57.47
     - 73.26 / 59.03
     - 0.27, 0.07
   * -
     - ss
     - 65.06 / 57.08
     - 72.07 / 59.17
     - 0.29, 0.08
   * -
     - ff
     - 63.81 / 56.19
     - 72.06 / 58.61
     - 0.25, 0.08
   * - one sample, R2 C1 = 2.2 T, R4 C2 = 1.8 T
     - tt
     - 64.53 / 55.83
     - 72.09 / 56.76
     - 0.32, 0.12
   * -
     - ss
     - 64.50 / 55.65
     - 70.87 / 56.47
     - 0.32, 0.13
   * -
     - ff
     - 63.50 / 54.48
     - 69.51 / 55.64
     - 0.28, 0.10

The half-sample start was swept over R2 C1 of 1.6 to 2.4 T and R4 C2 of 1.0 to 1.4 T, and
its worst corner reached 73.00 dB at 2.0 T and 1.2 T. The one-sample start was swept over
2.2 to 3.0 T and 1.4 to 2.2 T. Its best case within the swing limit read 69.50 dB, and the
larger zeros that read up to 70.09 dB take out1 to 0.35 to 0.38 V. The variant therefore
starts its feedback on the falling edge of clk400 with R2 C1 = 2.0 T and R4 C2 = 1.2 T. At
OSR 128 the noise estimate, not quantization, bounds the SNDR.

These figures are from the model (``python3 model/eight_path.py --noise-uv
77.535,74.346,89.006`` on the three corners' logs) with the block figures of the model
bench, run as ``signoff sim signoff/core_droop.toml model --corner CORNER --samples 0`` at
each corner on the work tree of 02696c3 with the model's paths and period made loop
parameters (extracted quantizer, amplifiers schematic). With the same block figures the
four-path model gives the same SNDR, SQNR, swings, DC errors, tone records and replay to
the last digit as before that change.

The study's front-end noise deck, the noise8 deck of the tree of 02696c3, placed two copies of the
landed quantizer on one S and one out2, with the second copy's Rin and Roff left open, so
that S carried Rin, Roff and eight Rf of seven res_high_po units of 5.73 x 28.0 um with
their reference and hold gates. Every capacitor of both integrators is a unit of half the
area in today's counts, and OTA1 and OTA2 are today's cells at today's current. Paths 0 and
1 are open to VREFN and VREFP. In the held scheme the other six far ends are held at VCM. In
the dump scheme only path 7, whose dump follows the window before path 0's, is held and the
other five float, as at any instant of a loop whose dump lasts one sample. The figures are
.noise estimates, rail-referred from 10 kHz to 1.56 MHz (``signoff sim signoff/core_droop.toml noise8 --corner CORNER`` at each corner on
the work tree of 02696c3 with these files, extracted quantizer, amplifiers schematic).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - held (uV)
     - OTA1 / resistors, held (uV)
     - dump only (uV)
     - OTA1 / resistors, dump (uV)
     - held, OTA1 at twice its current (uV, estimate)
   * - tt_1v80_27c, 13
     - 77.5
     - 59.6 / 48.9
     - 49.2
     - 32.6 / 36.2
     - 65.1
   * - ss_1v71_0c, 1
     - 74.3
     - 55.1 / 49.1
     - 48.0
     - 30.3 / 36.6
     - 63.3
   * - ff_1v89_100c, 30
     - 89.0
     - 72.0 / 51.4
     - 55.3
     - 39.3 / 38.1
     - 73.0

The four-path noise deck reads 56.1, 54.4 and 63.5 uV at the same corners (the model
bench's runs above). Held far ends put every Rf into the noise gain, 1 + Rin/Roff + 8 Rin/Rf
= 9.4 against 5.9 for four paths, and OTA1's lines grow with it. The variant keeps its far
ends held at VCM between windows, as the four-path core does. A floating far end carries
charge between paths at every bit change, which spread the first circuit's paths by about
2 %. The model does not carry that mechanism, so it cannot weigh the dump scheme's lower
noise against it. The array keeps the landed unit and counts (Rin, Roff and each Rf of 6, 4 and 7
units), so the resistors' share is 49 to 51 uV. OTA1 is the larger share. Its current is
doubled for the loop's bandwidth anyway, and doubling its devices' widths at the same
gm/ID halves each of its noise powers, which gives the last column (an estimate, not a
simulation). That leaves 73.0 uV at ff against the specification's 100 uV.

The VDDA current at the noise deck's operating point, comparators in reset, is 1.43 mA at
tt (2.57 mW at 1.80 V), which is the amplifiers and their bias. The four-path modulator
draws 3.23 mW at tt converting 2.10 V (``signoff sim signoff/core_droop.toml dc_track --corner tt_1v80_27c --at vrail=2.10``
on the work tree of 5f99b83, extracted quantizer). Twice the amplifiers' current and twice the rest
(eight comparators and a counter at twice the rate) make about 6.5 mW at tt, an estimate
within the specification's 7.5 mW.

Eight bits that change 2.5 ns apart leave no clk50 edge with 1 ns either side of all of
them. With today's delays a path's bit is valid about 0.9 ns after its state starts at ss
and holds until about 0.4 ns into its next state 20 ns later at ff. The bits are therefore
retimed in two groups of four. Bits 0 to 3 are registered at the start of state 5 (12.5 ns
into the frame) and bits 4 to 7 at the start of state 1 of the next frame, each group with
at least 4 ns either side, and the decimator registers the eight retimed bits on clk50 at
the start of state 3, 5 ns after the last group changes. The retiming flops sit in the
logic and are timed by the flow with the decimator.

The variant's function rows (1.50 and 2.10 V at three corners) are costed from the ngspice
CPU time of the four-path dc_track deck of 903.5 ns (140 samples) at 2.10 V, at three times
its CPU-minutes a microsecond for 1.7 times the MOSFETs and twice the events, and for runs of
0.5 us. These are estimates, since no eight-path run exists.

.. list-table::
   :header-rows: 1

   * - Corner
     - four-path dc_track run (CPU-minutes)
     - CPU-minutes a microsecond
     - eight paths, two runs of 0.5 us (CPU-minutes, estimate)
   * - tt_1v80_27c
     - 4.22
     - 4.67
     - 14.0
   * - ss_1v71_0c
     - 4.66
     - 5.16
     - 15.5
   * - ff_1v89_100c
     - 4.15
     - 4.59
     - 13.8

The six runs come to about 43 CPU-minutes (``signoff sim signoff/core_droop.toml dc_track
--corner CORNER --at vrail=2.10`` at each corner on the work tree of 5f99b83). The variant
was then built on transistors, below, and its runs came out cheaper than this estimate.

Eight-path variant on transistors
---------------------------------

The variant is built on the kit's devices, one block a file, every device with its junction
areas. quantizer8 is drawn and every variant bench simulates it extracted (Eight-path
quantizer drawn, below). Every net of the other cells carries a wire estimate, phasegen8's
ring nets those of a ring closed as a loop.
Its top, core_droop8, holds bias8, integrator1_8, integrator2_8, quantizer8, phasegen8 and
today's rctune, whose code serves the variant's banks because both follow the same law.

The phase generator steps four TSPC stages on clk400 through the states 0000, 1000, 1100,
1110, 1111, 0111, 0011 and 0001 (q1 to q4), states 0 to 7 of the 20 ns frame. The third
stage samples q2 (q1 + q3) in place of q2. The term equals q2 in every legal state and
breaks the cycle of the eight illegal states, so each of them reaches the legal cycle
within five clocks (1010 is the longest, through 1101, 0110, 1011 and 0101). A window
register of one flop for each literal on clk400's own inverse holds the state half a clock
later, and a ring of eight NAND3 opens window k once window k-1 has closed. Every literal
drives one opening and one closing input, so every window closes through the same gate
input on an equal load. Comparator clock k is the NOR of clk400's inverse and ring output
k-1, high for the first 1.25 ns of state k. clk50, retime0 and retime1 are literals of the
register, so they rise about 0.3 ns after clk400's falling edge in states 3, 5 and 1 and keep
the register's timing at every corner. The phase generator draws 0.93 mW at tt, 2.7 times
today's.

The quantizer is eight of today's comparators and fbpaths with the 6 : 4 : 7 array of
today's unit, and the window charge D was set to it through the ring input's length, which
sets the gap. At today's l = 0.6 the gap took twice its share of a 2.5 ns sample and D read
0.938, 3.5 % of full scale low. At l = 0.3 the windows deck reads D = 0.9724 at tt, so that
D Rin / Rf is 5/6 within 0.02 %, and D moves by -0.23 % at ss and +0.11 % at ff.

The amplifiers are today's folded cascodes with their internal poles raised, not only their
gm. In ota8 the cascodes carry 0.57 of the pair's current, which puts the fold pole near
700 MHz, and the mirror sinks are at l = 3, which puts the mirror pole near 85 MHz, twice
ota's; a shorter sink took the .noise estimate past 73 uV through its flicker. In ota2_8 the
sinks are at l = 2 (a mirror pole near 180 MHz) and the top sources at l = 0.5. Its pair is
small, because the pair's capacitance on S2 and its gm set the second loop's crossover
against the amplifier's own poles. The loops cross over at 230 to 301 MHz, 1.25 to 1.4 times
today's, which held pm2 above 55 degrees at ss. The leads are 5 units across R2 and 16 across
R4, 0.25 and 0.97 ns with their resistors at tt. These pole figures are hand estimates from
the operating point's capacitances.

The zeros were swept again on the variant's own block figures (``python3
model/eight_path.py --own`` on the model bench's logs of the three corners), R2 and R4 scaled
by the same factors at every corner as a change of their drawn values would. With the R4
lead at the 0.97 ns that pm8_int2 needs, the drawn R2 C1 = 2.0 T and R4 C2 = 1.2 T read the
best worst-corner SQNR, 71.90 dB at OSR 128 over tones of 85, 100 and 115 kHz, with out1
within 0.33 V at 2.10 V. Shorter leads read up to 72.59 dB (1.8 T and 1.4 T with a lead of
0.73 ns), within the sweep's scatter of about 1 dB. Feedback one sample late read at best
67.57 dB, with out1 at 0.45 V, so the feedback starts on the falling edge of clk400. These
figures are from the model, on the block figures of ``signoff sim signoff/core_droop8.toml
model`` at each corner on the work tree of 35a2129 before the wire estimates of the
amplifiers' sink nets and the register's literals.

The logic, core_logic8, registers bits 0 to 3 on retime0 and bits 4 to 7 on retime1, each
while its four bits are steady, and decimator8 reads the whole frame on clk50, eight
integrator steps a cycle in closed form, with the four-path decimator's word law, ratio
codes and refused code. The rctune logic is shared unchanged. The flow times retime0 and
retime1 as clocks 5 and 15 ns after clk50 with 4 ns either side of each strobe on the bits.
The decimator is a module of its own, because a paths parameter on the four-path one
changed that core's synthesis and moved its slacks.

The whole-modulator decks start both integrators at VCM and settle for 62.25 ns before their
140 samples of 2.5 ns. Runs saved from 2.25 ns at 1.50 and 2.10 V at every corner put out1 and
out2 inside the range that they keep by 32 ns at the latest (ff, 2.10 V), and the rail
estimate over 140 samples moves by 0.5 to 1 mV with its start from the first frame on, with no
trend. These runs are dc_track8 with 200 samples from 2.25 ns and out1 and out2 written beside
the bits (``python3 benches/tuned.py dc_track8 --set settle=2.25e-9 --set samples=200`` as a
bench of a work tree of e3b4496 with the first cut of the variant's cells, schematic).

In the whole run of 20f026d on 8 cores the variant met every locked row at every corner
(README, Results): the transistors' DC error at the span ends reads 0.90, 4.55 and 3.21 mV
at tt, ss and ff, within 1.10 mV of the model, and the model's SNDR at OSR 128 reads 65.29,
65.22 and 64.86 dB with the .noise estimate of 70.2, 68.3 and 77.9 uV. VDDA power is 5.70 mW
at tt, of which the amplifiers and bias take 4.50 mW and the phase generator 0.93 mW.

Eight-path quantizer drawn
--------------------------

quantizer8 is drawn by the four-path quantizer's script with the path count as its argument
(``python3 layout/quantizer.py 4 8``). Its array is one row of 73 slots: Rin's 6 units, Roff's
4 and the eight Rf of 7 units each, with dummies at both edges, at the centre and at 12 and
24 slots either side of it, each strapped to vssa. Every resistor has its centroid on the
centre slot and a mean square offset of 430 slots squared, so linear and quadratic gradients
cancel in every ratio. The interior dummies are forced: with units on the slots 1 to 33 either
side, the sum of squares is not a multiple of 66, and seven units that sum to zero hold an
even number of odd slots. With these dummies no table makes Rf k and Rf 7-k mirror images.
Each chain runs in slot order from its outer unit, which keeps the tracks on its inner nodes
short. The eight comparators and fbpaths sit above the array in four mirrored pairs, every
port labelled in the top cell. The block is 579.4 x 172.5 um and passes DRC and LVS with 521
devices (signoff run of quantizer8.toml).

.. figure:: quantizer8_layout.png

   quantizer8 as drawn, from build/layout/quantizer8.gds by
   ``python3 layout/plot_layout.py build/layout/quantizer8.gds doc/quantizer8_layout.png``.

Extracted, a window delivers about 2.3 % more charge than on the schematic (D of 0.984 and
0.998 at tt against 0.961 and 0.975), and the transistors read a gain error of about
-17 mV/V at tt. The added charge comes from the phase lines' load inside the quantizer and
the far ends' wiring, which make the hold later and the far end float longer after each
window, and not from the chains' tracks (Variant window charge attempts). A part of a unit in
parallel with Rin and Roff (5 7/8 and 3 11/12 units) restores the full scale within 0.19 % at
tt, but at ss the transistors then settle within the whole-modulator deck's record only after
160 to 410 ns, and a record long enough costs more than the run-time bounds carry, so Rin and
Roff keep their whole units and D stays pending. The Rf that the windows deck reads in a
2.5 ns window has not settled on the extracted chain (0.990 of the replica at tt, 0.959 at
ss), so the passives deck reads each path's Rf with its window held open for 27 ns, and Rin
and Roff as drawn, and the variant's model divides each path's charge by that Rf (Design
failures).

Holds, OTA2_8 and mismatch
--------------------------

A path's hold gate now lets go before its reference gates make. The window's complement wb
comes from a NAND2 of the window and the sensed hold drive, so the VREFN gate and the VREFP
gate's nmos half make only after the hold's nmos half is off, and the window inverter's
pull-down is as wide as its pull-up, so the VREFP gate breaks before the hold's pmos half
conducts at the close. The hold drive is a 9 / 4.5 um inverter. Every path's overlap reads
0 ps at every corner on the extracted quantizer8, against up to 48 ps before.

OTA2_8's offset was set by its lvt input pair more than by its top sources: about 3.5 and
2.9 mV of the 4.46 mV sigma. The pair is w 18 l 1 and the top sources w 128 l 1, which read
2.74 mV over 30 samples with pm2 of 56.7, 57.4 and 58.7 degrees at tt, ss and ff.

The variant's path spread is budgeted from its model. Per-path charge errors of a given rms,
in 12 fixed-seed patterns on the variant's tt block figures, cost 1 dB of SNDR at OSR 128 at
0.043 % on the worst pattern and 0.062 % on the mean (scripts/spread_sweep8.py). That is
1.08 ps rms of window width over a 2.5 ns window, or 0.76 ps for the edges with the spread
split equally with Rf. Today's gates read 2.3 to 4.5 ps over ten samples (Variant mismatch
attempts), so the edge path's gates and the Rf units must grow before the rows path_spread8
and sndr8_mismatch are met.

The variant's OTA1 (ota8) keeps its gain within 6 dB of its peak from 0.55 to 1.08 V at ss,
against 0.56 to 1.15 V for today's cell, and once settled out1 swings from 0.62 to 1.09 V at
2.10 V at ss, so its margin is small.
Eight-path loop coefficients
----------------------------

The variant's zeros and leads were swept again on its own block figures of the three
corners at once (``python3 model/eight_path.py --own``, which takes both leads in ns), each
case the SQNR at OSR 128 over three tones averaged in power and bounded by out1 within
0.35 V at 2.10 V. With each corner's window depths at the full-scale D the worst corner rises
from 65.6 dB at R4 C2 = 1.2 T to a plateau of 68.5 to 69.5 dB for R4 C2 of 1.6 to 2.2 T, while
R2 C1 of 1.6 to 2.0 T reads alike. R4 C2 of 1.77 T with a 14-unit lead raised the model's SNDR
at OSR 128 to 64.63, 64.40 and 63.57 dB at tt, ss and ff (whole run of 9e3f4f2), but the
transistors' tone records at tt read 63.22 to 65.37 dB of SQNR with a third harmonic of
-64.7 to -72.4 dBc, none within the model's spread and about 2 dB of SNDR below the records
at 1.2 T (Project runs, Variant at R4 C2 of 1.77 T), so the model does not follow the
transistors there. R4 C2 taken back to 1.2 T with the model's own Rf reads agreement8 at
4.13 mV at ss against the specification's 4 mV (model bench through signoff sim on 536fbf6),
so R4 C2 stays at 1.77 T with R2 C1 at 2.0 T, and the tone records stand in signoff/pending
until a zero is found that the transistors' records confirm.

An assistant on the variant's first integrator, the four-path one with a window cell for
each of eight paths (cells/assist8.spice), halved S's swing at the window edges on the
windows deck, but the transistors' tone records at tt read a third harmonic of -68.4 and
-69.9 dBc with it against -78.0 to -79.8 dBc without it, and the model, which carries ota8
as its two branches from its own branch sweep, has no such mechanism. The assistant is
therefore not placed in core_droop8, and only the step deck carries it beside the loop
without it (Tone record attempts, Eight-path variant). The variant's droop at ratio 16 is
held by droop8_model on the model's worst of five words after the step, and at 1.77 T it
reads 7.67, 15.72 and 9.13 mV at tt, ss and ff against 10 mV, set by the words' spread at
OSR 64 (Droop step attempts, Variant at ratio 16).
