Droop step attempts
===================

The droop row holds the decimated word to within 10 mV of the rail pin from 1.5 us after
a 100 mV step from 1.80 to 1.70 V, at tt_1v80_27c, with the decimator co-simulated. Before
these attempts the transistor loop limit-cycled at 1.70 V (runs of up to 15 equal bits)
and the row read 17.9 mV in a whole run and 34.5 mV in a later droop run with the
registered decimator, both on the extracted quantizer. The cause, excess loop delay from
the amplifiers' slow mirror and finite crossover, is described in the design failures.
Each attempt names the cells it ran on and the runs its figures come from. The bit-run
figures are taken at 1.70 V, from 200 to 700 ns of a copy of the dc_track deck with the
comparator outputs saved, except where the droop deck is named.

Attempt 1: faster mirror sinks in both amplifiers
-------------------------------------------------

The mirror sinks (96 x 6 um, mirror pole near 20 MHz) were made shorter so that the
amplifiers' transconductance stays flat past the loop crossover. Loop and noise benches on
copies of the cells, quantizer schematic, at every corner.

.. list-table::
   :header-rows: 1

   * - Sinks
     - Output load
     - pm1_deg (tt / ss / ff)
     - pm2_deg (tt / ss / ff)
     - vn_uv (tt / ss / ff)
   * - 19 x 1 um, 1 kOhm degeneration
     - none
     - 36.0 / 36.0 / 41.8
     - 17.8 / 17.9 / 21.5
     - 77.8 / 76.2 / 86.5
   * - 19 x 1 um, 1 kOhm degeneration
     - 0.4 pF
     - 45.1 / 48.1 / 44.5
     - 35.2 / 38.1 / 32.6
     - not run
   * - 19 x 1 um, about 0.5 kOhm degeneration
     - 0.4 pF
     - 47.4 / 50.2 / 46.5
     - 37.5 / 40.0 / 35.1
     - 83.0 / 80.7 / 93.0
   * - 16 x 1 um
     - none
     - 32.5 / 32.4 / 36.8
     - 13.3 / 12.7 / 16.5
     - 100.2 / 98.5 / 107.7
   * - 48 x 3 um
     - none
     - 54.9 / 53.8 / 60.9
     - 38.3 / 38.5 / 41.6
     - 77.9 / 76.5 / 86.9

With 16 x 1 um and 32 x 2 um sinks the mean run at 1.70 V fell from 6.5 to 3.1 and 4.1
equal bits, but every variant moved the mirror doublet next to the crossover and broke
the phase-margin rows, mostly in the second loop. Not kept.

Attempt 2: faster mirror sinks in OTA1 alone
--------------------------------------------

OTA1 took the sinks of attempt 1 while OTA2 kept its own, since the summing node's
response is OTA1's. Quantizer schematic.

.. list-table::
   :header-rows: 1

   * - OTA1 sinks
     - pm1_deg (tt / ss / ff)
     - vn_uv (tt / ss / ff)
     - mean run at 1.70 V
     - droop track_error_mv
   * - 48 x 3 um
     - 55.5 / 53.4 / 64.6
     - 79.1 / 77.9 / 87.5
     - 2.7
     - 88.3
   * - 60 x 3.5 um
     - 62.6 / 60.3 / 71.5
     - 78.4 / 77.1 / 87.1
     - 3.5
     - 29.4

The short stretch at the start of the run looked close to the behavioural loop, but over
the whole droop deck both versions limit-cycled with runs of 16 to 19 and the words burst
to 100 to 150 mV away from the rail 1.1 to 1.4 us after the step. Not kept.

Attempt 3: zeros chosen for the excess delay
--------------------------------------------

The behavioural loop with every window 2.5 to 3.5 ns late reproduces the transistor
cycle at the old zeros and shows which zeros tolerate the delay (design failures). The
amplifiers were left as they were and R2 and R4 were changed, with the lead capacitors
scaled where the table says so. Loop bench at every corner, then the droop deck at tt.
The last column is the worst word error from 1 us after the step, over 17 words.

.. list-table::
   :header-rows: 1

   * - R2 C1, R4 C2
     - Leads (ns)
     - Quantizer
     - pm2_deg (tt / ss / ff)
     - droop track_error_mv
     - worst word from 1 us (mV)
   * - 1.9 T, 1.0 T
     - 0.48, 1.43
     - schematic
     - 65.3 / 63.4 / 69.6
     - 9.58
     - 24.2
   * - 1.9 T, 1.0 T
     - 0.69, 2.1
     - schematic
     - 67.3 / 64.7 / 72.2
     - 10.3
     - 23.7
   * - 2.0 T, 0.7 T
     - 0.52, 1.46
     - schematic
     - 65.4 / 63.2 / 69.4
     - 24.6
     - 31.3
   * - 2.2 T, 1.3 T
     - 0.48, 0.97
     - schematic
     - 58.2 / 57.4 / 63.3
     - 12.2
     - 25.3
   * - 2.2 T, 1.3 T
     - 0.48, 1.40
     - schematic
     - 64.1 / 62.6 / 68.8
     - 8.36
     - 17.1
   * - 2.2 T, 1.3 T
     - 0.48, 1.40
     - extracted
     - 60.5 / 59.9 / 65.7
     - 5.92
     - 6.4

The last version is kept (R2 = 5.5 kOhm, R4 = 13 kOhm, leads of 0.09 and 0.11 pF). On the
extracted quantizer its runs at 1.70 V in the droop deck are at most 6 equal bits (mean
3.0, against 2.4 in the behavioural loop without extra delay) and the words from 1 us
after the step have 3.1 mV rms. pm1_deg is 82.7, 78.2 and 94.1 and vn_uv 77.0, 75.7 and
86.0 (.noise estimates) at tt, ss and ff. The droop row is met with these cells.
