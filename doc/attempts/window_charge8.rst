Variant window charge attempts
==============================

The variant's full scale is set by D Rin / Rf = 5/6, where D is a window's charge over
0.6 V x T / Rf, the far end's drive over the path's own Rf. The budget holds D Rin / Rf
within 0.3 % of 5/6 at tt and D within 1 % of its tt value at ss_1v71_0c and ff_1v89_100c.
With Rin : Roff : Rf = 6 : 4 : 7 units, D must be 35/36 = 0.9722. Every figure below is from
the windows bench of signoff/quantizer8.toml unless it says otherwise.

Where the added charge comes from
---------------------------------

The windows deck was run at tt on the schematic quantizer8 and on the extracted one, and
then on copies of the extracted netlist with one group of its capacitors deleted. Each
window's far-end drive was split at the reference gates' 1 % edges and at the hold's make.

.. list-table:: D at tt, extracted quantizer8 with capacitors deleted
   :header-rows: 1

   * - Netlist
     - D at VREFP
     - D at VREFN
     - Least gap (ps)
   * - schematic
     - 0.9608
     - 0.9751
     - 173.4
   * - extracted
     - 0.9840
     - 0.9980
     - 152.8
   * - without the chains' inner nodes (619 fF)
     - 0.9807
     - 0.9973
     - 152.5
   * - without the far ends (362 fF)
     - 0.9662
     - 0.9954
     - 148.5
   * - without far end to own pins only (119 fF)
     - 0.9792
     - 0.9980
     - 152.8
   * - without the phase lines w, wb, d, db and ck (592 fF)
     - 0.9640
     - 0.9604
     - 178.1

The added charge is not on the chains. It comes from the far end's wiring (45 fF, of which
11.2 fF to the path's own VREFP pin and 3.6 fF to its VREFN pin) and from the load on the
phase lines inside the quantizer (about 20 fF on each of w, wb, d and db, 6.2 fF of it
between d and db and 6.1 fF between w and wb). After a window closes the far end floats
until the hold makes, and on the extracted array it floats longer and holds more of its
swing. The far-end drive after the hold's make rose from 0.072 to 0.128 of the unit charge
at VREFP and from 0.053 to 0.082 at VREFN, while the windows themselves narrowed by 28 ps at
VREFP.

The phase lines' load acts through the hold's timing, which moves with the corner, and the
far end's own 11.2 fF to VREFP is the reference gate's finger stripes, which no wiring can
remove. Neither was taken out at its source.

Attempt 1
---------

Each Rf carries a seventh of a unit in series, seven units in parallel between the chain's
sixth unit and the node one unit from S, so that Rf is 50/7 units and Rin / Rf = 0.84. D must
then be 0.99206. The bundles are drawn on a second row of 65 slots above the first, each with
its centroid on the centre slot and a mean square offset of 370 slots squared, bundles k and
7-k mirror images. quantizer8 was 579.4 x 230.0 um and passed DRC and LVS (signoff run of
quantizer8.toml on 296623d).

.. list-table:: Extracted quantizer8 with the Rf bundles, windows bench of quantizer8.toml on 296623d
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - D at VREFP, VREFN
     - 0.9849, 0.9987
     - 0.9773, 0.9989
     - 0.9880, 0.9994
   * - D Rin / Rf against 5/6, mean of both references
     - -0.02 %
     - -0.39 %
     - +0.17 %
   * - least gap (ps)
     - 153.1
     - 199.0
     - 122.3
   * - lag of path 0 (ns)
     - 1.156
     - 1.418
     - 0.954

The gain error was gone: the model bench at tt read 3.02 mV at the span ends on the
transistors (-3.02 and -0.84 mV at 1.50 and 2.10 V), 2.26 mV for the model between them and
1.21 mV between model and transistors. But the lag rose from 0.666 to 1.156 ns at tt, and the
model's SNDR at OSR 128 fell from 63.87 to 60.71 dB. Each bundle node carried 80 to 94 fF of
track, 20 to 25 fF of it to the neighbouring path's bundle track, besides the units' own body
capacitance, at about a seventh of the far end's swing. A trial on the first array's
extracted netlist, with the bundles added as a netlist edit and 8 fF on each node, read a
lag of 0.904 ns, so the bundles' own bodies cost about 0.24 ns of it and the tracks the rest.
A bundle next to S would have put about 1.2 pF on S beside C1's 2 pF.

Attempt 2
---------

Rf keeps its seven units, and Rin and Roff each carry one unit in parallel with a chain:
Rin is 5 units and a sixth in parallel with 7 in series, 5 7/8 units, and Roff is 3 units and
a fourth in parallel with 11 in series, 3 11/12 units, so Rin / Roff stays exactly 1.5 and
Rin / Rf is 47/56. D must then be 0.99291. The first row is unchanged, and the two chains lie
on a second row of 23 slots, each with its centroid on the centre slot and a mean square
offset of 40 slots squared, with dummies at the ends, the centre and 5 slots either side.
Three risers on metal 3 join the rows on rin_5, roff_3 and s. quantizer8 is 579.4 x 225.9 um
and passes DRC and LVS (signoff run of quantizer8.toml on 3c81967).

.. list-table:: Extracted quantizer8 with the parallel chains in Rin and Roff, 3c81967
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - D at VREFP, VREFN
     - 0.9840, 0.9980
     - 0.9762, 0.9979
     - 0.9870, 0.9987
   * - mean D against tt
     - 0.99101
     - -0.40 %
     - +0.19 %
   * - D Rin / Rf against 5/6, mean of both references
     - -0.19 %
     - -0.59 %
     - -0.01 %
   * - least gap (ps)
     - 152.8
     - 198.7
     - 120.6
   * - lag of path 0 (ns)
     - 0.669
     - 0.836
     - 0.554
   * - transistors at 1.50 and 2.10 V (mV)
     - -3.02, +0.36
     - -12.99, +0.43
     - +0.42, -0.67
   * - model at 1.65, 1.80 and 1.95 V (mV)
     - -2.53, -2.20, -1.88
     - -4.97, -4.29, -3.61
     - -0.87, -0.98, -1.10
   * - model against transistors (mV)
     - 1.91
     - 7.34
     - 1.18
   * - SNDR at OSR 128, model (dB)
     - 63.49
     - 63.21
     - 62.59

D and the gap come from the windows bench of quantizer8.toml, the rest from the model bench
of core_droop8.toml through signoff sim at each corner, both on 3c81967. The passives deck
reads Rin as 5.875 and Roff as 3.917 units at tt and each path's Rf at 0.9999 of the replica
(0.9983 at ss). The model's error now has a slope of +2.2 mV/V at tt and +4.5 mV/V at ss in
place of -18.6 and -14.7 mV/V.

At ss the transistors' error at 1.50 V moved by -12.7 mV, twice the -6.2 mV that the gain
step predicts, while the point at 2.10 V moved by the predicted +5.6 mV. The transistor
figure is a sinc-cubed mean over the run's 140 samples. The same deck run again with 420
samples, in a folder of its own, read -3.11 mV over its first 140 samples and -2.49 mV over
all 420 (-2.24 and -2.40 mV over the first and last 280), but that run did not read the .spiceinit that
signoff gives its runs (ngbehavior hsa among others), so it is not the same circuit. Run with
that .spiceinit the deck is repeatable: 140 samples read -12.32 mV again, and the same deck
with 280 samples reads -12.81 mV over its first 140 samples and -5.38 mV over its last 140
(the cells of 0f76fa4 with R4 C2 at 1.77 T, ss, 1.50 V). agreement8 is missed at ss
(7.34 mV against 4).

Attempt 2 at ss
---------------

The transistors at ss settle more slowly than the 62.25 ns before the deck's samples. A run
of 620 samples from 62.25 ns at each span end (ss_1v71_0c, code 1, the cells of 9514220 with
the deck's settling set back to 62.25 ns, the model bench's own deck with signoff's .spiceinit) gives the 140-sample
mean at each start:

.. list-table:: 140-sample means at ss against the model, attempt 2
   :header-rows: 1

   * - Rail
     - From sample 0
     - From 40
     - From 80
     - From 140 on
     - All 621
     - Model
   * - 1.50 V (mV)
     - -12.8
     - -5.4
     - -6.2
     - -7.2 to -4.5
     - -5.93
     - -5.63
   * - 2.10 V (mV)
     - -0.4
     - +3.9
     - +17.2
     - -1.6 to +1.7
     - +1.64
     - -3.01

At 1.50 V the mean settles 30 to 40 samples after 62.25 ns and then follows the model. At 2.10 V
it makes an excursion of up to 17 mV between about 160 and 410 ns and settles about 3.5 mV
above the model. The model does not make either excursion: started from VCM, its 140-sample
means read -4.7 to -6.8 mV at 1.50 V from every start. With 162.25 ns of settling the bench read
-5.54 mV at 1.50 V and +4.81 mV at 2.10 V, and agreement8 7.82 mV (model bench at ss on
9514220). The record that settles at both rails starts at about 412 ns, which raises the six
whole-modulator runs of the variant's model bench from about 180 to 333 CPU-seconds each,
about 15 CPU-minutes a whole run and about 2.5 minutes on the eight-core run's longest chain,
against bounds that 912275f met by 1.6 and 0.6 minutes. Attempt 2 was therefore taken back
(210c9a4): quantizer8 keeps Rin and Roff of 6 and 4 whole units, and the model keeps each path's
settled Rf and Rin and Roff as drawn from the passives deck. On that tree agreement8 reads
0.97, 2.98 and 1.07 mV at tt, ss and ff (model bench through signoff sim at each corner).

The lever left is the start-up itself. The variant's loop at ss leaves its start from VCM
through a slow mode that the model lacks, and the same mode takes the 140-sample mean at
2.10 V about 3.5 mV from the model once it has settled. A start from the integrators' settled
levels, or a loop that does not leave it, lets the deck keep its 140 samples; D can then be
restored as in attempt 2.
