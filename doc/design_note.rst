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
