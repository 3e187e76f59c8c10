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
they enter the conversion through the window gap alone.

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
