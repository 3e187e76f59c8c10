core-droop datasheet
====================

core-droop is a supply-droop digitizer for a processor's core rail in SKY130. The sensed
rail, 1.50 to 2.10 V, drives a second-order continuous-time K-Delta-1-Sigma modulator
through its input resistor alone, so no transistor sees it. Four comparator paths, each
clocked at 50 MHz and one 5 ns phase apart, act as one 1-bit modulator at 200 MS/s. A
sinc-cubed decimator divides by 16 and gives a 13-bit word at 12.5 MS/s, fine enough to
resolve a millivolt droop in a 1.56 MHz band. A static ratio input sets division by 8 or
32 in its place.

The analog core is hand-written SPICE on the PDK's devices. The quantizer (four
StrongARM comparators with NAND SR latches, four switched feedback paths and the
common-centroid resistor array) is drawn, and every figure below that involves it comes
from its extracted layout unless its row says schematic. The amplifiers, bias and phase generator are simulated from
their schematics with junction areas and estimated wire loads. The decimator is
synthesisable SystemVerilog.

Block diagram
-------------

::

   vrail ─ Rin ─┐               ┌─ R2 ─ C1 ─┐         ┌─ R4 ─ C2 ─┐
   vrefn ─ Roff ┼─ S ─[-OTA1+ vcm]──────────┴─ R3 ─ S2 ─[-OTA2+ vcm]─┴─► 4 x StrongARM ─ SR ─► b0..b3
   path k ─ Rf ─┘   far end: vrefn (bit 1) or vrefp (bit 0) in window k, then held at vcm
   assist: x at vrefp (bit 1) or vrefn (bit 0) in window k ─ Ra ─ Ca ─► out1
   clk200 ─► phasegen ─► ck0..3, windows, holds, clk50 ─► decimator ◄─ b0..b3, ratio ─► word[15:0], valid

During its own window, path k connects the far end of its resistor Rf to VREFN (bit 1)
or VREFP (bit 0), and between windows that end is held at VCM. Roff from VREFN carries the
constant part of the rail current. The two series resistors R2 and R4 give the zeros that
keep the loop stable with its half-sample feedback delay. The resistor array is drawn in
res_high_po units of 5.73 x 28.0 um (Rin about 10 kOhm, each Rf about 11.6 kOhm). C1 and C2
are banks of 3 x 3 um cap_mim_m3_1 units on the RC tuner's code, 3.97 pF and 0.99 pF at
code 13, and OTA2 is OTA1's folded cascode with a smaller input pair. The first
integrator's assistant drives a node x to the reference opposite the active path's bit and
draws each window's current from out1 through Ra (10.0 kOhm) and Ca (2.54 pF), so that OTA1
carries only the difference. Ca blocks DC, so the assistant takes no in-band current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vrail
     - in
     - sensed rail, 1.50 to 2.10 V, 30 to 60 uA into Rin
   * - clk200
     - in
     - 200 MHz clock, CMOS levels on VDDA
   * - vcm
     - in
     - 0.90 V common-mode reference
   * - vrefp, vrefn
     - in
     - 1.50 V and 0.30 V feedback references
   * - ibias
     - in
     - 20 uA bias current, drawn out of the pin
   * - b0 to b3
     - out
     - path bits, b0 the oldest sample of the frame
   * - clk50
     - out
     - 50 MHz frame clock for the decimator and the tuner's logic
   * - code0 to code4
     - in
     - the tuner's code from its logic, on the replica's bank and on the C1 and C2 banks
   * - reset, charge, strobe, tuned
     - in
     - the tuner's controls from its logic (RC tuner, below)
   * - cmp, cmpb
     - out
     - the tuner's comparator outputs to its logic
   * - vdda, vssa
     - supply
     - analog supply and ground

The logic top, which holds the decimator and the tuner's logic, has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Timing
   * - clk
     - in
     - 1
     - clk50 from the phase generator, 20 ns
   * - rst_n
     - in
     - 1
     - synchronous, active low; input delay as for bits
   * - bits
     - in
     - 4
     - b0 to b3, bits[0] the oldest sample of the frame, registered in flops with no logic
       ahead; input delay against the rising edge of clk at most 19 ns and at least 1 ns
   * - ratio
     - in
     - 2
     - static decimation ratio code, taken up in reset (Decimator, below)
   * - word
     - out
     - 16
     - sinc-cubed sum of the 3 (R - 1) + 1 samples registered up to the edge before the one
       that registers the word, word[12:0] at the default R of 16, Vrail = 1.30 V +
       word/R^3 x 1.00 V
   * - valid
     - out
     - 1
     - high for one clk cycle with each new word (one in R/4), low until tuned and while
       the ratio code is refused
   * - cmp, cmpb
     - in
     - 1 each
     - the tuner's comparator, read at the edge that ends each strobe frame; input delay at
       most 11 ns and at least 1 ns
   * - code
     - out
     - 5
     - 16 in reset, then the search's trial code, static once tuned
   * - reset, charge, strobe
     - out
     - 1 each
     - the tuner's frames, one clk cycle each
   * - tuned
     - out
     - 1
     - high from the edge that decides the last bit until the next reset

The decimator is held cleared until tuned. The frame registered at the edge that raises
tuned is the first one integrated, and the first word comes R/4 edges later (four at the
default ratio). The flow constrains the outputs to at most 10 ns and at least 0 ns, and it
takes ratio as a static input on a false path, so ratio must be steady at the edges while
rst_n is low. No case analysis is set on it, so the paths from the register that holds it
are timed at every ratio.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDDA
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - Die temperature
     - 0 C
     - 27 C
     - 100 C
   * - Sensed rail
     - 1.50 V
     -
     - 2.10 V
   * - VCM, VREFP, VREFN source impedance
     -
     - 5 Ohm
     -
   * - Rail source impedance
     -
     - 1 Ohm
     -

Conversion law
--------------

The bitstream mean x and the decimated word read the rail as

    Vrail = 1.30 V + x x 1.00 V = 1.30 V + word/R^3 x 1.00 V,

where R is the decimation ratio, so word/4096 at the default R of 16.

The full scale follows the charge D that one window delivers into the summing node, over
(0.6 V/Rf) x 5 ns. On the extracted quantizer D is 0.977 for VREFP and 0.984 for VREFN at
tt_1v80_27c (windows deck of the model bench), against the nominal 0.972, and the DC figures below contain
the gain error that this leaves. The mean is set by charge balance alone, so comparator
delay and path skew move it only through D.

Decimator
---------

The decimator is a sinc-cubed filter of three integrators, which take the four path bits
of each clk50 frame in one step, and three combs at the word rate. Its registers are 16
bits wide, which holds the sum of three boxes of 32 samples (32768), so the modulo
arithmetic gives exact words at every ratio. The ratio code is taken up at every clk50
edge while rst_n is low, and a change while rst_n is high has no effect until the next
reset. A code of 0 gives the division by 16 of the conversion law above.

.. list-table::
   :header-rows: 1

   * - ratio
     - R
     - OSR
     - Word rate
     - Word bits
     - Full scale
     - First word after tuned, and settled word from a loop that has settled before tuned
   * - 0
     - 16
     - 64
     - 12.5 MS/s
     - 13 (word[12:0])
     - 4096
     - 4 and 12 clk50 edges (80 and 240 ns)
   * - 1
     - 8
     - 32
     - 25 MS/s
     - 10 (word[9:0])
     - 512
     - 2 and 6 edges (40 and 120 ns)
   * - 2
     - 32
     - 128
     - 6.25 MS/s
     - 16 (word[15:0])
     - 32768
     - 8 and 24 edges (160 and 480 ns)
   * - 3
     - refused
     -
     -
     -
     -
     - none

Code 3 is refused and never replaced by a default. While the code taken up in reset is 3,
the filter stays cleared, so valid stays low and the word reads 0, while the tuner runs
and tuned rises as usual. tuned high with no valid within 8 clk50 edges therefore marks a
refused code. A reset with a code of 0 to 2 restores operation. The word bits above the
width of the chosen ratio read 0.

The ratio trades the word's rate against its noise. The table gives the model's SNDR for the
200 mV-peak 100 kHz tone about 1.80 V at each ratio's OSR, the rms of the word about its
mean at a 1.80 V rail, and the latency of a 100 mV droop step: the time from the start of
its 50 ns edge until every later word is within 10 mV of the new rail, the longest of eight
step times across one word period. All three come from the model with each corner's block
figures and the .noise estimate (model bench, whole run of 912275f).

.. list-table::
   :header-rows: 1

   * - R
     - OSR
     - SNDR, tt / ss / ff (dB)
     - Word rms at 1.80 V, tt / ss / ff (mV)
     - Droop latency, tt / ss / ff (ns)
   * - 8
     - 32
     - 47.00 / 46.49 / 46.95
     - 9.61 / 10.13 / 9.23
     - none, the word's own noise of about 10 mV rms keeps it from staying within 10 mV
   * - 16
     - 64
     - 61.15 / 60.69 / 61.05
     - 1.47 / 1.91 / 1.44
     - 287.5 / 297.5 / 297.5
   * - 32
     - 128
     - 70.19 / 70.56 / 70.00
     - 0.28 / 0.36 / 0.23
     - 527.5 / 527.5 / 547.5

On transistors at tt and ratio 16 the word is within 10 mV of the new rail 239 ns after the
step's edge starts (droop bench of the same run, Curves), inside the model's 287.5 to
297.5 ns over step times. The droop row's 4.17 mV is read from 1.5 us after the step.

Power-up order
--------------

VDDA must come up before VREFP, VREFN and VCM, and rst_n is released after all of them and
the clock have settled. VDDA comes first because VREFP sits on the p+ drain of the
VREFP gates, whose n-well is VDDA. In the start-up run (design review R11) VDDA ramps in
200 ns with the clock running, the references follow between 250 and 450 ns and rst_n is
released at 500 ns. On the cells of 38eab85 (project run ``make run-startup``, extracted
quantizer, tt_1v80_27c) no reference rises above VDDA, and the largest 20 ns mean of
a reference-pin current before the references are up is 277 uA, into VREFN. tuned rises at
799 ns with code 13. The sliding sinc-cubed mean of the bits over 46 samples, the
decimator's filter at ratio 0 taken at every sample, stays within 30 mV of the rail from
978.5 ns on, 530.5 ns after the references are up and 179.5 ns after tuned. ss_1v71_0c and
ff_1v89_100c were not run.

RC tuner
--------

The RC products of the loop (a res_high_po unit times C1 or C2) are 25 % higher at
ss_1v71_0c and 21 % lower at ff_1v89_100c than at tt. The tuner measures the same product
on a replica against one clk50 period and finds a 5-bit code, by successive approximation
from the most significant bit, that would set C1 and C2 to C = Cnom (0.74 + 0.02 code) in
units of one 3 x 3 um cap_mim_m3_1 cell. The replica is six resistor units and a capacitor
bank twice C2's less one unit, so that the search rounds to the nearest code. It is reset
to VREFN, charged toward VREFP for exactly one clk50 period, and compared on a StrongARM of
its own with the tap of a res_high_po divider (14 of 22 positions above VREFN, six units a
position). A PMOS switch between the divider and the tap opens 1.2 to 3.8 ns before the
comparator's clock rises and closes again 2 to 6 ns after it falls, so that during the
comparison the tap floats on its own capacitor, a copy of the replica's on the same code,
and the comparator's kickback is common mode. The comparator's tail is held at VDDA during
reset. The divider draws about 175 uA while the tuner runs, and the divider and the
comparator's clock are off once tuned.

The code drives the replica's bank and the C1 and C2 banks alike. C1 is 4 x (37 + code)
units and C2 37 + code units, so C = Cnom (0.74 + 0.02 code). Each bank bit switches its
units on the integrator's inner side through a native nfet of 0.6 um a unit, and an off
unit floats on that switch. Off, a unit leaks about 70 MOhm at ff_1v89_100c, so an off bit
joins its bank below about 100 kHz.

The code is static once tuned. Tuned at 27 C (code 13 at tt), the loop's products move by
-1.3 % at 0 C and +4.3 % at 100 C, because the resistor unit rises by about 570 ppm/C and
the capacitors do not move (project run ``make run-drift``, passives deck at tt). A release
of rst_n at the operating temperature retunes the loop.

.. list-table::
   :header-rows: 1

   * - rctune pin
     - Direction
     - Description
   * - vrefp, vrefn
     - in
     - the modulator's references, charge source and divider ends
   * - reset, charge, strobe
     - in
     - from the tuner's logic: replica held at VREFN, replica charged for one clk50 period,
       comparator clocked about 8 ns after strobe rises
   * - tuned
     - in
     - from the tuner's logic; high turns the divider off
   * - code0 to code4
     - in
     - the replica's bank and its copy on the tap
   * - cmp, cmpb
     - out
     - both low while the comparator resets; cmp high when the replica is still above the tap
   * - vdda, vssa
     - supply
     -

The tuner's logic (rtl/rctune.sv) takes three clk50 frames a bit: reset, charge and strobe.
A comparison that gives no decision is repeated. tuned rises on the 15th clk50 edge after
rst_n is released when no comparison is repeated (300 ns), and each repeat adds three
frames. rst_n must be released after VDDA, the clock and the references have settled, as
the power-up order states, because a top bit decided while VREFP rises caps the code until
the next release. The logic top (rtl/core_logic.sv) holds the decimator in reset until
tuned, so its first valid word comes 4 clk50 edges (80 ns) after tuned and its first
settled word 12 edges (240 ns) after tuned, once the loop itself has settled. tuned marks
the end of the search and not the loop's settling. After a power-up in the order above, with
rst_n released once the references have settled, the loop can still be settling from
power-up when tuned rises, and the words 12 edges after tuned are then not within 10 mV of
the rail. No start-up time is specified, and the power-up order gives the one start-up run.

Electrical characteristics
--------------------------

Every figure is from the whole run of ``.ci/run`` on a clean clone of commit 912275f held
to two cores, except where its row names another run, at the corners tt_1v80_27c, ss_1v71_0c (slow process,
1.71 V, 0 C) and ff_1v89_100c (fast process, 1.89 V, 100 C). Minimum and maximum are over
the three corners. The source column says what was simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 36

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source and conditions
   * - DC tracking error, worst of 1.65, 1.80 and 1.95 V
     - 0.99
     - 1.14
     - 3.16
     - mV
     - whole modulator, extracted quantizer, the agreement bench's runs over 200 samples; limit 9
   * - DC tracking error, worst of 1.50 and 2.10 V
     - 1.07
     - 1.07
     - 3.36
     - mV
     - whole modulator, extracted quantizer, dc_track over 140 samples; limit 15
   * - Droop step, worst word error from 1.5 us after a 100 mV step
     -
     - 4.17
     -
     - mV
     - whole modulator powered up through the tuner (code 13) with the co-simulated logic, extracted quantizer, tt only; limit 10
   * - Input-referred noise, 10 kHz to 1.56 MHz
     - 49.8
     - 50.7
     - 56.1
     - uV rms
     - .noise estimate, quantizer resistors and both integrators at 1.80 V; limit 100, project budget 60
   * - SNDR at OSR 64, 200 mV-peak 100 kHz tone about 1.80 V
     - 60.69
     - 61.15
     - 61.15
     - dB
     - model from each corner's block simulations at the tuned code, .noise estimate added; limit 58, project margin 60, stretch 62
   * - SNDR over 10 mismatch samples at tt
     - 58.78
     -
     - 61.35
     - dB
     - model, block simulations of each sample at its own tuned code; project margin 60, not met (below)
   * - SQNR at OSR 64, same tone, noise estimate off
     - 61.40
     - 61.72
     - 61.82
     - dB
     - model
   * - Model against transistors, DC error at 1.65, 1.80 and 1.95 V
     - 0.54
     - 0.54
     - 0.62
     - mV
     - model and whole modulator with the extracted quantizer, each from its own simulations; limit 4
   * - Replay of the transistors' bits through the model, out2 difference, worst rail
     - 7.0
     - 7.0
     - 9.0
     - % of rms
     - agreement bench (below); project aim 10
   * - Paths' decision thresholds on out2, largest departure from their mean
     - 0.48
     - 0.48
     - 0.85
     - mV
     - agreement bench's whole-modulator runs at 1.65, 1.80 and 1.95 V pooled, out2 read 0.3 ns ahead of each clock; project limit 3
   * - Decimated word rms, transistors over model, pooled over 1.65, 1.80 and 1.95 V
     - 0.79
     - 1.01
     - 1.16
     -
     - same runs, model over 4096 samples a rail without the noise estimate (table below); project limit 1.3
   * - Droop step in the model, worst of five words over 40 step times
     - 4.30
     - 5.71
     - 7.91
     - mV
     - model with the .noise estimate added, steps 2 ns apart across one word period; project limit 10
   * - DC tracking error at 1.70 V, where the droop step ends
     -
     - 0.92
     -
     - mV
     - whole modulator, extracted quantizer, dc_track over 140 samples, tt only; project limit 2
   * - VDDA power, rail at 1.80 V
     -
     - 4.41
     -
     - mW
     - whole modulator, extracted quantizer, the agreement bench's run at 1.80 V, tt only; limit 7.5, project budget 5.0
   * - First integrator phase margin
     - 64.1
     - 68.3
     - 80.4
     - degree
     - amplifier schematic with the extracted quantizer as load, holds on; limit 55
   * - Second integrator phase margin
     - 66.3
     - 67.2
     - 69.9
     - degree
     - same; limit 55
   * - Amplifier fit, worst gain and phase error, 10 kHz to 1 GHz
     -
     -
     - 0.78, 4.25
     - dB, degree
     - fits of real poles and zeros to both loaded responses; project limits 1 and 5
   * - OTA1 offset, sigma of 30 samples
     -
     - 1.11
     -
     - mV
     - OTA and bias schematic as a unity-gain follower, tt only; limit 3
   * - OTA2 offset, sigma of 30 samples
     -
     - 2.01
     -
     - mV
     - same; project limit 3
   * - Window charge D, VREFP
     - 0.962
     - 0.967
     - 0.968
     -
     - windows deck of the model bench, extracted quantizer
   * - Window charge D, VREFN
     - 0.972
     - 0.975
     - 0.977
     -
     - windows deck of the model bench, extracted quantizer
   * - Least gap between windows, on the reference gates' conduction
     - 200.0
     - 228.6
     - 280.6
     - ps
     - windows deck of the model bench, extracted quantizer; limit 0
   * - Largest gap between windows
     - 435
     - 505
     - 612
     - ps
     - same
   * - Pin-coupled charge, each window's pin current outside it
     - 0.033
     - 0.040
     - 0.050
     - unit charge
     - same, over the four paths
   * - Tail charge at S after each window
     - 0.121
     - 0.146
     - 0.183
     - unit charge
     - same
   * - Overlap of the hold gate with a reference gate
     - 0
     - 10
     - 39
     - ps
     - same; largest current in it 0, 0.83 and 3.99 uA
   * - Neighbour-bit spread of the window charge
     - 0.074
     - 0.083
     - 0.121
     - %
     - same
   * - Path spread, rms of the four paths' charges, worst of 10 samples
     -
     - 0.185
     -
     - %
     - windows deck of the model bench over its 10 mismatch samples, extracted quantizer, tt only; project limit 0.1, not met (below)
   * - Path spread's parts, rms over the 10 samples: charge over the replica, Rf
     -
     - 0.102, 0.053
     -
     - %
     - same
   * - Comparator clock rise after clk200's rise, latest of four, and spread
     - 0.152, 0.94
     - 0.185, 1.12
     - 0.238, 1.23
     - ns, ps
     - windows deck of the model bench at half VDDA; project limits 0.4 ns and 25 ps
   * - Previous comparator clock's fall ahead of each rise, least of four, and spread
     - 2489, 1.12
     - 2492, 1.15
     - 2497, 1.20
     - ps
     - same; project limits at least 0 and 25 ps
   * - Comparator delay at 100 mV overdrive, fastest and slowest path and bit
     - 0.27, 0.27
     - 0.34, 0.36
     - 0.46, 0.50
     - ns
     - delay deck of the model bench, extracted quantizer, in2 driven through 5 Ohm as VCM is, from the comparator clock's rise
   * - Comparator delay at 1 mV, slowest path and bit
     - 0.37
     - 0.48
     - 0.69
     - ns
     - same, by the regeneration fitted from 25 to 100 mV; project limit 0.8
   * - Tuner code found from the release of rst_n
     - 1
     - 13
     - 30
     -
     - tune bench, tuner's schematic with its logic in Verilator; the same code in every mismatch sample at tt
   * - Time from the release of rst_n to tuned
     - 295.1
     - 295.1
     - 295.1
     - ns
     - same, rst_n released 15 ns before a clk50 edge
   * - Residual of the loop's RC products against the typical ones
     - 0.00
     - 0.00
     - 1.38
     - %
     - same, from the loop's own passives at the code; 0.67 % worst of 10 mismatch samples at tt; at ss one of 10 samples finds code 0 and reads 3.21 % (a project run, design review R48)
   * - Logic bench mismatches and unknown outputs after reset
     -
     - 0, 0
     -
     -
     - decimator, tuner's logic and logic top in Icarus and Verilator, reset test in Icarus; limit 0
   * - Logic top's flow: violations, setup slack, hold slack
     -
     - 0, 0.098, 0.128
     -
     - ns
     - stock OpenROAD flow on sky130_fd_sc_hd, slow and fast corners, 5 % derate, input delays of 19 and 1 ns on the bits and 11 and 1 ns on cmp and cmpb, ratio on a false path

The model's SNDR is 61.15, 60.69 and 61.05 dB and its SQNR 61.72, 61.40 and 61.82 dB at
tt, ss and ff (model bench, same run). The noise estimate's shares, in uV rms over 10 kHz
to 1.56 MHz (noise bench, same run):

.. list-table::
   :header-rows: 1

   * - Source
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - Rin, Roff and Rf, far ends held at VCM
     - 39.4
     - 39.7
     - 41.5
   * - OTA1 input pair, thermal
     - 23.5
     - 21.7
     - 28.2
   * - OTA1 current sources
     - 18.1
     - 17.2
     - 20.2
   * - OTA1 flicker
     - 16.1
     - 15.4
     - 18.5
   * - Second integrator
     - 9.8
     - 9.7
     - 10.8
   * - OTA1 cascodes and bias, switches, R2, bias cell, bench paths and sources together
     - 6.8
     - 6.9
     - 10.5
   * - Total
     - 50.7
     - 49.8
     - 56.1

The windows are taken from the channel currents of each path's reference gates, which the
bench finds by their terminals in the extracted netlist, and a window is open while its
gate conducts above 1 % of its on-current. A reference pin also carries the off gates'
drain-source current while the far end swings back to VCM after the window, which is the
pin-coupled charge above and no window.

The four paths decide on one threshold on out2, within 1.03 mV of their mean at every corner.
That threshold sits 18.5, 15.7 and 20.3 mV above VCM at tt, ss and ff with out2 read 0.3 ns
ahead of the clock (agreement bench), each comparator's own kick on out2 as its clock rises:
with both inputs driven through 5 Ohm the drawn comparator decides within about 2 mV of
VCM. It is the same on every path, so it folds no noise into the band, and the loop's
integrators take it up.

Each path's threshold lies in the band of levels on out2 that misread fewest of its
decisions, so the threshold figures are only as fine as these bands (agreement bench, mV
above VCM):

.. list-table::
   :header-rows: 1

   * - Path
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - 0
     - 15.90 to 18.91
     - 16.00 to 17.56
     - 21.36 to 22.24
   * - 1
     - 17.08 to 19.88
     - 14.48 to 17.22
     - 19.92 to 20.31
   * - 2
     - 17.52 to 19.68
     - 16.27 to 17.84
     - 18.96 to 19.92
   * - 3
     - 18.53 to 18.68
     - 14.90 to 15.09
     - 18.52 to 19.71

The decimated word's rms at each rail of the agreement
bench, on transistors over 200 samples and in the model over 4096 samples without the
noise estimate (the transient decks carry no noise sources), is given in mV below. One
200-sample run scatters by about 20 %.

.. list-table::
   :header-rows: 1

   * - Rail
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
   * - 1.65 V
     - 1.03 / 2.46
     - 2.44 / 2.48
     - 3.19 / 2.69
   * - 1.80 V
     - 1.93 / 2.19
     - 1.43 / 1.93
     - 1.90 / 1.76
   * - 1.95 V
     - 1.83 / 2.51
     - 4.13 / 2.60
     - 2.14 / 2.40
   * - pooled
     - 1.65 / 2.39
     - 2.89 / 2.36
     - 2.48 / 2.31

The replay drives the model's loop with the bits of the agreement bench's own whole-modulator
runs at 1.65, 1.80 and 1.95 V and compares out2 with the transistors' at each path's
sampling instant, read 0.3 ns ahead of the clock edge to stay clear of the comparators'
kickback. The open-loop replay drifts by the double integral of any charge difference, so a
quadratic fitted in time is removed first, and the figure is the rms difference over
out2's rms. It is limited by the first-order lag that stands in for each Rf's distributed
line and by the model's slow states, which settle from a zero start within the 1 us run.

Eight-path variant
------------------

core_droop8 interleaves eight comparator paths 2.5 ns apart, each still at 50 MHz, so the
loop samples at 400 MS/s. It takes a 400 MHz bench clock, clk400, so that every window
runs from one falling edge of clk400 to the next and the clock's duty cycle moves only the
comparator clocks' width. Its analog pins are those of core_droop with these changes.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk400
     - in
     - 400 MHz clock, CMOS levels on VDDA, high for 1.25 ns of each 2.5 ns state
   * - b0 to b7
     - out
     - path bits, b0 the oldest sample of the frame, each held from its decision to its
       next one a frame later
   * - retime0, retime1
     - out
     - 50 MHz strobes that rise about 0.3 ns after clk400's falling edge in states 5 and 1,
       for the bits 0 to 3 and 4 to 7 of the frame
   * - clk50
     - out
     - 50 MHz frame clock, rising about 0.3 ns after clk400's falling edge in state 3

The variant's logic top, core_logic8, has the ports of the four-path logic top with bits
eight wide and the two strobes as inputs. Bits 0 to 3 are registered on retime0 and bits 4
to 7 on retime1, each with at least 4 ns either side, and the decimator reads all eight on
clk50. The decimator takes eight bits a clk50 cycle with the four-path word law and ratio
codes, and code 3 is refused as there.

.. list-table::
   :header-rows: 1

   * - ratio
     - R
     - OSR, band
     - Word rate
     - Word every
   * - 0
     - 16
     - 64, 3.13 MHz
     - 25 MS/s
     - 2 clk50 cycles
   * - 1
     - 8
     - 32, 6.25 MHz
     - 50 MS/s
     - 1 clk50 cycle
   * - 2
     - 32
     - 128, 1.56 MHz
     - 12.5 MS/s
     - 4 clk50 cycles

At ratio 16 the word follows a droop twice as fast, and carries more of the shaped noise. After
a 100 mV step with a 50 ns edge the variant's model reads a worst word of 7.67, 15.72 and
9.13 mV at tt, ss and ff over the five words from 1.5 us and 40 step times (whole run of
9e3f4f2), against the 10 mV that the four-path core holds.

The variant's quantizer is drawn and every figure below comes from benches that simulate it
extracted, with its other cells as schematics with junction areas and estimated wire loads
(whole run of 9e3f4f2 on eight cores, signoff/core_droop8.toml and
signoff/quantizer8.toml). Its SNDR and its model's DC error come from its model on each
corner's block figures.

.. figure:: quantizer8_layout.png

   quantizer8 layout, 579.4 x 172.5 um, drawn by layout/quantizer.py with the path count 8.
   Drawn by ``python3 layout/plot_layout.py build/layout/quantizer8.gds doc/quantizer8_layout.png``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_1v80_27c
     - ss_1v71_0c
     - ff_1v89_100c
     - Limit
   * - DC error at 1.50 and 2.10 V, transistors (mV)
     - 3.71, -7.01
     - 0.51, -6.36
     - 6.04, -6.65
     - 15
   * - DC error at 1.65, 1.80 and 1.95 V, model (mV)
     - 0.56, -2.31, -5.16
     - -1.88, -4.38, -6.87
     - 2.21, -1.14, -4.48
     - 9
   * - model against transistors at 1.50 and 2.10 V (mV)
     - 0.97
     - 2.98
     - 1.07
     - 4
   * - SNDR at OSR 128 and 64, model (dB)
     - 64.63, 56.22
     - 64.40, 54.29
     - 63.57, 55.48
     - 58 at OSR 128
   * - noise, 10 kHz to 1.56 MHz, .noise estimate (uV)
     - 70.2
     - 68.3
     - 77.9
     - 100
   * - VDDA power, larger of 1.50 and 2.10 V (mW)
     - 6.17
     - 5.66
     - 6.79
     - 7.5 at tt
   * - window gap (ps), window charge D at VREFP and VREFN
     - 152.8, 0.984, 0.998
     - 198.7, 0.976, 0.998
     - 120.6, 0.987, 0.999
     - gap at least 0
   * - hold overlap, worst path (ps)
     - 0
     - 0
     - 0
     - 10 (project)
   * - phase margins pm1, pm2 (degrees)
     - 66.9, 58.8
     - 63.3, 60.0
     - 80.3, 59.4
     - 55
   * - comparator decision at 1 mV after its clock (ns)
     - 0.48
     - 0.68
     - 0.37
     - within 1.25

OTA1's and OTA2's input offsets read 0.93 and 2.74 mV sigma over 30 samples at tt. Over
three mismatch samples at tt, each at its own tuner code (13 in each), the model's SNDR at
OSR 128 reads 59.55, 63.19 and 62.86 dB against the project's 62 dB, with each path's charge
over its own Rf, and the path spread 0.235 to 0.252 % against 0.043 %. ``make run-mismatch8`` runs ten samples.

Not met
-------

Every figure that is not met stays in the project's pending list with its reason, and
the attempts are recorded in Path spread attempts, Margin and budget attempts, Droop step
attempts, Tune residual attempts, Tone record attempts, Step agreement attempts, Variant
mismatch attempts, Variant window charge attempts and Run-time attempts. Every row of the specification is met.

The path spread reads up to 0.185 % over 10 mismatch samples at tt against the project's
limit of 0.1 %, four samples above it. Its window part reads 1.3 to 8.3 ps of edge (5.1 ps
rms) against about 2 ps, and its Rf part 0.035 to 0.074 % (0.053 % rms) against about
0.04 %. No single stage of the chain that times the window edges holds most of the window
part (Path spread attempts, attempt 7). The windows
deck takes every path over one window of each of its four counted frames (Design failures,
Path spread over unequal frames).

The model's SNDR is 61.15, 60.69 and 61.05 dB at tt, ss and ff, so the project's margin of
60 dB is met at every corner, but over the ten mismatch samples at tt it reads 58.78 to
61.35 dB, and the two samples with the largest window parts (7.6 and 8.3 ps) read 58.78 and
59.90 dB against the project's 60 dB. On the step bench the model's assisted S reads 2.0 to
15.9 % from the transistors' on the peak (step_peak) and 14.3 to 70.2 % on the area
(step_area), both against 10 %. The stretch of 62 dB is not reached at any corner.

The variant's path spread reads 0.235 to 0.252 % over its three mismatch samples at tt
against the project's 0.043 %, the spread at which its model loses 1 dB at OSR 128, and one
of the three samples reads its SNDR at OSR 128 at 59.55 dB against the project's 62 dB. Its
edges differ by 4.0 to 6.2 ps of window width and its Rf part is 0.10 to 0.13 % (Variant
mismatch attempts). Its transistors' tone records at tt read 63.22 to 65.37 dB of SQNR and a
third harmonic of -64.7 to -72.4 dBc, below its model's spread (Project runs, Variant at R4 C2
of 1.77 T). Its model's worst word after the droop step at ratio 16 reads 15.72 mV at
ss against 10 mV (Droop step attempts, Variant at ratio 16), and its SNDR at OSR 128 63.57 dB
at ff against the aim of 64 dB. Its window charge D reads 0.984 and 0.998 at tt, about 1.2
and 2.7 % above the value that sets the 1.00 V full scale, so its transistors read a gain
error of about -17 mV/V (Variant window charge attempts).

The SNDR rows are judged on the model. On transistors, 2048-sample tone records carry no
device noise, so each is held against the model's records of the same length without the
noise estimate, and its SNDR is that SQNR with the corner's .noise estimate added. Three
records a corner at 0, 90 and 180 degrees of tone phase, on the cells of 912275f with its
model (Project runs, Tone records on the new zeros), read as follows.

.. list-table:: Tone records on transistors beside the model
   :header-rows: 1

   * - Corner
     - SQNR at 0 / 90 / 180 degrees (dB)
     - SNDR with the noise estimate (dB)
     - Third harmonic (dBc)
     - Model SQNR, least to largest of 8 (dB)
     - Noise over the model's, and third harmonic, averaged in power
   * - tt_1v80_27c
     - 64.75 / 62.33 / 62.84
     - 63.49 / 61.57 / 61.99
     - -79.3 / -82.0 / -83.8
     - 57.86 to 63.91
     - -2.70 dB, -81.3 dBc
   * - ss_1v71_0c
     - 64.12 / 62.86 / 61.36
     - 63.05 / 62.03 / 60.76
     - -77.5 / -84.7 / -79.9
     - 57.83 to 63.61
     - -2.42 dB, -79.8 dBc
   * - ff_1v89_100c
     - 63.55 / 59.47 / 61.22
     - 62.37 / 58.97 / 60.49
     - -79.1 / -81.7 / -76.4
     - 58.16 to 66.12
     - +0.01 dB, -78.5 dBc

Seven of the nine records lie within the noiseless model's spread and two above it. At tt
and ss the transistors carry 2.7 and 2.4 dB less in-band noise than the model, so the model
is the pessimistic side there, and the target of 1.5 dB is missed in that direction. The
third harmonic averaged in power meets the target of -80 dBc at tt and misses it by 0.2 dB
at ss and 1.5 dB at ff, where the record at 180 degrees reads -76.4 dBc. Every record reads
above the specification's 58 dB with the noise estimate (58.97 to 63.49 dB), and the model's
65536-sample figures, on which the SNDR rows are judged, read 60.69 to 61.15 dB.

Curves
------

.. figure:: dc_error.png

   DC error of the word estimate against the rail pin, at the three corners (whole
   modulator, extracted quantizer, dc_track bench at 1.50, 1.70 and 2.10 V and the agreement
   bench's runs at 1.65, 1.80 and 1.95 V of that whole run). Drawn by
   ``python3 scripts/plot_datasheet.py dc build/signoff/core_droop doc/dc_error.png``.

.. figure:: spectrum.png

   Output spectrum of the model's bit stream for the 200 mV-peak 100 kHz tone about
   1.80 V, with the .noise estimate added, at tt_1v80_27c (model bench of that whole run). The
   dotted line is the band edge at OSR 64. Drawn by
   ``python3 scripts/plot_datasheet.py spectrum build/signoff/core_droop/spec/model/tt_1v80_27c doc/spectrum.png``.

.. figure:: droop_step.png

   Rail pin and decimated word across the 100 mV droop step (whole modulator with the
   co-simulated decimator, extracted quantizer, tt_1v80_27c, droop bench of that whole run).
   The dashed line marks the first word from which every later word is within 10 mV of the
   new rail. Drawn
   by ``python3 scripts/plot_droop.py build/signoff/core_droop/spec/droop/tt_1v80_27c doc/droop_step.png``.

.. figure:: quantizer_layout.png

   Quantizer layout, 290.7 x 149.5 um, drawn by layout/quantizer.py. Drawn by
   ``python3 layout/plot_layout.py build/layout/quantizer.gds doc/quantizer_layout.png``.
