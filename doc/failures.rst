Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations at the corner named.

Amplifiers and integrators
--------------------------

Bias direction
   The bench pulls its 20 uA out of the ibias pin, but the first bias cell expected the
   current pushed into an NMOS diode. The bias cell now has a PMOS reference diode and
   sources 20 uA into an NMOS diode in each amplifier.

OTA2 bandwidth
   At 0.41 mA, OTA2 reached only 260 to 300 MHz of GBW with its comparator and R4 loads,
   below the 350 MHz floor. It now takes the same 20 uA share as OTA1 (about 0.58 mA),
   which gives 561 to 646 MHz over the corners.

Second loop phase margin
   pm2 was 41 degrees at tt because R4 and about 130 fF on S2 (input pair gate and wire)
   made a pole near 175 MHz, the mechanism of R7 in the second integrator. A 0.2 pF lead
   capacitor across R4, and a narrow R3 that keeps its parasitic off S2, gave 63 to 70
   degrees.

Mirror pole
   With L = 4 um mirror sinks, pm2 was 54.9 degrees at ss_1v71_0c because the mirror pole
   near 50 MHz took phase at the 250 MHz crossover. L = 8 um moved the pole but let the
   bias noise through the slow mirror. L = 6 um sinks with L = 2 um bias copies were kept.

Output swing at ss
   The top of the swing at ss_1v71_0c was 1.26 V (gain within 1 dB) with W = 72 um PMOS
   cascodes. W = 108 um and a new current split gave 1.30 V and 1.5 dB more gain at
   ff_1v89_100c.

Phase generator
---------------

TSPC edge asymmetry
   A TSPC output falls in one stage but rises in two, so literals taken from one flop's
   inverter and pass gate gave 90 ps of t_pg skew between paths. Each literal now comes
   from its own flop and rises on the fast edge, which leaves 16 ps of t_pg spread.

NAND3 input position
   Windows whose closing literal drove the bottom of the NAND3 stack closed 27 ps late,
   because the stack nodes charge with the output. The closing literal now sits in the
   middle of the stack for all four windows.

Dump length
   Ending the dump on the counter's state change held it for 2.6 ns after the window at
   tt. A NOR3 term on the clock pin now ends it at the next rising edge, 2.1 to 2.3 ns
   after the close at every corner.

Gap trim
   Widening the gap-delay inverter moved the gap by 1 ps and slowed the window close. The
   trim is now that inverter's length, which spans 178 to 318 ps at the window outputs.

Window driver load
   The window drivers were sized for 15 fF, but the fbpath's window inputs load them with
   about 70 fF (45 fF on the complement). The gap on the Rf currents was then 20 to 33 ps.
   Larger drivers and a 0.6 um trim inverter give 110 to 125 ps over the corners.

Modulator
---------

Start from a railed state
   With no DC path across C1 and C2, the operating point leaves both integrators railed.
   The loop then needed about 1.2 us of decaying long runs of ones and zeros before it
   converted normally. The transient benches now start both integrator outputs and S at
   VCM with .ic, as after a reset, so 400 ns of settling is enough.

Comparator and feedback paths
-----------------------------

Comparator hysteresis
   The NAND SR latch loaded the two StrongARM outputs unequally, depending on the state it
   held, so the comparator kept its old decision for inputs up to 10 mV. Equal inverters
   between the StrongARM outputs and the latch removed it.

Dump injection
   A strong dump gate held on for the whole dump left about 0.13 V on the floating far end
   of Rf when it turned off, and that charge drained through Rf into S (about 8 % of a
   window). The dump is now a short strong pulse followed by a weak gate that turns off
   slowly.

Late dump pulse
   The phase generator's dump pulse rises only when the next window opens, so a dump
   driven by it alone left the far end at the reference through the gap. Each fbpath now
   fires its strong dump pulse from the falling edge of its own window.

Window overlap at the switches
   The far end of Rf carried about 160 fF of switch junctions and dump channel, not the
   15 fF that the budget assumed, because the reference switches were 72 um wide to hold
   their resistance within 23 Ohm. Its current stayed above 1 % of the on-value for 0.25 to
   0.4 ns after the gate opened, and the reference supplied 274 fC a window against 125 fC
   into S. The reference gates are now about 300 Ohm (PMOS 14 um, NMOS 3.25 um), folded
   into the unit counts, and the far end carries 28 fF on the schematic. Windows are now
   taken from the reference-pin currents, on which the schematic's least gap is 86 ps at
   tt.

Floating far end
   With a weak dump to VCM the floating far end stayed charged and drained into S, so D
   read 1.08 to 1.16. Each far end is now held at VCM by a low-threshold transmission gate
   from the close of its window until about 50 ps before the next opening.

Early VREFN close
   The VREFN gate closed 75 ps before the VREFP gate because the complement window was
   passed from the weak NAND3 of the ring. A pass gate and inverter now build both
   polarities from the same node.

Neighbour-bit dependence
   The window charge moved by 0.16 to 0.38 % with the neighbours' bits because the ring
   input was loaded by the bit gating. The ring now takes its input ahead of the window
   drivers, and the spread is 0.036 to 0.043 % at the three corners.

Gate coupling into the reference pins
   The reference gates' overlap capacitance put current into the pins at every gate edge,
   and the 1 % windows overlapped by 120 ps. Each transmission gate's complement is now
   sized so that the two overlap currents cancel, with its own gate driven in step.

Shoot-through in the complement gate
   The first complement drive let both halves of a gate conduct at once for part of an
   edge. A stronger NOR pull-down removed it.

Hold release
   The two halves of the hold gate switched 50 ps apart, and a far end left floating for
   0.5 ns before its window picked up -100 mV from the release, which put 1.5 % between
   D for VREFN and VREFP. A pass gate and inverter pair now drives both halves together,
   and the hold is released from the ring one gate ahead of the reference gate. D for the
   two references still differs by 0.35 to 0.6 %, against 0.3 % in the budget.

Lag of the resistor units
   Units of 5.73 um, chosen for path matching, made the current at S lag the reference
   gate by 1.16 to 1.68 ns over the corners. The transistor loop then limit-cycled: the
   first circuit with only its units changed gave runs of 16 equal bits and 16-sample
   sinc-cubed means 78 mV off the rail at 1.70 V, against 9 bits and 11 mV with its own
   1.41 um units. The units are now 2.85 um (l = 28.0 um), with a lag of 0.42 ns at tt.

Comparator kickback in the windows bench
   In one mismatch sample comparator 2 decided 0 with in2 50 mV above VCM, because the
   four StrongARM inputs pull in2 by about 35 mV through the bench's 2 kOhm at each clock
   edge. The bench now forces in2 100 mV either side of VCM through 500 Ohm.

Layout
------

Strap names
   The layout script stripped the letter b with the digits when it named a path's straps,
   so b and bb shared one strap. LVS found the short once the fbpath used both. Only the
   digits are stripped now.

Wire load of full-width tracks
   Tracks drawn across the whole block loaded the far ends with 39 to 44 fF and the
   comparator nodes with about 19 fF. Tracks now end at their last drop, nets are kept
   local by the device order, and the far-end tracks sit nearest the blocks, which gives
   about 31 fF on each far end.

Extra windows on the extracted netlist
   Dump and bit edges coupled into the reference pins through neighbouring straps, and
   the extracted windows bench found windows of 0.24 and 0.07 ns. The reference straps now
   run at the column edges, clear of every block, and reach only the fbpath's drain
   tracks, which cut one such coupling from 4 fF to 0.03 fF.

Drain-source coupling of the reference gates (open)
   On the extracted quantizer every far-end swing after a window couples into that path's
   own reference pins through the reference gates' drain-source capacitance (6.5 fF to
   VREFP and 2.1 fF to VREFN, about 0.18 fF per um of gate width inside the finger). A
   0.5 V swing in 0.4 ns is about 8 uA against a 1 % threshold of 0.26 uA, so the windows
   read about 6.2 ns wide and windows_drawn reads -1047 to -1422 ps at the three corners.

Benches
-------

Simulation time
   A dc_track run of the first circuit took 16 to 22 minutes (about 650 MOSFETs, six
   Newton iterations a time point). KLU, 200 ns of settling with 1 us of sinc-cubed
   weighting, and a core of 398 MOSFETs (phase generator 250 to 163, each fbpath 58 to 22)
   brought it to about 3 minutes with the extracted quantizer. reltol stays relaxed to
   3e-3, which moved the 1.65 V estimate by 0.7 mV against 1e-3.

Droop co-simulation
   d_cosim with Icarus printed 'time reversal in Icarus Shim VPI' each time ngspice
   rejected a time step after the decimator had advanced, and signoff voids a run with any
   error. The decimator now runs through Verilator (ngspice vlnggen), which reports no
   error. ngspice lowers trtol to 1 with XSPICE devices, which took a droop run to 15
   minutes with 56 'XSPICE time is behind vtime' messages, so the deck sets xtrtol=7. The
   post script checks every word against the sinc-cubed sum of the path bits at the clk50
   edges, so a decimator that steps twice on a rejected time point cannot go unseen.

vlnggen build
   ngspice took --top-module as its own option, and with .sv sources vlnggen wrote its
   library as a hidden file named .so while ngspice exited 0 even when Verilator failed.
   The build calls ``ngspice --``, renames the output and fails if there is none.

Start-up settling
   A 10 mV settling limit on the sliding sinc-cubed mean gave 1489 and 2304 ns for the same
   circuit in runs of 2.0 and 2.5 us, because a settled loop's sliding mean still peaks
   near 21 mV. The limit is 30 mV. The reference-pin currents rang by 1 to 2 mA from one
   time point to the next under the trapezoidal rule, so peaks are taken over 1 ns.

Loop limit cycle (open)
   The transistor loop's bits at 1.70 V come in a period of about 15 samples, with runs of
   9 to 10 equal bits on the first circuit, where the behavioural loop gives at most 5.
   The droop row read 7.76 mV on the first circuit and 22.8 mV on the redesigned paths.
   The runs below were made on an intermediate version of the feedback paths, whose window
   charge was about 0.85. The cycle stays with reltol at 1e-4 and with the step capped at
   20 ps, so it is not numerical. Quartering the comparators' input pair, giving their VCM or the fbpaths'
   VCM a source of its own, moving both zeros (R2 C1 = 1.6 T, R4 C2 = 1.1 T), doubling C1
   and raising the bias to 40 uA each left runs of 11 to 15. Four times the swing at out2
   gave runs of 8 but cost phase margin in the second loop. In the loop a comparator
   decided 0 with out2 12 to 20 mV above VCM after a 0, and 1 at -5 mV after a 1, while
   the same four comparators on a bench showed a few mV at most. A threshold that moves
   20 mV against the last bit gives the behavioural loop runs of 14 and means 52 mV off
   the rail, close to the transistors. OTA1 reaches its output limit (0.46 to 1.34 V)
   during the cycle, and out2 swings -191 to +157 mV.

   A second look, on the committed cells with the quantizer's schematic, traced 60
   decisions at 1.70 V. Each followed the sign of in2 - vcm averaged from the clock edge to
   the decision, so the comparator has no hysteresis there. The kick of the comparator
   that resets and the one that samples on the same edge leaves in2 7 to 9 mV low during
   every decision, a fixed offset. On copies of the deck, an ideal comparator that samples
   at the clock edge cut the 16-sample means from 31.6 to 3.8 mV rms (runs of 9), and an
   ideal OTA1 with it gave 1.7 mV rms (runs of 6), close to the behavioural loop. Ideal
   buffers on the real comparators' inputs, or between their latches and the fbpaths, did
   not help, and neither did a stronger SR latch. An ideal OTA1 limited to its real output
   current brought the degradation back. S dips 47 mV after the first 1 that follows a run
   of 0s and recovers at about 5 mV/ns. The real comparator and OTA1's large-signal
   response to the window edges are the two factors found, and the mechanism by which the
   comparator degrades the loop is not found.
