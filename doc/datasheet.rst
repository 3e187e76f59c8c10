core-droop datasheet
====================

core-droop is a supply-droop digitizer for a processor's core rail in SKY130. The sensed
rail, 1.50 to 2.10 V, drives a second-order continuous-time K-Delta-1-Sigma modulator
through its input resistor alone, so no transistor sees it. Four comparator paths, each
clocked at 50 MHz and one 5 ns phase apart, act as one 1-bit modulator at 200 MS/s. A
sinc-cubed decimator divides by 16 and gives a 13-bit word at 12.5 MS/s, fine enough to
resolve a millivolt droop in a 1.56 MHz band.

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
   clk200 ─► phasegen ─► ck0..3, windows, holds, clk50 ─► decimator ◄─ b0..b3 ─► word[12:0], valid

During its own window, path k connects the far end of its resistor Rf to VREFN (bit 1)
or VREFP (bit 0), and between windows that end is held at VCM. Roff from VREFN carries the
constant part of the rail current. The two series resistors R2 and R4 give the zeros that
keep the loop stable with its half-sample feedback delay.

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
     - 50 MHz frame clock for the decimator
   * - vdda, vssa
     - supply
     - analog supply and ground

The decimator's ports:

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
   * - word
     - out
     - 13
     - sinc-cubed sum of the 46 samples registered up to the edge before the one that
       registers the word, Vrail = 1.30 V + word/4096 x 1.00 V
   * - valid
     - out
     - 1
     - high for one clk cycle in four, with each new word

The frame registered at the last edge with rst_n low is the first one integrated, and the
first word comes four edges after rst_n goes high. The flow constrains the outputs to at
most 10 ns and at least 0 ns.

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

    Vrail = 1.30 V + x x 1.00 V = 1.30 V + word/4096 x 1.00 V.

The full scale follows the charge D that one window delivers into the summing node, over
(0.6 V/Rf) x 5 ns. On the extracted quantizer D is 0.952 for VREFP and 0.968 for VREFN at
tt_1v80_27c (windows bench), and its shortfall from the nominal 0.972 is the gain error
that the DC figures below contain, about 1.1 % of the span. The mean is set by charge balance alone, so comparator
delay and path skew move it only through D.

Power-up order
--------------

VDDA must come up before VREFP, VREFN and VCM, because VREFP sits on the p+ drain of the
VREFP gates, whose n-well is VDDA. In the start-up run (design review R11) VDDA ramps in
200 ns with the clock running and the references follow between 250 and 450 ns. On the
cells of 27a4c77 (project run, extracted quantizer, tt_1v80_27c) no reference rises above
VDDA, the largest 20 ns mean of a reference-pin current before the references are up is
72 uA (the rail's current through Rin and Roff into VREFN), and the bits settle at 920 ns,
470 ns after the references are up.

Electrical characteristics
--------------------------

Every figure is from the whole run of ``.ci/run`` on a clean clone of commit 21cae39,
except where its row names another run, at the corners
tt_1v80_27c, ss_1v71_0c (slow process, 1.71 V, 0 C) and ff_1v89_100c (fast process,
1.89 V, 100 C). Minimum and maximum are over the three corners. The source column says
what was simulated.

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
     - 1.94
     - 4.31
     - 5.68
     - mV
     - whole modulator, extracted quantizer, dc_track; limit 9
   * - DC tracking error, worst of 1.50 and 2.10 V
     - 3.92
     - 6.88
     - 8.82
     - mV
     - whole modulator, extracted quantizer, dc_track; limit 15
   * - Droop step, worst word error from 1.5 us after a 100 mV step
     -
     - 7.87
     -
     - mV
     - whole modulator with the co-simulated decimator, extracted quantizer, tt only; limit 10
   * - Input-referred noise, 10 kHz to 1.56 MHz
     - 75.7
     - 77.0
     - 86.0
     - uV rms
     - .noise estimate, quantizer resistors and both integrators at 1.80 V; limit 100
   * - SNDR at OSR 64, 200 mV-peak 100 kHz tone about 1.80 V
     - 58.2
     - 59.2
     - 60.2
     - dB
     - model from each corner's block simulations, .noise estimate added; limit 58, stretch 62
   * - SNDR over 5 mismatch samples at tt
     - 59.35
     -
     - 60.03
     - dB
     - model, block simulations of each sample; limit 58
   * - SQNR at OSR 64, same tone, noise estimate off
     - 59.9
     - 61.0
     - 62.3
     - dB
     - model
   * - Model against transistors, DC error at 1.65, 1.80 and 1.95 V
     - 1.58
     - 3.48
     - 3.69
     - mV
     - model and whole modulator with the extracted quantizer, each from its own simulations; limit 4
   * - VDDA power, rail at 1.80 V
     -
     - 2.58
     -
     - mW
     - whole modulator, extracted quantizer, tt only; limit 7.5
   * - First integrator phase margin
     - 80.1
     - 84.8
     - 96.2
     - degree
     - amplifier schematic with the extracted quantizer as load; limit 55
   * - Second integrator phase margin
     - 61.1
     - 62.0
     - 67.2
     - degree
     - same; limit 55
   * - Amplifier offset, sigma of 30 samples
     -
     - 1.36
     -
     - mV
     - OTA and bias schematic as a unity-gain follower, tt only; limit 3
   * - Window charge D, VREFP
     - 0.946
     - 0.952
     - 0.957
     -
     - windows bench, extracted quantizer
   * - Window charge D, VREFN
     - 0.964
     - 0.968
     - 0.970
     -
     - windows bench, extracted quantizer
   * - Least gap between windows, 1 % of the reference-pin current
     - -1066
     - -783
     - -677
     - ps
     - windows bench, extracted quantizer; limit 0, not met (below)
   * - Least gap between windows, schematic quantizer
     - 54
     - 75
     - 100
     - ps
     - windows bench, ``signoff sim --schematic`` at each corner on the same commit
   * - Path spread, rms of the four paths' charges, worst of 10 samples
     -
     - 0.211
     -
     - %
     - windows bench, extracted quantizer, tt only; project limit 0.1, not met (below)
   * - Comparator delay at 100 mV overdrive, to bit 0 and bit 1
     - 1.17, 0.76
     - 1.49, 0.96
     - 2.04, 1.30
     - ns
     - delay deck of the model bench, extracted quantizer, from the comparator clock's rise
   * - Decimator bench mismatches and unknown outputs after reset
     -
     - 0, 0
     -
     -
     - RTL in Icarus and Verilator, reset test in Icarus; limit 0
   * - Decimator flow: violations, setup slack, hold slack
     -
     - 0, 0.173, 0.184
     -
     - ns
     - stock OpenROAD flow on sky130_fd_sc_hd, slow and fast corners, 5 % derate, input delays of 19 and 1 ns

Not met
-------

Three figures are not met, and each stays in the project's pending list with its reason.

The least window gap reads -677 to -1066 ps on the extracted quantizer, against at least
0 ps. After a window closes, its far end swings back toward VCM, and that swing reaches
the path's own reference pins through the drain-source capacitance of the reference gates
(6.5 fF to VREFP and 2.1 fF to VREFN extracted). On a 26 uA on-current the 1 % threshold
is 0.26 uA, so the reference-pin current stays above it for about 0.8 ns after each gate
turns off, and each window reads about 5.7 ns wide. On the schematic, without that
coupling, the gap is 54 to 100 ps. Three attempts at the gap on the extracted layout are
recorded in Extracted window gap attempts. The same figure is the quantizer's own
windows_drawn row.

The path spread reads up to 0.211 % over 10 mismatch samples at tt, against the
project's own limit of 0.1 %. Each path's Rf of seven 2.85 x 28.0 um units carries about
0.09 % of mismatch and the timing devices about 0.07 % rms. Three attempts are recorded
in Path spread attempts, and the resistor area that would meet the limit more than doubles
the lag of each path's current at S. The model's SNDR over 5 mismatch samples stays at
59.35 dB or more.

The SNDR stretch of 62 dB is not reached at any corner (58.2 to 60.2 dB).

The comparator delay at 100 mV is 2.04 ns to bit 0 at ss_1v71_0c, over the 0.8 ns that
the timing budget allows for 1 mV. With the fitted regeneration of 74 to 86 ps per e-fold
at that corner, a 1 mV decision lands about 0.1 ns before its window opens (3.0 ns after
the clk200 edge), and a decision on less than about 0.3 mV lands after it. The model
takes each path's delay against overdrive from the same delay deck.

Curves
------

.. figure:: dc_error.png

   DC error of the word estimate against the rail pin, at the three corners (whole
   modulator, extracted quantizer, dc_track bench of that whole run). Drawn by
   ``python3 scripts/plot_datasheet.py dc build/signoff/core_droop doc/dc_error.png``.

.. figure:: spectrum.png

   Output spectrum of the model's bit stream for the 200 mV-peak 100 kHz tone about
   1.80 V, with the .noise estimate added, at tt_1v80_27c (model bench of that whole run). The
   dotted line is the band edge at OSR 64. Drawn by
   ``python3 scripts/plot_datasheet.py spectrum build/signoff/core_droop/spec/model/tt_1v80_27c doc/spectrum.png``.

.. figure:: droop_step.png

   Rail pin and decimated word across the 100 mV droop step (whole modulator with the
   co-simulated decimator, extracted quantizer, tt_1v80_27c, droop bench of that whole run). Drawn
   by ``python3 scripts/plot_droop.py build/signoff/core_droop/spec/droop/tt_1v80_27c doc/droop_step.png``.

.. figure:: quantizer_layout.png

   Quantizer layout, 249.8 x 143.7 um, drawn by layout/quantizer.py. Drawn by
   ``python3 layout/plot_layout.py build/layout/quantizer.gds doc/quantizer_layout.png``.
