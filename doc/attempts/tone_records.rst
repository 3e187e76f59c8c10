Tone record attempts
====================

On transistors the modulator's tone records carry a third harmonic that the model lacks.
The target is a third harmonic of at most -80 dBc on the full 2048-sample record at every
corner and tone phase recorded, and every transistor record within the spread of the
model's records without the noise estimate. The records are made by ``make run-tones``
(Project runs, Tone records). Every figure below is from the transistors with the
extracted quantizer, at tt_1v80_27c unless stated, or from the model where it says so.

Diagnosis
---------

The diagnosis used short records of 1024 samples, one cycle of 195.3 kHz, which put the
third harmonic on bin 3 of a band that ends at bin 8 (``signoff sim signoff/core_droop.toml
tone --at tone_samples=1024 --at tone_phase=90,180``), on copies of the cells of c7fc7ab in
work trees, each candidate taken out alone. A candidate was taken out with an ideal element
where that was the quickest way to see it, so that none of these copies is a design.

One 1024-sample record scatters widely. The model's records without the noise estimate put
bin 3 anywhere from -70 to -84 dBc over eight phases, and two runs of the same cells, one
with current meters added at the quantizer's pins, read -65.2 and -68.4 dBc at 180 degrees.
So each run was also read at the summing node S. S averaged over each sample period, its
bin 3 taken against the rail's bin 1 and scaled by Rin times the conductance at S (5.93),
is the third harmonic that S's own motion puts into the band. On today's cells with the
meters this predicts -68.2 dBc where that run's bits read -68.4 dBc.

.. list-table:: Third harmonic of 1024-sample records at tt, phases 90 and 180 degrees
   :header-rows: 1

   * - Copy
     - Bits, bin 3 (dBc)
     - S's part, bin 3 (dBc)
   * - today's cells
     - -64.2, -65.2
     - -68.2 at 180, with the meters
   * - VCM, VREFP, VREFN and the rail driven with no source resistance
     - -71.9, -71.2
     -
   * - VCM alone with no source resistance
     - -71.7, -68.6
     -
   * - C1's bank as its on units at code 13 tied from S to mid, no switches
     - -80.3, -70.8
     - -67.9 at 180
   * - C1's bank with its on units tied straight and its off units as drawn
     - -63.6, -63.8
     -
   * - C1's bank with its off units left out and its on switches kept
     - -70.5, -66.8
     - -69.3 at 180
   * - C2's bank as its 13 on units tied from S2 to mid
     - -69.3, -71.4
     -
   * - comparators fed from out2 through an ideal unity buffer, so no kickback reaches out2
     - -70.1, -65.5
     -
   * - OTA2 as a linear amplifier of its own fitted response, 40 dB more gain
     - -69.2, -67.8
     - -69.6, -69.4
   * - OTA1 likewise
     - -79.4, -68.0
     - -88.2, -84.4
   * - OTA1 as an ideal controlled source of gain 1e5
     - -72.3, -80.0
     - below -110

C1's off units do not take part at tt: their bottom plates sit 292.5 mV below S, at the
native switch's conduction edge, and move by about 20 uV over a record, and mid stays
between 0.74 and 1.07 V, where an on switch's resistance moves by about 17 %. Only a linear
or ideal OTA1 removes S's part. Its bits still read -68.0 dBc at 180 degrees, which
is either a second, smaller contribution that does not pass through S's voltage or the
record's own scatter. On 2048-sample records, where the model's single records put bin 3 at
-80 to -97 dBc, the ideal references and rail read -68.5 and -70.0 dBc and C1's bank without
switches -74.1 and -66.6 dBc, against -70.8 and -64.5 dBc for today's cells, so neither is
the mechanism.

The windows were ruled out apart. Long forced-bit decks with a pseudo-random pattern at
1.80 and 1.60 V, with a meter into S, gave each window's charge against its neighbours'
bits. Its nonlinear terms are at most 4.6e-5 of a window's charge, and the held far ends
follow S by about 2.1 % with at most 4e-5 more. On the model's bits of a 2048-sample tone
this dependence gives bin 3 at -92.8 dBc, 20 dB below the transistors.

Mechanism
---------

OTA1 returns each window's current (about 51 uA) through C1, and at every window edge its
input takes S from about -44 to +52 mV about VCM before the loop recovers. OTA1's static
transfer is already 6 % from linear at 40 mV and 18 % at 50 mV, where one of its cascodes
cuts off near 165 uA. S's mean over a sample therefore carries a part that follows the
signal, 55 to 58 uV times u squared and 11 to 20 uV times u cubed with u the rail's
distance from 1.80 V over 0.2 V, about 30 dB above the model's S at the tone's harmonics.
Every resistor at S passes it on, so it reaches the band as Rin times S's conductance, about
5.9 times S's error. OTA1's static curve alone, applied on a linear OTA1's waveform, gives
-71.0 dBc at 180 degrees, and a part of about the same size is dynamic and has not been
tied to a device. out1 (0.65 to 1.15 V, where OTA1's gain is 66 to 69 dB) and out2 (0.83 to
1.00 V) stay well inside their amplifiers' ranges, so gain compression at the outputs is not
the cause. The model's amplifiers are linear fits, so the model has none of it.

Attempt 1
---------

OTA1's output branch at twice its current, 160 uA a side, with its cascodes and mirror
sinks twice as wide at the same current density and its top sources widened to 394 um for
the extra current, so that the branch carries the window current's steps with more
margin. Two pairs of 1024-sample records, in two work trees, read -64.0 and -63.8 dBc and
-67.2 and -65.5 dBc at 90 and 180 degrees, and S's part fell only from -68.2 to -70 to
-72 dBc. Not kept.

Attempt 2
---------

OTA1 at twice its current in the same 90 um pair, with the tail, top sources, cascodes and
mirror sinks twice as wide. The phase margins stay met, pm1 at 65.2, 60.9 and 81.9 degrees at tt, ss and ff
(loop bench). The records read -73.1 and -71.5 dBc, and S's part -71.1 and -70.1 dBc, about
2 dB better than today's cells and inside one record's scatter. Not kept.

Attempt 3
---------

OTA1 at twice its current and width, 8.0 mS against 4.0 mS, the pair at 180 um and the tail,
top sources, cascodes and mirror sinks doubled, so that S's step at each window edge halves.
The records read -67.9 and -76.0 dBc and S's part -76.9 and -74.4 dBc. The noise estimate
falls to 49.1, 48.3 and 54.3 uV at tt, ss and ff and OTA1's offset sigma to 0.913 mV over 30
samples, at about 1.4 mW more. The larger pair's capacitance at S takes pm1 to 56.85 degrees
at tt and 53.05 degrees at ss, below the specification's 55, and a 135 um pair at the same
current reads 56.2 degrees at ss and 54.8 degrees at code 31. Not kept, because pm1 fails at
ss and S's part is still above -80 dBc. On these cells the model bench at every corner
(``--samples 0``) reads an SNDR of 60.28, 60.31 and 60.74 dB at tt, ss and ff against 60.85,
60.56 and 60.01 dB today, with the noise estimate of 49.1, 48.3 and 54.3 uV, so the model
holds the project's margin of 60 dB with the zeros as they are, unlike the earlier trial of
OTA1 at twice the pair's gm in the fixed loop (57.49 dB at ss, Margin and budget attempts).
Its 2048-sample records at tt read 59.05, 61.32 and 61.71 dB of SQNR at 0, 90 and 180
degrees, all three within the spread of the noiseless model's records on the same cells
(58.34 to 64.18 dB) and 58.70 to 61.08 dB with the noise estimate, with the third harmonic
at -70.6, -72.9 and -78.2 dBc against -67.2, -70.8 and -64.5 dBc today. The agreement, dc_track, droop and mismatch runs were not made on it.

A faster mirror (sinks at l 2) read -68.6 dBc at 180 degrees with S's part at -70.7 dBc.

Attempt 4
---------

The assistant (cells/assist.spice) takes each window's fast current off OTA1 at its source.
A node x is driven to the reference opposite the active path's bit during its window, and
Ra in series with Ca draws the high-passed window current from out1 through R2 and C1, so
that OTA1 carries only the difference. Ca blocks DC, so the assistant carries no in-band
current. Ra is 6 units of Rf's 5.73 x 28 um (10.0 kOhm), about Rf less R2, because out1
moves by the step's current times R2, and its units give it a distributed lag of the same
order as Rf's. The sizes were chosen on S's swing and rms on the windows deck and on
512-sample tones at tt (390.6 kHz, the third harmonic on bin 3 of a band that ends at bin 4,
``signoff sim signoff/core_droop.toml tone --corner tt_1v80_27c --at tone_samples=512
--at tone_phase=90,180 --samples 0``), because bin 3 of such a short record is the shaped
noise (Design failures, Third harmonic on 512 samples).

.. list-table:: 512-sample tones and block decks at tt on the cells of 0463760 with the assistant
   :header-rows: 1

   * - Figure
     - Without the assistant
     - Ca of 64 units (12.7 ns)
     - Ca of 128 units (25 ns)
   * - SQNR / third harmonic at 90 degrees (dB, dBc)
     - 60.73 / -60.06
     - 56.79 / -65.59
     - 56.64 / -58.86
   * - SQNR / third harmonic at 180 degrees (dB, dBc)
     - 55.11 / -58.19
     - 58.09 / -60.79
     - 62.26 / -72.41
   * - S about VCM, least to largest and rms (mV)
     - -44.4 to +52.7, 17.1
     - -14.6 to +12.1, 6.3
     - -14.2 to +10.5, 4.7
   * - pm1 at tt / ss / ff, loop deck (degrees)
     - 71.98 / 65.73 / 92.26
     - 73.55 / 69.40 / 90.29
     - 73.60 / 69.43 / 90.33
   * - OTA1's loaded DC gain at tt / ss / ff (dB)
     - 45.20
     - 45.20
     - 45.20 / 46.94 / 41.71
   * - S's mean at 1.65 / 1.80 / 1.95 V, sinc-cubed weighted (mV)
     - -0.210 / -0.230 / -0.218
     - -0.099 / -0.097 / -0.086
     - -0.088 / -0.081 / -0.076
   * - DC error at 1.65 / 1.80 / 1.95 V (mV)
     - 0.68 / 0.50 / 0.61
     - 0.32 / 0.37 / 0.49
     - 0.46 / 0.40 / 0.72
   * - VDDA power at 1.80 V (mW)
     - 3.234
     - 3.226
     - 3.231
   * - window gap, windows deck (ps)
     - 219.9
     - 215.8
     - 215.8
   * - noise estimate at tt / ff (uV)
     - 56.12 / 63.49
     - 56.22
     - 56.30 / 63.71

The DC runs are 140-sample dc_track runs at tt. With Ca at 128 units the 180-degree tone at
ss swung S from -11.75 to +9.25 mV (-35.7 to +43.6 without the assistant) and read 59.04
dB and -60.19 dBc, and at ff from -18.9 to +14.7 mV (-57 to +63) and read 55.89 dB and
-58.78 dBc. S's swing is within the plan's 15 mV at tt and ss but not at ff (Design
failures, S at ff with the assistant). The assistant loads each window and bit line with 3
to 6 fF, which moved the slowest comparator decision at 1 mV from 0.4803 to 0.4833 ns and the
window gap at ff from 192.7 to 190.3 ps. Its own noise is 0.35 uV at tt and 0.40 uV at ff.
Kept, with Ca at 128 units.

Attempt 5
---------

The assistant of attempt 4 leaves S's swing at ff to OTA1's gm, which is lowest at 100 C, so
OTA1's gm was raised with the assistant in place (loop, noise and offset decks at every
corner, the windows deck and 512-sample tones at 180 degrees, and dc_track at 1.80 V at tt,
each through ``signoff sim`` on a copy of the tree of attempt 4). OTA1's gm below is read
from an open-loop DC sweep of OTA1 with its bias cell and R3 as its load.

.. list-table:: OTA1 with the assistant of attempt 4
   :header-rows: 1

   * - Candidate
     - OTA1's gm at tt / ss / ff (mS)
     - pm1 at the tuned code, code 0, code 31: tt; ss; ff (degrees)
     - Noise estimate at tt / ss / ff (uV)
     - S about VCM at ff, windows deck; tone (mV)
     - VDDA power at tt (mW)
   * - attempt 4 (90 um pair, 310 uA a side)
     - 4.0 / 4.4 / 3.05
     - 73.6; 69.4; 90.3
     - 56.3 / - / 63.7
     - -; -18.9 to +14.7
     - 3.23
   * - A: the pair's current doubled in the 90 um pair, tail 732 um, top sources 587 um
     - - / - / 3.87
     - 65.9, 67.2, 64.6; 61.5, 61.6, 59.4; 85.1, 88.1, 85.0
     - 53.2 / 51.9 / 59.9
     - -12.8 to +15.7; -16.1 to +13.1
     - 4.34
   * - B: A with the pfet cascode bias resistor at l 104 in place of 74
     - 6.25 / 6.72 / 5.42
     - 68.6, 69.7, 67.3; 64.0, 64.0, 61.9; 82.4, 84.2, 82.4
     - 53.2 / 52.0 / 59.2
     - -10.8 to +12.6; -13.0 to +12.0
     - 4.40
   * - C: B with the pair at 120 um, lead 7 units
     - 7.27 / 7.64 / 6.06
     - 64.6, 65.7, 63.5; 60.2, 60.3, 58.3; 78.2, 79.8, 78.2
     - - / - / 56.1
     - -
     - -
   * - C10: C with the lead across R2 at 10 units
     - 7.27 / 7.64 / 6.06
     - 67.9, 69.0, 66.7; 63.9, 63.9, 62.0; 80.6, 82.3, 80.5
     - 50.75 / 49.83 / 56.13
     - -11.1 to +11.6; -13.1 to +11.7
     - 4.40

In A, OTA1's gm at ff stayed at 3.87 mS while each pair device had 6.4 to 6.8 mS, because the
pfet cascode bias left the 700 uA top sources 0.17 to 0.26 V across, against a saturation
voltage of 0.21 V at ff, so their output conductance took part of the signal current at the
fold nodes. The bias resistor at l 104 gives them 0.29 V at tt and 0.26 V at ff, at the cost
of 0.05 V of the output's top at ss (gain above 40 dB from 0.26 to 1.33 V). C10 reads S from
-8.6 to +8.9 mV at tt and from -7.4 to +9.0 mV at ss on the windows deck, and on the tones
-10.7 to +9.2 mV at tt and -9.6 to +7.8 mV at ss. OTA1's loaded DC gain is 50.3, 51.6 and
47.4 dB, its offset sigma 1.106 mV over 30 samples at tt, pm2 at least 64.6 degrees, and the
DC error at 1.80 V 0.84 mV. The 512-sample tones at 180 degrees read 53.64 dB and -54.8 dBc
at tt, 55.38 dB and -59.7 dBc at ss and 63.85 dB and -66.1 dBc at ff, and at tt at 0 and 90
degrees 58.89 and 57.22 dB, within the several dB by which such records scatter. Kept.

Attempt 6
---------

The loop's zeros chosen again on the real blocks, R2 C1 at 1.5 T and R4 C2 at 0.9 T with
leads of 12 and 11 units (Margin and budget attempts, SNDR margin attempt 7), and the phase
generator's ring nets with their wire estimates, on the cells of 912275f (Project runs, Tone
records on the new zeros). The transistors' records read 61.36 to 64.75 dB of SQNR against
57.12 to 61.12 dB before. Averaged in power over the three phases, the third harmonic reads
-81.3, -79.8 and -78.5 dBc at tt, ss and ff, and the in-band noise -2.70, -2.42 and +0.01 dB
against the noiseless model's. The harmonic target is now met at tt and missed at ss by
0.2 dB and at ff by 1.5 dB, where the record at 180 degrees reads -76.4 dBc. The noise
target is met at ff and missed at tt and ss with the transistors quieter than the model, so
on these cells the model's SNDR is the pessimistic figure.

State
-----

The 2048-sample records on the cells of attempts 4 and 5 (Project runs, Tone records with the
assistant) put the transistors' third harmonic at -79.1 to -90.5 dBc in eight of nine records,
against -63.9 to -75.8 dBc in eight before, and eight records lie within the noiseless model's
spread. Averaged in power over the three phases, the harmonic reads -77.7, -82.2 and -81.4
dBc at tt, ss and ff, so the -80 dBc target is met at ss and ff and missed at tt, where the
90-degree record reads -73.5 dBc. The in-band noise reads +0.76, -0.51 and +2.33 dB against
the noiseless model's, within the 1.5 dB target at tt and ss and not at ff. tone_records stays
in signoff/pending with these figures. The levers left are the tt record at 90 degrees, which
the 512-sample decks could not resolve, and the excess in the lower half of the band at ff.

On the cells of attempt 6 the harmonic reads -81.3, -79.8 and -78.5 dBc and the in-band
noise -2.70, -2.42 and +0.01 dB against the model's, so tone_records stays pending with those
figures. The records now miss on the other side at tt and ss, where the model carries more
in-band noise than the transistors.

Eight-path variant
------------------

The variant's records are made by ``make run-tones8`` on the tone8 deck, 2048 samples of
2.5 ns (one cycle of 195.3 kHz) read at OSR 128, so the band ends at bin 8 and the third
harmonic sits on bin 3. The targets are those above, averaged in power over three phases a
corner. Without an assistant the variant's records at tt read 66.39, 71.48 and 66.16 dB of
SQNR at 0, 90 and 180 degrees and -78.0, -79.8 and -74.5 dBc.

Attempt 1
   The assistant of cells/assist8.spice (Ra 6 units, Ca 128 units, x on VREFP and VREFN) on
   the cells of 3052028 (Project runs, Variant's first integrator with the assistant). The
   records at 0 and 90 degrees read 68.24 and 66.45 dB of SQNR, both within the noiseless
   model's 66.39 to 72.69 dB, and -68.4 and -69.9 dBc. Averaged in power over these two the
   in-band noise is +1.89 dB over the model's and the harmonic -69.1 dBc, so both targets
   are missed. The record at 180 degrees was stopped for the trial below. S stays within -7.3
   to +7.8 mV about VCM over the 0-degree record, and S's mean over each sample carries
   1.07 uV at bin 3, about -86 dBc once referred to the rail, so the harmonic does not pass
   through S's voltage. The model at the same phases reads -85.5 and -80.5 dBc.

Trial 1a
   A copy of the cells in a work folder with x driven to VDDA and VSSA in place of the
   references, Ra 9 units and Ca 85 units to keep the step's current and Ra Ca, tested
   whether the assistant's charge through the reference pins is the cause: Roff stays on
   VREFN, so the assistant's current through the 5 Ohm source moves Roff's current with the
   bit pattern. Its 0-degree record read 66.01 dB and -76.9 dBc, 8.5 dB below attempt 1's
   harmonic at the same phase, with the lower half of the band 2.4 dB lower and the upper
   half 5.7 dB higher. The reference path carries most of the harmonic, and the supply-fed
   copy's upper half is not explained yet. On the windows deck at tt the copy swings S from
   -13.2 to +10.7 mV (5.8 mV rms), against -9.9 to +12.4 mV (5.5 mV rms) for attempt 1. It
   is not a design until its loop and model benches are run.

After attempt 1 the assistant is not placed in core_droop8 or in the model bench's decks,
since it raised the third harmonic by about 10 dB at both phases that were run, and the
model, which carries ota8 as its two branches, holds no such mechanism. The step deck alone
keeps the cell, beside the loop without it. The records on the cells without the assistant
and with R4 C2 at 1.77 T are made by ``make run-tones8`` and recorded in Project runs.
