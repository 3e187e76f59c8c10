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

OTA1 current-source noise at fixed headroom
   OTA1's top sources and mirror sinks sit at the edge of saturation at ff_1v89_100c
   (0.20 and 0.27 V across them), so a lower gm/ID for them would cost output swing. The
   pair current was doubled to 310 uA a side and the output branch cut to 80 uA, which
   took the current sources' noise from 36.7 to 24.0 uV at tt (28.6 uV at ff).

OTA1 noise at twice the pair's gm
   With the pair at 620 uA a side (W = 180 um) and the top sources at 700 uA, the noise
   estimate fell from 63.9 to 54.2 uV at ff_1v89_100c, and pm_int1 fell from 79.6 to
   61.5 degrees at ss_1v71_0c, because the pair doubles the capacitance at S and the
   crossover moves up to about 290 MHz. With the C1 and C2 banks the model's SQNR read 59.5,
   59.9 and 60.0 dB at tt, ss and ff, 0.3 to 0.9 dB below the old OTA1's with the banks (which
   had R3 and R4 at their first widths), and the droop step read 20.5 mV. The pair was also
   too large for the planted input-pair fault: at a tenth of its width (18 um) the offset
   sigma read 2.97 mV, under the 3 mV row. The change was tried only with the banks, which
   are not in the loop, so OTA1 keeps its 90 um pair.

OTA1 at twice the pair's gm in the fixed loop
   With fixed C1 and C2, a 180 um pair at 620 uA a side and 300 um top sources met the
   noise budget (54.3 uV at ff_1v89_100c), but the model's SNDR at ss_1v71_0c fell from
   58.06 to 57.49 dB and the droop step rose from 8.29 to 19.8 mV, the words at 1.70 V
   alternating between about -19 and +20 mV. Neither an output capacitor that put OTA1's
   crossover back at 220 MHz (17.8 mV) nor a 0.42 um pair with less gate capacitance at S
   (57.92 dB, 17.1 mV) brought them back, and a pair at 1.5 times the gm read 57.29 to
   57.80 dB at ss. OTA1 keeps its 90 um pair. With the 180 um pair the planted input-pair
   fault must narrow both devices (10 um gave 4.2 to 4.3 mV of sigma), because one device
   at 18 um shifts the offset by about 220 mV but leaves a sigma of 1.74 mV.

OTA1 top sources at a gm/ID of 5
   With the pair at 620 uA a side, 150 um top sources (a gm/ID near 5) need about 0.35 V
   across them to stay saturated. At the landed cascode bias they had 0.28 V, and their
   current fell to 640 to 650 uA, which left 17 to 34 uA in each output branch, less than
   the 41 uA a branch needs for the 82 uA that the output carries at the span ends. With
   0.34 to 0.41 V across them the branches carried 44 to 72 uA, but OTA1's gain at 1.3 V at
   ss fell to 34 to 37 dB, below the 40 dB the output needs. The loop was run with 300 um
   sources (a gm/ID of about 7) and 0.28 V across them at ss, which kept 48 dB at 1.3 V.

Summing-node capacitance in the model
   The fitted amplifier gain is the loop gain over the network's transfer, measured with
   about 450 fF at S and 150 to 255 fF at S2. A model network without those capacitances
   overstated the loop gain at high frequency. The loop deck's network transfers now give
   each node's capacitance, and the model carries it.

Amplifier response seen by the windows
   The model took each amplifier's response as the loop deck's loop gain over the network's
   transfer to its summing node, which also counts the amplifier's reverse path. The
   windows drive that node with a current, and at ff_1v89_100c OTA1 answered it 5.1 dB
   lower and 16 degrees later at 50 MHz (4.4 dB and 8 degrees at tt). With the clocks
   matched the transistors' word was 1.4 to 1.7 times the model's at ff and the replay error
   34 to 43 %. Most of the lag was OTA1's mirror pole near 14 MHz at ff. The loop deck now
   takes each amplifier's response from a current into its summing node, and OTA1's mirror
   sinks are 47.4 x 4 um in place of 71.1 x 6 um, which raises the pole about 2.25 times
   with pm1 at 65.7 degrees at ss. Review copies of the dc_track deck at ff with those sinks
   read the word at 1.85 mV against 3.44 mV, pooled over 1.65 to 1.95 V.

Amplifier fit in a local minimum
   Fixed starting points left OTA2's fit at ff in a poor minimum (1.38 dB, 9.0 degrees).
   Each shape is now grown from the best fit with one pole fewer, at its worst point,
   plus three seeded random starts, which gave 0.22 dB and 1.36 degrees.

Zeros at half impedance
   With the array at half impedance and R2 C1 at 1.8 T, the single-pole model read 57.8 dB
   at ss, and 1.45 T met it but left the droop step at 11.5 mV, so 1.6 T was taken. With
   the fitted amplifiers the same 1.6 T gave 57.6 dB at ff, where the zeros fall with the
   RC products, and a sweep over the three corners at once put R2 C1 back at 1.8 T with
   R4 C2 at 1.2 T (58.0 to 59.6 dB, droop 7.6 mV).

Switch capacitance at mid
   With one low-threshold transmission gate per bank unit (pfet 0.84 um), the banks put
   322 fF on the node between R2 and C1 and 89 fF between R4 and C2 at code 13 at tt,
   mostly the channels' gate capacitance of the on units. The model's SNDR at tt fell from
   59.84 to 58.98 dB and the droop step rose from 8.29 to 9.78 mV. The model without the
   switches' capacitance read 60.6 dB of SQNR against 59.8. A 0.42 um pfet took a third off
   both nodes and raised the model's SNDR to 59.26 dB at tt and 60.48 dB at ss, but its
   resistance (16 kOhm at 1.3 V at tt against 8 kOhm) took the droop step to 27.3 mV,
   which the model, without the switches' resistance, does not show. The 0.84 um pfet
   was kept.

Regular-threshold bank switches
   A transmission gate of nfet_01v8 and pfet_01v8 at 0.15 um has a fraction of the
   low-threshold gate's area, but at ss_1v71_0c with mid at 0.9 V neither device has
   overdrive left once the body effect is counted, and the gate read 231 kOhm (4.6 ns with
   its unit) against 6.9 and 10.5 kOhm at 0.5 and 1.3 V. The bank switch is a native nfet
   at the kit's least length, which keeps 10 kOhm or less over the swing at ss with no pfet
   (the switch table of commit caf68d5, sizing/switch_bank.txt there).

Phase generator
---------------

Comparator clock handover
   The comparator clocks were NOR gates of the Johnson counter's literals, two taken
   straight from the flops and two through an inverter, so a clock's rise and the previous
   clock's fall passed different numbers of stages. The previous clock fell 80 to 192 ps
   before clocks 0 and 1 rose but 118 to 182 ps after clocks 2 and 3 rose, at every corner,
   and the rises came 162 to 504 ps after clk200. Paths 2 and 3 therefore decided under the
   previous comparator's reset. Pooled over 1.65 to 1.95 V at tt, their thresholds on out2
   stood 16 to 19 mV above those of paths 0 and 1, and the word rms was 1.74 times the
   model's. Each clock is now one NOR of its own inverse of clk200 and the ring output of
   the window still open. The four rise from one clock edge through equal gates, 155 to
   243 ps after clk200 and within 1 ps of each other, and each falls with clk200, 2.5 ns
   before the next rises. The thresholds then agree within 0.7 mV at tt and ff. The clock
   gates load the ring outputs, which widens the gap by 30 to 37 ps.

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

Path spread from the closing pull-up
   The 1.5 um pull-up on each window NAND3's closing literal times both the close of one
   window and the opening of the next, and its mismatch gave 0.13 % rms of timing spread
   between paths in the window matching table (phase generator and fbpaths with the
   kit's mismatch, ideal Rf, six seeds). A 6 um pull-up and a window register twice as
   wide bring the table to 0.067 %.

Widening without a target
   Doubling the window drivers or the ring's pass gates and inverters left the timing
   spread where it was, and doubling the hold inverter in W and L raised it from 0.067 to
   0.093 % and cut the window charge by 1 %. Only the devices that the matching table
   shows to set the spread are widened.

Bank switches on transistors
   With C1 and C2 as banks of 3 x 3 um units and one transmission gate per unit, the droop
   step at tt read 10.7 to 25.6 mV over small variants (OTA1 old or doubled, R3 and R4
   at their first or final widths, a static code or the power-up through the tuner), against
   8.29 mV with fixed capacitors, with the words alternating by 10 to 20 mV at 1.70 V. The
   agreement bench at ff read 5.85 mV against 4, the transistors' DC error at 1.80 V having
   risen to 5.75 mV while the model read 0.95 mV, and the replay error 28 %. The model
   carries the switches' capacitance at mid but not their resistance (9.2 kOhm a unit at
   tt), which changes with the node's voltage. Gates four times as wide made mid's
   capacitance too large for the agreement bench's node fit (234 to 767 fF from 30 to
   300 MHz). With one native nfet per bit (0.2 ns or less a unit at ss, 1.6 fF a unit at
   mid) the droop step read 19.3 mV and the agreement 4.96 mV at ff, and with 1 Ohm in
   place of each on switch the droop step still read 17.1 mV. The main tree's fixed
   networks read 27.4 mV in the same deck, which has the tuner inside core_droop and a
   later step, so neither the switches nor the banked networks fail the row there (Droop
   step attempts, attempt 6). Those runs were at reltol 3e-3, whose wrong decisions
   decided the row (Decisions under the relaxed tolerance), and at 1e-3 the banks with the
   native switches meet it (Droop step attempts, attempt 7).

Path spread from the hold's start
   Over the 10 windows samples of 7048c63 at tt the charge part of the path spread was
   0.078 % rms, of which the window widths explained 0.066 % and the far ends' tail charge
   0.079 %, the two partly cancelling. The tail is about 15 % of a window's charge and
   follows the moment at which the hold gate takes the far end after the close, about
   0.02 % per ps. That moment is set where the hold inverter, of 0.225 and 0.45 um2
   devices, senses the skewed inverter's slow edge. That inverter twice as wide and twice
   as long (hold_s = 2), the same drive with four times the area, brought the window
   matching table from 0.073 to 0.063 %, but its gate slowed the edge, the hold started
   later and D rose by 0.9 % (VREFP) and 2.5 % (VREFN) at tt. A skewed inverter pull-down
   of 1.6 um in place of 1.33 um brought D back within 0.8 % and four samples in place of
   six missed the row, but the hold then overlapped the reference gate by 47 ps with
   16 uA at ff, and VREFP and VREFN delivered 2.1 % apart at tt in place of 0.74 %. The
   cells keep the old sizes. A skewed inverter four times the area at the same W/L raised
   the table to 0.089 %.

Ring stack widened for matching
   The window matching table, with the kit's mismatch kept in one stage at a time, put
   0.043 % of its 0.069 % rms in the ring NAND3s, 0.032 % of it in their stacks. The stacks
   twice as wide and twice as long raised the table to 0.078 %, because their gates load the
   window register's literals and the ring's pass gates, and the slower edges carry more of
   the other stages' threshold mismatch. The register and the closing pull-up were widened
   together instead (Path spread attempts, attempt 7).

Droop step after a wider window register
   A window register three times as wide with 9 um closing pull-ups read 0.063 % rms on the
   window matching table against 0.069 %, but on the model bench the charge part did not
   fall, the gap at tt grew by 4.7 ps, and the model's droop step at ss read 10.11 mV
   against 7.91 mV at the old sizes. The old sizes were kept.

Modulator
---------

Start from a railed state
   With no DC path across C1 and C2, the operating point leaves both integrators railed.
   The loop then needed about 1.2 us of decaying long runs of ones and zeros before it
   converted normally. The transient benches now start both integrator outputs and S at
   VCM with .ic, as after a reset, so 400 ns of settling is enough.

Third harmonic at the summing node
   Tone records on transistors carried a third harmonic of -64.5 to -70.8 dBc at tt that
   the model's records, at -80 to -97 dBc, lack. OTA1 returns each window's current through
   C1, so its input takes S about 50 mV from VCM at every window edge, where its transfer
   is 6 to 18 % from linear. S's mean over a sample then follows the signal, and every
   resistor at S passes that on to the band at about 5.9 times. A linear stand-in for OTA1
   removed S's part, while ideal references, C1's and C2's banks without switches and a
   buffer before the comparators did not. It is not fixed: OTA1 at twice its gm lowered
   the harmonic at tt to -70.6 to -78.2 dBc but took pm1 at ss to 53 degrees (Tone record
   attempts).

Comparator and feedback paths
-----------------------------

Comparator hysteresis
   The NAND SR latch loaded the two StrongARM outputs unequally, depending on the state it
   held, so the comparator kept its old decision for inputs up to 10 mV. Equal inverters
   between the StrongARM outputs and the latch removed it.

Comparator wire load
   On the schematic the comparator resolved 1 mV in 0.77 ns at ss_1v71_0c, but on the
   extracted quantizer it took 2.03 ns, because every inner comparator net carries 14 to
   18 fF of wire and the q and qb straps about 30 fF. Four output drivers from the inverter
   chain, a 12 um pair and a larger latch give 0.74 to 0.88 ns at ss, with the NAND SR
   latch behind the drivers holding the bits.

Kickback through the delay deck's source
   The 12 um pair pulls in2 down by 15 to 20 mV at each sampling edge through the delay
   deck's 500 Ohm, which acts as an offset toward bit 0 and slows bit-1 decisions near
   25 mV, so paths 2 and 3 fit 60 to 75 ps per e-fold against 48 to 52 ps for paths 0 and
   1 at ss. Clocked MOS capacitors on the inputs cured it on the schematic but not on the
   extracted layout and cost 2.4 degrees of pm2, and moving the input tracks made paths 2
   and 3 worse, so neither was kept.

Keeper in place of the SR latch
   With the output drivers in place, a keeper of two small inverters in place of the NAND
   SR latch resolved 1 mV in 0.80 ns at ss with 16 fewer MOSFETs, but the droop row read
   12.5 mV and the model's SNDR 57.9 dB at ss. The NAND SR latch was kept.

Hold overlap at the VREFN opening
   The hold signal crossed mid-swing about 65 ps after the window signal, while the VREFN
   enable crossed 9 ps after it, because the complementary window line leads by about
   40 ps. The hold gate and the VREFN gate then both conducted for 68 ps with 22.8 uA on
   the schematic at tt. The VREFN enable and its complement take the hold input as a
   third input, and no path's hold overlaps its VREFN gate at any corner. At the VREFP
   close the phase generator's skewed inverter restarts the hold up to 50 ps early at ff
   (5.2 uA), which the feedback path cannot delay without a driver of its own.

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

Comparator delay over its budget
   The comparator's sizing gave 0.75 ns from clock to the SR latch output for 1 mV at
   ss_1v71_0c on its own bench, but in the quantizer, with the fbpath gates and the
   extracted wiring on its outputs, the delay deck of the model bench measures 2.04 ns
   to bit 0 and 1.30 ns to bit 1 at 100 mV there (1.49 and 0.96 ns at tt). With 74 to
   86 ps of regeneration per e-fold, decisions on less than about 0.3 mV land after their
   window opens at ss_1v71_0c. Bit 0 is the slower edge, which points at the SR latch's
   pull-down into the fbpath gate load. A buffer between the latch and the fbpath, or a
   stronger latch, is the fix. Output drivers from the inverter chain, with the NAND SR latch
   behind them as the keeper, were made later (Margin and budget attempts, Comparator delay).

Path resistance left out of the path spread
   The windows bench took each window's charge as the far end's voltage over the
   replica's Rf, so a path's own Rf mismatch reached the path spread only through the
   reference gate's share of the divider, and the row read 0.003 to 0.129 % where the
   paths differed by up to 0.21 %. The bench now divides each path's charge by its own
   Rf, measured as the far end's drop over the pin current in the middle of the window.

RC tuner
--------

Threshold set for another unit resistance
   The 17 of 27 tap was derived from a unit of 1.693 kOhm, but the unit measures
   1.659 kOhm at tt_1v80_27c on the sign-off models, so the replica's 100 units give
   19.75 ns and not 20.15 ns. The tuner found code 14 or 15 at tt. The divider now has its
   tap 14 of 22 positions above VREFN (0.6364 of the span, 19.77 ns). Trimming the
   replica's fixed part instead would have shifted the code by a constant, which the
   tuner's step does not follow at ss and ff.

Charge left behind the charge switch
   After the charge switch lets go, the charge on rtop (about 80 fF of PMOS junction and
   overlap) and in the replica resistor's body reaches the replica within a few ns, about
   15 mV at the threshold. With the comparator clocked on the strobe edge the replica was
   still moving at the decision (5 mV/ns at ss). The comparator's clock now follows the
   strobe by about 8 ns, and the overlap dummy on rtop was removed because its own
   capacitance added more than its charge cancelled (6 mV). The rest is taken by the fixed
   part of the replica, together with the load of the comparator's input gate.

Kickback against a heavier tap
   With the divider made of 5.73 um units the tap carried about 3.2 pF at 1 GHz against
   the replica's 2.3 pF, because the divider's body capacitance sits on the tap through
   400 Ohm segments. The common kickback of the 32 um2 pair then left a 5 mV offset. The
   divider is now made of 1.41 x 6.9 um units, three in parallel, and the tap reads 2.28 pF
   at 1 GHz.

Latch mismatch behind a long pair
   A 16 x 2 um pair gave the tuner's StrongARM 0.96 mV of offset sigma and a 32 x 2 um pair
   0.91 mV, against 0.61 and 0.43 mV for the pairs alone, because at L = 2 um the pair's
   gain left the latch's mismatch in front. A 64 x 1 um pair of the same area reads
   0.73 mV over 20 instances (sizing/match_strongarm.txt).

Off units shrink the code step
   An off bank unit still adds its switch's junction in series, 2.3 % of a unit with
   0.5 um of NMOS per unit. The replica's code step was then 2.3 % smaller than the loop's
   ideal step, which spread the tuner's error from ss to ff by about 0.3 code. The switches
   are now 0.25 um a unit (1.2 %, 60 ps with their units at tt).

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

Comparator drawn off its own symmetry
   With both inputs driven through 5 Ohm, so that the clock's kick moved neither, the
   extracted comparator decided 8 to 11 mV above VCM at tt and ss while its schematic decided
   within 2 mV of it (threshold copies of the delay deck on the extracted quantizer of
   5551ced, in2 on a slow ramp). Its row had both latch nmos left of the input pair and
   tracks in the order of their names, so the pair's drains carried 16.7 and 15.2 fF of
   wiring, o1 2.0 fF to in2 against 0.4 fF from o2 to VCM, and o2 1.4 fF to x1 against
   0.3 fF from o1 to x2. The comparator is now drawn as a mirror image about its tail: each
   finger of the right half is turned as its twin in the left half, twin nets that stay
   apart share a track level, the pair's drains run nearest the devices, and each of o1 and
   o2 lies between its twin and the other side's output. The drains carry 10.1 and 10.2 fF,
   o1 and o2 18.4 and 19.3 fF, o1 0.09 fF to in2, and the comparator decides within 1.4 mV
   of VCM at tt, ss and ff in the same copies, and 13 to 25 mV above it from ss to ff with
   in2 driven through 500 Ohm.

Drain-source coupling of the reference gates (open)
   On the extracted quantizer every far-end swing after a window couples into that path's
   own reference pins through the reference gates' drain-source capacitance (6.5 fF to
   VREFP and 2.1 fF to VREFN, about 0.18 fF per um of gate width inside the finger). A
   0.5 V swing in 0.4 ns is about 8 uA against a 1 % threshold of 0.26 uA, so the windows
   read about 6.2 ns wide and windows_drawn reads -1047 to -1422 ps at the three corners.

Benches
-------

Branch sweep under the sign-off's ngspice behaviour
   The branch deck swept OTA1's input by a DC sweep, which took 4 s when run by hand and 60
   to 70 s in every signoff run (model bench of d1d24bf at each corner and sample). Sign-off
   starts ngspice with ngbehavior=hsa, under which each point of this sweep fell back to
   dynamic gmin stepping (178 of 201 points). The deck now ramps the input over 400 us in a
   transient, slow against the DC paths across C1 and C2, and linearizes it onto the 2 mV
   grid, in about 3 s. The branch curves moved by at most 0.27 uA of 161 uA (0.17 %) and the
   slopes at zero by 0.02 %, within the simulator's relative tolerance.

Path balance from bit means
   A path's bit mean over one run carries the loop's noise at fs/4 and fs/2, and the ideal
   loop at 1.80 V settles into a period-four pattern whose paths read 1, 1, 0 and 0, so the
   bit means say little about the paths' thresholds. The agreement bench finds each path's
   threshold on out2 from its decisions at the three rails, read 0.3 ns ahead of the clock,
   and prints the bit means as information only.

Comparator delay read beside the threshold
   The delay deck drove in2 through 500 Ohm while VCM has 5 Ohm, so each comparator's
   clock kicked in2 alone and moved the threshold of the extracted comparator to 22 to
   44 mV above VCM from ss to ff, 8 to 11 mV of it from its layout (above). With the matched
   clocks the deck's 25 mV sample at ss lay within a millivolt of the threshold and took
   0.81 ns, and the law, whose overdrive is in2 less VCM, read it as slow regeneration:
   1.10 ns for 1 mV against 0.8. The deck now drives in2 through 5 Ohm, as VCM is driven,
   so that the overdrive is the one at the comparator's inputs, and every sample of every
   path flips at every corner. The loop's own threshold on out2, with the kick through
   out2's impedance, is printed by the agreement bench.

Tone record at bin 1
   With the tone on bin 1 of a 2048-sample record, its negative-frequency image also falls
   into bin 0, and the two add there by the tone's phase. Signal bins 0 to 2 then moved the
   SNDR by 0 to 2.5 dB with the phase alone (-0.79 dB at 0 degrees, +1.76 dB at 90 degrees
   on the model's records at tt). The tone post script takes bin 0 as the mirror of bin 2,
   so the figure no longer depends on the phase.

Short records of the variant
   A 256-sample record of the variant's tone ends the OSR 128 band at bin 1, so it holds no
   noise bin and benches/tone8_post.py refuses it. That record served only to time the deck
   (384 CPU-seconds for 0.74 us, so about 45 CPU-minutes for 2048 samples). The shortest
   record that the post script reads at OSR 128 is 1024 samples, with noise bins 3 and 4.

Deck slots of runs held to one core each
   Two signoff runs of the variant's tone bench, one held to core 2 and one to core 3 by
   taskset, each counted one deck slot from its own affinity and both took the first lock
   file under build/deck_slots, so the second waited for the first without running. Runs of
   one clone that share cores are held to the same set of cores (taskset -c 2,3), which
   gives every run two slots of the same two lock files.

Tone frequency in six digits
   ngspice passes a deck's parameters on in six digits, so a 1024-sample record's tone
   read 195312 Hz in place of 195312.5 Hz and the tone post script, which wanted one cycle
   within 1e-6, refused every short record. It now takes one cycle within 1e-5, about 0.004
   degrees of phase over a record.

Parameters of command benches
   tuned.py wrote a row's parameters ahead of the deck's own .param lines, and ngspice keeps
   the last .param of a name, so --at vref_ohm and --at tolerance left dc_track at its
   defaults once it had become a command bench. A set parameter now replaces the deck's own
   default.

Comparator rows after the clock change
   The dc_track deck read its bits 3.5 ns after each clk200 edge, where the comparator clock
   of the sampling path was high. With clocks 2.5 ns high no clock was high there, and the
   bit mean refused every row. The rows are now taken 2.5 ns after the edge, 2.3 ns after
   the clock's rise.

Simulation time
   A dc_track run of the first circuit took 16 to 22 minutes (about 650 MOSFETs, six
   Newton iterations a time point). KLU, 200 ns of settling with 1 us of sinc-cubed
   weighting, and a core of 398 MOSFETs (phase generator 250 to 163, each fbpath 58 to 22)
   brought it to about 3 minutes with the extracted quantizer. reltol was relaxed to
   3e-3, which moved the 1.65 V estimate by 0.7 mV against 1e-3, but see the next entry.

Decisions under the relaxed tolerance
   At reltol 3e-3 the solver took steps of up to a few hundred picoseconds across each
   comparator clock edge and the StrongARM's regeneration, so the latch took a decision
   that the inputs did not give. In a 1 us dc_track run at 1.70 V on the extracted
   quantizer, 20.6 % of the decisions with out2 more than 5 mV from VCM had the wrong sign
   (34 and 44 % in paths 0 and 1, none in paths 2 and 3), out2 swung 36.5 mV rms against
   19.4 mV in the model, and the bits carried a 9 to 12 MHz cycle that the model does not
   have. The droop bench then depended on the step's phase. With the step at 430, 440,
   450, 460 and 470 ns the row read 21.0, 24.2, 8.3, 6.3 and 16.6 mV, and the words from
   500 ns after the step were 12.1 mV rms with a worst of 37.6 mV. At reltol 2e-3 the wrong
   share was 1.7 %, with the step capped at 100 ps 2.4 %, at 1.5e-3 and at 1e-3 none above
   5 mV, and the run took 5 to 25 % longer. The transient decks of the whole modulator now
   run at ngspice's default of 1e-3. The same five droop runs then read 6.58, 8.77, 4.13,
   8.53 and 7.55 mV, with the words 4.1 mV rms (worst 8.8 mV) against 1.8 mV rms in the
   model. Copies of the dc_track and droop decks with out2, S and the comparator clocks
   saved, at tt_1v80_27c.

Window gap on the pin currents
   On the extracted quantizer each reference pin carries the off gates' drain-source
   current while its far end swings back to VCM, so the windows read about 5.7 ns wide on
   the pin currents and the gap read -677 to -1066 ps, although the gates never conduct
   together. The windows are now taken from the gates' channel currents, whose devices
   the bench finds by their terminals in the netlist of each run.

Channel current through zero at the close
   The saved channel current of a gate is a magnitude, and the gate's own edge pushes the
   far end past the reference just before the channel shuts, so the current dips through
   zero and split each window in two. Dips shorter than 20 ps are bridged, and any
   conduction outside the windows fails the bench.

Rf read while its body settles
   Each path's Rf was the median of far end over pin current across the window's middle
   half, where the resistor's body capacitance is still charging (the ratio is 0.955 at a
   quarter of the window). The reading then followed the window edges and raised the path
   spread from 0.022 to 0.054 % with conduction windows. Rf is taken over 55 to 90 % of
   the window.

Plot names in the loop deck
   The trim adds an operating point, and ngspice numbers every plot in one count, so the
   fixed names ac1 to ac4 pointed at the wrong sweeps ('no such function as ac1.v'). The
   deck takes each sweep's plot name as it is made.

Comparator kickback in the replay
   At each comparator clock's rise the previous comparator's reset and this one's clock
   kick out2 by about 10 mV for about 0.5 ns. Read at the clock edge, the replay differed
   by about 21 % at tt. Both the transistors' out2 and the model's are now read 0.3 ns
   ahead of the edge.

Rail trim at half impedance
   A trim step sized by Rin alone removed only 27 % of the DC current into S at ff,
   because OTA1's finite gain lets S move and the array at S takes the rest, and the noise
   and loop decks gave no figure with out2 at 1.35 to 1.40 V. Both decks take the trim's
   slope from a second operating point 1 mV up.

Whole run over its CPU budget
   With the comparators' output drivers and the feedback gates doubled for the
   half-impedance array, the extracted quantizer grew from 244 to 448 MOSFETs, because the
   layout split every device into fingers of at most 4 um, and a whole run took
   179.7 CPU-minutes against 150. Fingers of up to 8 um give 300 MOSFETs, a smaller
   quantizer with shorter inner wires, and the same rows.

Decks side by side crowding the machine
   With the model and agreement benches running their decks side by side and signoff's
   pool of eight benches beside them, the whole run of ad26a86 (.ci/run on a clean clone)
   held up to about 40 ngspice runs on 8 cores. The droop deck, which signoff runs on its
   own, had 60 % of a core and took 34 minutes, the agreement's runs took 31 CPU-minutes a
   corner against 27 one deck at a time, and the whole run took 312.1 CPU-minutes and 51.6
   minutes. The decks that benches start now each hold one of a run's core slots, a lock
   file a core less one, so that signoff's own decks keep a core.

Benches waiting on their own ended decks
   In the next whole run the slots were freed when a bench reaped its deck. A model bench
   that had started its windows and delay decks then waited for a third slot while both
   had ended, so the benches held all seven slots with ended runs and two ngspice runs
   were left running after 15 minutes. The run was stopped. ngspice now holds its slot's
   lock file itself, so the slot frees when the run ends, and a test starts a second deck
   on a single slot before the first is reaped.

Bench time-outs that counted the wait for a core slot
   In the whole run of 2241d71, with the same benches as that of f6bf0ba, the model bench at
   ss_1v71_0c waited 8 minutes for a slot for its tuner deck, while the dc_track runs held
   them, and was stopped at its 20 minutes with its loop and noise decks not yet started,
   so every model row at ss had no figure and core_droop failed. A bench's minutes count
   its decks' waits, which the slots' first-come order does not bound, so the command
   benches now have 60 minutes (the agreement 90), and a machine of two cores keeps both
   slots.

Path spread over unequal frames
   The 166 ns windows deck counted five windows of path 0 and six of each other path, each
   path over its own repeats of the forced frames, while a window's Rf reading moves from
   1.000 of the replica in 0000 and 1111 frames to 1.003 to 1.012 in 0101 and 1010 frames.
   The paths' mean Rf therefore differed with no mismatch, and path_spread_rf_pct read
   0.082, 0.093 and 0.043 % at tt, ss and ff. The deck now ends at 131 ns, and the post
   script places every window in the clk200 period of its bit and takes each path over
   exactly one window of each of the four counted frames. path_spread_rf_pct then reads
   0.022, 0.017 and 0.010 %, and the same post script on the 166 ns deck's records gives
   the 131 ns deck's gaps, D, tails and holds, and its spreads to 0.002 %. The path spread
   moved with the measurement, from 0.030 to 0.142 % over the 10 samples to 0.026 to 0.174
   %, and the model's SQNR at tt from 62.21 to 61.51 dB. The row stays pending.

Wide fingers far from their tap
   The fbpath was redrawn with fewer, wider fingers to cut the extracted quantizer's device
   count. With the hold gate's NMOS merged into a 16 um finger, DRC failed LU.2, because
   the far end of its diffusion lay more than 15 um from the single tap strip above it. The
   NMOS fingers were held to 14 um, which was DRC and LVS clean, but every wider layout
   moved the window figures by more than their scatter (Run-time attempts, attempt 8), so
   the quantizer keeps its fingers of up to 8 um.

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

Loop limit cycle
   The transistor loop's bits at 1.70 V came in a period of about 15 samples, with runs of
   9 to 15 equal bits, where the behavioural loop gives at most 5, and the droop row read
   7.76 to 34.5 mV over the versions of the feedback paths. OTA1 reached its output limit
   (0.46 to 1.34 V) during the cycle and out2 swung -191 to +157 mV. The cycle stayed with
   reltol at 1e-4 and with the step capped at 20 ps, so it was not numerical. Earlier
   looks ruled out comparator hysteresis and kickback (ideal buffers on the comparators'
   inputs and outputs did not help) and found that an ideal comparator, and with it an
   ideal OTA1, brought the bits close to the behavioural loop.

   The cause is excess loop delay. After each bit change the OTA1 summing node S moves by
   about 48 mV and takes several nanoseconds to recover, and out1 reaches the step that
   the R2 zero should give only after 2 to 5 ns. The amplifier's transconductance is
   2.6 mS up to a few MHz but 1.0 mS from 100 MHz on, because the mirror sinks (L = 6 um)
   put the mirror pole near 20 MHz, so part of every current step reaches the output
   through the slow mirror. With the crossovers of both loops, the lag of Rf and the
   gating delay, the loop acts as if its feedback came 2.5 to 3.5 ns later than the
   behavioural loop assumed. Shifting every window of the behavioural loop by 2.5 ns at
   the old zeros (R2 C1 = 1.3 T, R4 C2 = 0.7 T) gives runs of 14, word errors of 28 mV
   and out1 at about 0.45 V from VCM, as in the transistors, and its SQNR falls from 64.3
   to 51.3 dB.

   Faster mirror sinks (19 x 1 um with 0.5 to 1 kOhm of degeneration, 48 x 3 um and
   60 x 3.5 um) flattened the transconductance to 100 MHz and more, but moved the mirror
   doublet next to the crossover. The second loop's phase margin fell to 18 to 40 degrees
   when both amplifiers changed, and with OTA1 alone changed the droop deck showed bursts
   of 100 to 150 mV in the words. The zeros were moved instead. At R2 C1 = 1.8 T and
   R4 C2 = 1.2 T, with the lead time constants kept near 0.48 and 1.4 ns, the runs at
   1.70 V on the transistors with the extracted quantizer are at most 6 equal bits, the
   words from 1 us after the step stay within 7.9 mV of the rail pin, and the droop row
   reads 7.9 mV. The attempts are recorded in Droop step attempts.

DC path across C2 with R3 halved
   With R3 at 50 kOhm the bench-only 1 MOhm path across C2 doubled the DC gain from out1's
   offset to out2, and the noise deck at ff gave no figure with out2 at 1.40 V. The
   path across C2 is 0.5 MOhm in the noise and loop decks, which keeps the gain and the
   pole it makes with C2 as before.

First decision in the running modulator
   In the droop bench, which powers up through the tuner with the modulator running, the
   tuner ended at code 16 in 3 of 7 runs of nearly the same cells, although its first
   comparison had 18 to 21 mV of margin, and the same deck with a few more saved nodes gave
   code 13. Around the comparator's clock the replica less the tap swung from -229 to -19 mV:
   the kickback lands on both inputs alike, but the tap recovers through the divider within
   a few ns while the floating replica holds it, so the difference moves while the
   StrongARM resolves. The tune bench's decision deck reproduces the motion at a static
   code. It starts the charge early or late, so that the replica ends a few mV either side
   of the tap, and finds the replica less threshold at which the comparison turns. With the
   tap on the divider, the replica less tap fell by 63, 49 and 74 mV at tt, ss and ff
   between the comparator's clock and the replica's reset, and by 2.0, 3.7 and 1.9 mV
   before the first output rose. The decision error at the tuned code was +0.48, +0.51 and
   +0.45 mV.

   The tap is now held on its own capacitor. A PMOS switch from the divider, with a
   half-width dummy for its channel charge, opens 1.2 to 3.8 ns before the comparator's
   clock rises and closes 2 to 6 ns after it falls. Its control is an inverter of high trip
   point on the strobe's RC, which trips before the clock's chain on the way down and after
   it on the way up, in a NOR with the clock. While the tap tracked, the StrongARM's
   floating tail carried the replica's rise into the tap by about 1 mV, which the switch
   then held, so the tail is pulled to VDDA in reset. The replica then ended 2 mV (0.45 % of
   the product) higher, because the pair no longer loads it through the tail, and the
   replica and the tap each have half a unit more. The tap's fixed part is one unit larger
   than the replica's, which also carries its reset switch and the near end of its resistor
   through the kickback. The divider has six units a position, so that the tap settles
   through the switch within the two frames after a comparison. The replica less tap now
   moves by -1.0 to +7.5 mV from the clock to the reset, and by +1.0 to +2.2 mV before the
   first output rises, as the replica's resistor hands over its charge. The decision error
   is +0.18, +0.19 and +0.38 mV at tt, ss and ff, against 2.2 mV (0.5 % of the product) for
   kickback, and -1.17 to +1.41 mV over the 10 mismatch samples at tt with the comparator's
   offset. At codes 0, 16 and 31 it lies between -0.11 and +1.00 mV, the largest at ff on
   code 0, where the tap is held 0.69 mV high. The tune bench finds codes 13, 1 and 30 as before, and 13 in every sample.

   Beside the running modulator with the droop bench's 5 ns step, the held tap still gave
   codes 16, 2 and 29 at tt, ss and ff, while the cell before the change gave 13 at tt. The
   solver crossed the comparator's clock edge and its decision in one step of about 0.35 ns,
   and the StrongARM's outputs no longer followed its inputs. The decision is then
   numerical, so every deck that powers up through the tuner must keep its steps within
   50 ps. With that limit (``make run-tune-modulator`` of 6849898, beside the fixed loop) the tuner beside the modulator found
   13 and 30 at tt and ff, as alone. At ss it found 0 against 1, because the last comparison had
   +0.65 mV of margin alone and -0.53 mV beside the modulator, whose reference currents
   move the comparison by about 1 mV. The ss products lie between those codes (code 0.6).

Tuner inside the banked core
   With the tuner inside core_droop and its code on the loop's banks, the droop deck's first
   power-up ended at code 31 at tt_1v80_27c and the droop step read 10.27 mV. Every code pin
   sat at 1.00 V from the start. The deck selects between the tuner's code and a static one
   in a b source, and numparam read the conditional inside the b source's expression as its
   first branch alone, so each pin carried the constant 1 and the replica's and the loop's
   bank switches were all half on. The selection is now made in .param lines, and a
   one-line deck showed both forms against a pulse. The same power-up then found code 13,
   and the droop step read 9.50 mV, with the words from 300 ns after the step 5.6 mV rms
   (``signoff sim`` in a work tree at tt_1v80_27c, extracted quantizer).

Tune target after a change of R4
   The tune bench holds each product against a typical-corner target written in
   benches/tune.py. With R4 C2 moved from 1.2 T to 0.9 T (SNDR margin attempt 7) the bench
   read a residual of -25.4 % at tt, because its R4 C2 target was still the landed
   6.0297 ns. The target is now the product that the bench's own passives deck reads at tt
   and code 13, 4.4997 ns, and the R4 C2 residual reads -0.001, 0.52 and 0.26 % at tt, ss
   and ff (``signoff sim`` with ``--samples 0``).

Eight-path variant
------------------

Amplifiers at twice the current
   ota and ota2 at twice their current and widths, with the same gm/ID and lengths and
   their mirrors at l = 2, read pm1 29 degrees and pm2 19 degrees at tt in the variant's
   loop deck. Widening a device with its current keeps every internal pole, so the fold
   poles stayed near 300 MHz under a crossover of 310 to 365 MHz. The cascodes now carry a
   larger share of the current at a higher ft, OTA2's top sources are shorter and OTA2's
   pair is smaller.

Short top sources on a long diode
   OTA2's top sources at l = 0.5, biased from today's diode at l = 1, ran 922 uA against
   780 uA and sat in triode. The cascode current, which is their difference with the pair's,
   swung to 480 uA at ff, took the sinks into triode and left gain2 at 33 to 35 dB. Each
   diode is now drawn at its top sources' own length and current density, with 0.4 V on its
   replica resistor.

Mirror sinks against flicker noise
   OTA1's mirror sinks at l = 2 put its mirror pole at 4.4 times today's, but their flicker
   took the .noise estimate to 73.3 uV at tt. A sink's flicker current goes as I / L^2, so
   the sinks are at l = 3, which keeps the pole about twice today's and reads 70.2 uV.

Fast second mirror
   With OTA2's sinks at l = 1 its fast mirror delivered its half of the current at full
   gain, which took the second loop's crossover to 517 MHz and pm2 to 31 degrees. pm2 then
   stayed near 52 degrees whatever OTA2's gm, held by a right-half-plane zero through C2 and
   its lead. The sinks are at l = 2, and a smaller pair (w 24, then 16, then 12) raised pm2
   at ss from 54.7 to 57.8 and 61.6 degrees.

Lead capacitors halved
   The first leads, 3 units across R2 and 8 across R4 (the four-path leads halved), read
   pm1 60 degrees and pm2 53.5 degrees at ss. They are 5 and 16 units, 0.25 and 0.97 ns with
   their resistors at tt.

Second amplifier's pole off the table
   The fit to ota2_8's loaded response at tt took four poles and three zeros, one pole at
   9.3e18 MHz, and the model bench stopped on that figure's range. The path from S2 to out2
   through C2 and the lead leaves the response with as many zeros as poles within the table,
   so one pole runs off. The fit now holds such a pole at 100 GHz, where it moves the phase
   at 1 GHz by 0.6 degrees, and the four-path fits of the last whole run are unchanged.

Floating bias pin in the start-up deck
   A first start-up deck of the variant ignored the counter's .ic: its nodes sat at 1.74 V
   and one at 194 V, and the supply read hundreds of amperes at the operating point. The
   bench sources' ibias pin was left open, a 20 uA source into a floating node, which made
   the operating point singular. The deck sinks ibias in 10 kOhm, and its post script fails
   a run whose counter does not read its .ic state before the first edge.

Sixteen phase generators in one deck
   Sixteen instances of phasegen8, one for each counter state, ran over 25 CPU-minutes at tt
   without finishing, because every instance's edges set the common time step. The deck
   runs one phase generator in a control loop over the sixteen states, about 3.3 s of
   analysis a state.

Window charge at 2.5 ns
   The first phase generator of the variant, with today's ring input at l = 0.6, gave
   windows of 2.15 ns with a 265 ps gap at tt and a window charge D of 0.938 (windows deck of
   the model bench), so D Rin / Rf read 0.804 against 5/6 and the full scale was 3.5 % low.
   The gap costs twice its share of a 2.5 ns sample. With the ring input at l = 0.3 the gap
   is 169 ps and D is 0.9722 at tt, 0.9701 at ss and 0.9732 at ff. At l = 0.15 D read 0.993.

Parameterised decimator
   A paths parameter on the four-path decimator left its logic and its bench vectors
   unchanged but moved that core's flow, setup slack 0.098 to 0.119 ns and hold slack 0.128
   to 0.119 ns. Yosys and ABC follow how the module is elaborated, not only its logic. The
   variant's decimator is a module of its own and the four-path file is unchanged.

Reset input on the variant's flow
   The first variant flow missed setup by 0.025 ns on the rst_n input path through the
   decimator's clear, the same path that is worst in the four-path flow with about 0.1 ns
   of margin. The closed-form eight-step integrator of decimator8 meets it by 0.107 ns.

Planted fault that stopped the bench
   Both retimed halves on retime0 leave retime1 unused, so Verilator's lint stops the bench
   instead of the bench counting failures, and a crash is not a catch. The planted fault
   swaps the two halves into the decimator, and the other slip is an Icarus test case.

OTA2_8's offset from its input pair
   ota2_8 read 4.46 mV sigma over 30 samples. Enlarging one group of devices at a time on the
   offset bench showed that the lvt input pair gave about 3.5 mV of it and the top sources
   about 2.9 mV, so lengthening the top sources alone could not reach 3 mV. With the pair at
   w 18 l 1 and the top sources at w 128 l 1 it reads 2.74 mV, and pm2 56.7, 57.4 and
   58.7 degrees at tt, ss and ff. Top sources at l 2 (w 230) added drain capacitance at the
   fold and took pm2 to 52 degrees at ss, and a pair of w 24 l 1 read 52.2 degrees at tt.

Hold and reference gates on together in the variant
   At a VREFP opening the hold's nmos drive d came from a 1.5 um inverter into about 100 fF
   and fell 75 ps after the VREFP gate made at ff, with 31 uA through the hold's nmos half.
   Speeding d alone opened VREFN earlier too, since its enable waits for d, and D at VREFN
   rose 3.7 %, and a faster make of the hold at the window's close took D down 6 %, because
   D follows the hold's make through the far end's tail. wb now comes from a NAND2 of the
   window and the sensed hold drive, so the VREFN gate and the VREFP gate's nmos half make
   only after the hold lets go, and the window inverter's pull-down is as wide as its
   pull-up, so the VREFP gate breaks before the hold's pmos half conducts. Every path reads
   0 ps at tt, ss and ff on the extracted quantizer8 (1 ps at ff on the schematic). Gating
   wb from the pass gate's output lost VREFN windows at ss, and a wider window pull-up made
   VREFP open into the hold for 87 ps at ff.

Window slots near their edge at ss
   The eight-path windows analysis assigns a window to the slot whose clock edge it follows,
   1 ns into the period. On the extracted quantizer8 at ss the VREFN windows open 0.982 to
   0.986 ns into their period, so a change of the phase generator that delays them by about
   16 ps moves them into the next slot and the deck stops with no window in a counted frame.

Resistor chains started next to their column
   The first eight-path array started each Rf chain at the unit nearest its path's column,
   which put up to 86 slots of track on the chains' inner nodes. In a 2.5 ns window the
   chain, with about 18 fF of body and 6 to 24 fF of track on each node, is still settling
   where Rf is read, and the extracted windows deck read a path spread of 0.154 % at tt, its
   Rf part 0.129 %. Each chain now runs in slot order from its outer unit, and the spread
   reads 0.083 % with an Rf part of 0.050 % (windows bench of quantizer8 at tt). A ladder
   model on the extracted node capacitances follows the measured Rf errors with a
   correlation of 0.95, and reordering the chains further was predicted to gain little,
   because the tracks couple between chains.

Window charge raised by the extracted array (open)
   Extracted, quantizer8 delivered about 2.3 % more charge a window than its schematic (D of
   0.984 and 0.998 against 0.961 and 0.975 at tt), and the variant's transistors read a gain
   error of about -20 mV/V. The chains' own tracks are not the cause: deleting their 619 fF
   from the extracted netlist moved D by 0.3 % at most. The charge comes from the load on
   the phase lines inside the quantizer (about 20 fF on each of w, wb, d and db) and from the
   far end's 45 fF, through the hold's later make and the far end's float after the close.
   Neither can be removed without moving the hold's timing with the corner, and the far end's
   11.2 fF to its own VREFP pin is the reference gate's stripes. Rin and Roff each carrying a
   unit in parallel with a chain of the same units, 5 7/8 and 3 11/12 units, kept Rin / Roff
   at 1.5 and put D Rin / Rf within 0.2 % of 5/6 at tt, and a seventh of a unit added to each
   Rf did the same but took the lag from 0.67 to 1.16 ns and the model's SNDR from 63.87 to
   60.71 dB. Neither is kept (next note, and Variant window charge attempts).

Slow start of the variant at ss (open)
   With Rin and Roff corrected, agreement8 read 6.7 to 7.8 mV at ss. The whole-modulator deck
   starts both integrators at VCM and takes 140 samples from 62.25 ns. At ss the transistors'
   140-sample mean at 1.50 V settles only 30 to 40 samples later (-12.8 mV from 62.25 ns,
   -5.4 mV from 162.25 ns, against the model's -5.6 mV), and at 2.10 V it makes an excursion of
   up to 17 mV between about 160 and 410 ns. The model, started the same way, makes neither.
   A deck that starts its samples at about 412 ns settles at both rails, but it costs about
   15 CPU-minutes a whole run, which neither run-time bound carries, so the correction of Rin
   and Roff was taken back and the deck keeps its 62.25 ns. A run of the same deck without
   signoff's .spiceinit read -2.98 mV in place of -12.32 mV at 1.50 V, so such a run is no
   check of a bench's figure.

Tuner cell missing from the quantizer8 configuration
   The first windows runs of quantizer8.toml failed because the tuner deck instantiates
   rctune, which that configuration did not list. It lists rctune with the amplifier cells.

Path spread of the variant (open)
   Ten mismatch samples of the variant at tt read a path spread of 0.093 to 0.205 % against
   the path_spread8 row's 0.043 %, the spread at which its model loses 1 dB at OSR 128. The
   paths' window widths differ by 2.9 to 5.1 ps rms against 0.61 ps in the nominal run, so
   the edge part is at least as large as the Rf part in every sample (Variant mismatch
   attempts).

Model charge without the path's own Rf
   The windows deck takes a window's charge as the far end's drive over the replica's Rf,
   while the charge that reaches S is that drive over the path's own Rf. The deck reads Rf as
   the far end's voltage over the pin current in the window's second half, and on the
   extracted quantizer8 the chain has not settled there in a 2.5 ns window (0.992 of the
   replica at tt and 0.962 at ss), so dividing the model's charge by that reading moved the
   model's gain by 0.8 and 3.8 % and agreement8 read 12.8 mV at ss. The passives deck now
   holds every window of the extracted quantizer8 open on VREFP for 27 ns and reads each
   path's Rf as the far end above S over its pin current, and Rin and Roff from their sources'
   currents. The variant's model divides each path's charge by that Rf and takes Rin and Roff
   as read. The four-path model keeps each window's measured charge.

Zeros of the droop8 deck beyond --at
   ``signoff sim --at r2_8_l=...`` writes its .param ahead of the cells, and the integrator
   cells' own .param of the same name comes later and wins, so a first droop8 run at given
   zeros would have run at the cells' own. The deck prints the lengths in force, and
   ``make run-droop8`` with R2_8_L or R4_8_L writes them into a copy of the tree.

Word noise of the variant at ratio 16 (open)
   With R4 C2 at 1.2 T the variant's model read a worst word of 15.48, 16.94 and 18.21 mV after
   the droop step at ratio 16 at tt, ss and ff against droop8_model's 10 mV, and at 1.77 T it
   reads 7.67, 15.72 and 9.13 mV (model bench through signoff sim on 210c9a4). At tt its words scatter by
   4.6 mV rms about the rail with the noise estimate and 4.9 mV without it, the shaped
   quantization noise that the sinc-cubed filter passes at OSR 64 (SNDR 52.9 dB there), so
   the worst of 200 words lies near three and a half times that. The mean error is -0.4 mV.
   The lever is the loop's in-band noise at OSR 64, not the statistic.

First integrator's assistant
----------------------------

Assistant's time constant
   With Ca at 64 units (Ra Ca of 12.7 ns, 12.5 MHz) the assistant drew each bit change's
   step, but its copy fell back onto OTA1 within a few samples, and on the windows deck at tt
   S still swung -14.6 to +12.1 mV with 6.3 mV rms. At 128 units (25 ns, 6.3 MHz) S swings
   -14.2 to +10.5 mV with 4.7 mV rms. Ra was chosen on the same deck: 5 units of Rf's 5.73 x
   28 um overshot to 21.3 mV, 6 units gave 14.4 mV and 7 units 15.4 mV.

S at ff with the assistant
   At ff_1v89_100c the 512-sample tone at 180 degrees swung S from -18.9 to +14.7 mV with the
   assistant (from -57 to +63 mV without it). The peak falls in runs of equal bits, where the
   window current that the high-pass no longer carries is over OTA1's gm, which is lowest at
   100 C. Ca at 192 and 256 units read 17.8 and 16.9 mV, so Ca alone is a slow lever.

Variant's second zero on transistors (open)
   R4 C2 of 1.77 T in place of 1.2 T raised the variant model's SNDR at OSR 128 by 0.8 to 1.1 dB
   at every corner, but the transistors' tone records at tt read 63.22 to 65.37 dB of SQNR and
   -64.7 to -72.4 dBc, none within the model's spread and about 2 dB of SNDR below the records
   at 1.2 T. The zero was chosen on the model alone, before any transistor record at the
   candidate. It stays, because 1.2 T with the model's own Rf reads agreement8 at 4.13 mV at ss;
   the next zero is to be taken only once a tone record at the candidate confirms the model
   (Project runs, Variant at R4 C2 of 1.77 T).

Variant's assistant on the references (open)
   On the variant, the trial assistant of cells/assist8.spice took S's swing at the window edges
   from about 23 to 12 mV, but its tone records at tt read -68.4 and -69.9 dBc of third
   harmonic against -78.0 to -79.8 dBc without it, while S's own bin 3 stays near -86 dBc
   referred to the rail. x draws its charge through the VREFP and VREFN sources, and Roff
   stays on VREFN, so the reference's drop follows the bit pattern. A copy with x on VDDA
   and VSSA read -76.9 dBc at 0 degrees. The assistant is therefore not placed in core_droop8
   or in the model bench's decks, and only the step deck carries it (Tone record attempts,
   Eight-path variant).

Assistant in the noise deck
   The noise deck opens two windows, one to each reference. The assistant's switches of both
   paths then joined VREFP to VREFN through x, which the running loop never does. The deck
   gives the assistant path 0's window alone.

A second subcircuit of one name
   A variant of the assistant written into a deck after signoff's netlist kept the cell's own
   name, and ngspice used the first definition and ignored the second without a message. Trial
   variants take names of their own.

S's mean over a short record
   The plain mean of S about VCM over the 700 ns of a dc_track run moved by 0.24 mV between
   1.65 and 1.80 V without the assistant, most of it from the record's start and end, so it
   could not resolve the 0.1 mV of the budget. The agreement bench weighs each sample's mean of
   S by the bits' sinc-cubed weights, which read -0.210, -0.230 and -0.218 mV on the same runs.

Third harmonic on 512 samples
   On a 512-sample tone the third harmonic and the lower half band's noise both read bin 3, and
   they came out 1.76 dB apart in every run, so bin 3 there is the shaped noise and scatters by
   several dB. The sizes were chosen on S's swing and rms instead, and the harmonic is judged on
   2048-sample records.

Branch model sub-steps
   The model's OTA1 branches were first sub-stepped for 0.3 to 0.7 ns after each edge. That
   skipped excursions still on their way out, and the model's third harmonic read -86 and -64
   dBc against -77 dBc with longer sub-steps. Sub-steps now last at least 1 ns and end only
   once OTA1's input is inside its linear range and falling.

Step deck at twice the current
   The first step deck stepped one path on a trimmed rail, which held S at -30 mV through the
   ramp because OTA1 carried twice the operating current. The deck steps a 0101 pattern at a
   1.80 V rail.

OTA1's gm at ff
   With the pair's current doubled, OTA1's gm at ff read 3.87 mS while each pair device had
   6.4 to 6.8 mS, and S still swung 15.7 mV on the windows deck. The pfet cascode bias left
   the 700 uA top sources 0.17 to 0.26 V across at ff against a saturation voltage of 0.21 V,
   so their output conductance took part of the signal current at the fold nodes. The bias
   resistor at l 104 in place of 74 gives them 0.29 V at tt and 0.26 V at ff, and gm at ff
   rose to 5.4 mS, at the cost of 0.05 V of the output's top at ss.

Phase margin with the wider pair
   The 120 um pair's gate capacitance at S took pm1 at ss and code 31 to 58.3 degrees with the
   lead across R2 at 7 units. At 10 units it reads 62.0 degrees.

Step deck timing
   The first step deck drove one far end from a bench source while the assistant switched on
   its own gates from a separate bit source, 100 to 190 ps later, so S overshot to +19 mV in
   one direction. One window edge drives both in the modulator, and the step deck now runs the
   phase generator and the quantizer itself, where S reads -7.6 to +10.0 mV at tt.

Ca charged at the operating point
   At the step deck's operating point Ca held the open window's 0.6 V, which then decayed
   through Ra into out1 over about 25 ns, moved S's mean by 3.7 mV and skewed the peaks. The
   deck starts x and Ca's top at VCM and runs 66 ns.

Lag read too early
   Read over 2 ns after a window opens, each path's current lag came out 5 % low, because
   Rf's line has not settled. It is read over 4 ns.

Assistant current through the amplifier's input
   The model first took the assistant's current into out1 as a current at OTA1's pair over
   its transconductance, with the fold-node pole's zero applied there. The fitted response has
   a right-half-plane zero near 516 MHz, so S spiked the wrong way at each edge. The current
   then took its own path into out1, and out1's impedance was computed as the fitted response
   over OTA1's transconductance, which read the assisted step 44 to 99 % high on the peak.
   out1's impedance with S held is now taken from the loop deck's current injection into
   out1 and fitted within 0.11 dB and 0.65 degrees.

Deck slots held by a wider run
   Decks take core slots from one pool in the tree's build folder. A bench held to two cores
   waited over 16 minutes for slots 0 and 1 while a six-core signoff run in the same tree
   held them. The project keeps one pool a tree, so runs held to other cores were made with a
   pool of their own outside the project.
