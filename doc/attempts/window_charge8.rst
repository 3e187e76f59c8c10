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
then be 0.99206. The units are the array's own, so the ratio is exact with the heads included.
The bundles are drawn on a second row of 65 slots above the first, each with its centroid on
the centre slot and a mean square offset of 370 slots squared, bundles k and 7-k mirror images,
and dummies at the row's ends, its centre and 2, 4 and 6 slots either side. The far ends are
unchanged at 45 fF. quantizer8 is 579.4 x 230.0 um and passes DRC and LVS (signoff run of
quantizer8.toml on 296623d).

.. list-table:: Extracted quantizer8 with the bundles, windows bench of quantizer8.toml on 296623d
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - D at VREFP, VREFN
     - 0.9849, 0.9987
     - 0.9773, 0.9989
     - 0.9880, 0.9994
   * - mean D against tt
     - 0.99183
     - -0.37 %
     - +0.19 %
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

Before the bundles the same bench read a lag of 0.666 ns at tt, 0.833 ns at ss and
0.551 ns at ff. Each bundle node carries 80 to 94 fF of track (20 to 25 fF of it to the
neighbouring path's bundle track) besides the units' own body capacitance, at about a
seventh of the far end's swing. A trial on the extracted netlist of the first array, with
the bundles added as a netlist edit and 8 fF on each node, read a lag of 0.904 ns and D
of 0.9849 and 0.9988, so the drawn tracks add about 0.25 ns.

The two references still differ by 1.4 % at tt (1.5 % on the schematic), so each one alone
is 0.7 % from 5/6, outside the 0.3 % of the budget, while their mean, which sets the gain,
is within it.
