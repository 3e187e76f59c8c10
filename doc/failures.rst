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

Window overlap at the switches (open)
   The far end of Rf carries about 160 fF of switch junctions and dump channel, not the
   15 fF that the budget assumed, because the reference switches are wide enough to hold their
   resistance spread within 23 Ohm. The far-end current therefore stays above 1 % of its
   on-value for 0.25 to 0.4 ns after the reference gate opens, and a 120 ps gap at the
   phase generator becomes an overlap of 80 to 270 ps at the switches. S also moves by
   about 40 mV at each window edge (the step divided by OTA1's gm and feedback factor),
   which keeps the dump current above 1 % and lowers the window charge. The windows row
   stays pending.

Benches
-------

Simulation time
   A dc_track run first took over 30 minutes of CPU with eight runs at once and timed
   out. The circuit has about 650 MOSFETs, of which the phase generator holds 250 and the
   four fbpaths 232, and each time point needs about six Newton iterations. The settling
   time was cut from 400 to 200 ns (the integrators start at VCM) and reltol relaxed to
   3e-3, which moved the 1.50 V result by 1.4 mV in a side-by-side run at tt. A run now
   takes 16 to 22 minutes, still far above its 3-minute budget. A looser trtol of 20
   halved the time again but moved the same result by 5 mV, so it was not used.

Droop run voided (open)
   d_cosim prints 'time reversal in Icarus Shim VPI' each time ngspice rejects a time step
   after the decimator has advanced, and signoff voids a run with any such error. A trial
   of the same deck with the Verilator back end (the wrapper built by ngspice vlnggen)
   reported the same 56 events as messages, with no error, and gave the same words
   (6.4 mV). The droop row stays pending until the co-simulation runs without errors.
