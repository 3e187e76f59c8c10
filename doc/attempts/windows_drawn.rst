Extracted window gap attempts
=============================

windows_drawn holds the least gap between consecutive feedback windows of the extracted
quantizer at 0 ps or more at every corner, each window taken from its path's reference-pin
currents at 1 % of their on-value. The windows row of the modulator runs the same bench on
the same extracted quantizer. Every figure below is from the windows bench on the extracted
quantizer (signoff/quantizer.toml) unless it says schematic.

Attempt 1
---------

Cells: far ends held at VCM between windows by a low-threshold transmission gate, reference
gates of about 300 Ohm (PMOS 14 um, NMOS 3.25 um) with complements sized to cancel gate
overlap. On the schematic the least gap is 86, 103 and 101 ps (tt, ss, ff) with the 2.85 um
units.

.. list-table::
   :header-rows: 1

   * - Resistor units
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - 5.73 x 57.55 um
     - -1210 ps
     - -1422 ps
     - -1047 ps
   * - 2.85 x 28.0 um
     - -798 ps
     - not run
     - not run

After window k closes the far end is swung to VCM, 0.5 V in about 0.4 ns. The reference
gates' drain-source capacitance (6.5 fF far end to VREFP and 2.1 fF to VREFN, extracted)
carries that swing into the path's own pins, 5 to 10 uA against a 1 % threshold of about
0.26 uA, so every window reads 5.7 to 6.2 ns wide. About 0.18 fF per um of gate width is
the finger's own coupling (0.64 fF for one 3.5 um PMOS finger extracted alone), so wiring
cannot remove it. With the two far-to-reference capacitors deleted from an extracted
netlist the gap was still -190 to -440 ps, from gate overlap and the hold gate's edges.

Attempt 2
---------

Each reference reaches the far end through two gates in series, with the node between
them tied to a level while the gates are off. This cut the far-end to VREFP coupling from
6.5 to 0.36 fF.

.. list-table::
   :header-rows: 1

   * - Variant
     - Schematic, tt
     - Extracted, tt
   * - middle node shunted to VCM
     - -46.5 ps
     - -962 ps
   * - middle node tied to VDDA or VSSA
     - +7 ps
     - -647 ps
   * - device order and stronger ties in the layout
     - -23 ps
     - -486 ps
   * - ring delay raised (ring_l 1.2)
     - not run
     - -204 ps
   * - complement drivers widened
     - 145 ps
     - -78 ps
   * - hold gated by the fbpath's own gate signals
     - 188 ps
     - -128 ps

With the middle node at VCM it followed the far end through 9.9 fF, and 20 to 50 uA
flowed in the pin for 400 ps after the close. Tied to a rail, its 0.3 V swing still
coupled into the pin through the pin gate's own 11.4 fF. A current spike on one pin also
drops across the shared 5 Ohm reference source and reaches the other pins.

Attempt 3
---------

The T-switch of attempt 2 with a hold strong enough (hold_w 4) to swing the far end to VCM
inside the window's own closing edge, and a longer ring delay (ring_l 1.5).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - gap_ps, extracted
     - 92.8
     - 212.4
     - 163.4
   * - d_vrefp, d_vrefn, extracted
     - 0.814, 0.862
     - 0.788, 0.842
     - 0.825, 0.857
   * - neighbour-bit spread, extracted
     - 0.18 %
     - 0.23 %
     - 0.16 %
   * - gap_ps, schematic
     - 304
     - 373
     - 351

The gap is met at every corner, but D falls by 11 to 19 %, the two references differ by
3.8 to 6.6 % against 0.3 % in the budget, D moves by 3.2 % between corners against 1 %,
and the far end carries 47 fF of wiring alone. With that D the DC rows cannot hold, so the
design of attempt 1 is kept and the two window rows stay open.

Analysis. Any swing of a far end after its window reaches that path's reference pin
through the off gate, and a 1 % threshold on a 26 uA on-current leaves about 0.26 uA,
which 1 fF passes at 0.26 V/ns. A far end that moves by 0.6 V must therefore either move
within the window's own closing edge, which the hold of attempt 3 did at the cost of
charge injection into D, or be isolated from the pin by a node whose own swing stays
inside that edge. Lower coupling needs narrower reference gates, which the 0.4 % spread
of their resistance over the corners does not allow at 300 Ohm, or a higher on-current,
which halving every resistor (C1 and C2 doubled) would give.

Conduction of the reference gates
---------------------------------

The three attempts above read each window from the reference-pin currents, where the off
gates' drain-source capacitance carries the far end's swing after every window. The row
now takes each window from the channel currents of its path's reference gates, found by
their terminals in the extracted netlist, which carry no capacitive current. The windows
bench of the landed cells then reads 233.7, 298.4 and 204.7 ps at tt, ss and ff on the
extracted quantizer (largest gaps 317.2, 390.9 and 277.1 ps), and the row is met at every
corner with the first attempt's cells. The pin current outside each window is printed
apart as that window's pin-coupled charge (coupledK), 0.041 to 0.061 of the unit charge
over the corners, and its effect on the other paths is held by the neighbour-bit spread.
