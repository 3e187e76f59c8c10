# core-droop

core-droop digitizes a processor's core rail in SKY130. The rail (1.50 to 2.10 V) drives a
second-order continuous-time K-Delta-1-Sigma modulator through its input resistor alone.
Four comparator paths, each at 50 MHz and one 5 ns phase apart, act as one 1-bit
modulator at 200 MS/s. A sinc-cubed decimator divides by 16 and gives a 13-bit word at
12.5 MS/s, read as Vrail = 1.30 V + word/4096 x 1.00 V. The circuits are hand-written
SPICE on the kit's devices, the decimator is SystemVerilog, and a Python model in model/
simulates the loop between events.

```
 vrail ─ Rin ─┐               ┌─ R2 ─ C1 ─┐         ┌─ R4 ─ C2 ─┐
 vrefn ─ Roff ┼─ S ─[-OTA1+ vcm]──────────┴─ R3 ─ S2 ─[-OTA2+ vcm]─┴─► 4 x StrongARM ─ SR ─► b0..b3
 path k ─ Rf ─┘   far end: vrefn (bit 1) or vrefp (bit 0) in window k, then vcm for a dump, then open
 clk200 ─► phasegen ─► ck0..3, windows, clk50 ─► decimator ◄─ b0..b3 ─► word[12:0], valid
```

## Results

Every figure below is from one whole run of `signoff run signoff/core_droop.toml` on this
tree, which `make check` repeats, on schematic netlists with junction areas and estimated
wire loads. No block is drawn yet, so no figure is from an extracted layout, and the
behavioural model in model/ gives no row yet. Worst of the runs at each corner.

| Row | Limit | tt_1v80_27c | ss_1v71_0c | ff_1v89_100c | State |
|---|---|---|---|---|---|
| function_tt, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 11.36 | | | met |
| function, dc_track.error_mv at 1.50 and 2.10 V | at most 15 mV | 11.36 | 12.06 | 7.64 | met |
| dc_error, dc_track.error_mv at 1.65, 1.80 and 1.95 V | at most 9 mV | 7.69 | 5.96 | 3.85 | met |
| power, dc_track.vdda_mw at 1.80 V | at most 7.5 mW | 2.69 | | | met |
| droop_step, droop.track_error_mv | at most 10 mV | 6.4, voided run | | | pending |
| windows, windows.gap_ps | at least 0 ps | -4991 | -4275 | -136 | pending |
| noise, noise.vn_uv (.noise estimate) | at most 100 uV | 61.5 | 61.2 | 67.8 | met |
| pm_int1, loop.pm1_deg | at least 55 deg | 84.2 | 79.1 | 95.6 | met |
| pm_int2, loop.pm2_deg | at least 55 deg | 65.6 | 63.5 | 69.8 | met |
| offset_sigma, offset.vos_mv, 30 samples | at most 3 mV | 1.36 | | | met |
| sndr, model.sndr_db | at least 58 dB | | | | pending, no model bench |
| agreement, agreement.delta_mv | at most 4 mV | | | | pending, no agreement bench |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | 0, or no negative slack | | | | pending, not built |

The specification asks for dc_error with the extracted core. The quantizer is not drawn
yet, so the row is met here on the schematic alone, and the drawn core stays in
signoff/pending.

The DC error has the shape of a gain error. The estimate sits about 4 mV low at 1.50 V
and 11 mV high at 2.10 V at tt, which is a window charge about 2.5 % below its design
value of D = 0.972 plus an offset of about 3.5 mV. The windows bench shows the cause. S
moves by about 40 mV at each window edge and the far ends of Rf are slow to settle, so
the window charge is 0.86 to 0.98 of its ideal value and consecutive windows overlap on
the Rf currents. signoff/pending gives the reason for every open row.

The planted fault tests/faults/input_pair_width.patch draws OTA1's input pair at a tenth
of its width, and the same run caught it on the offset_sigma row.

The droop run is voided by errors that d_cosim prints ('time reversal in Icarus Shim
VPI') when ngspice rejects a time step after the decimator has advanced. Its words, read
from the same run by benches/droop_post.py, are within 6.4 mV of the rail pin over the
five words from 1.5 us after the step, which is not a signed-off figure.

![Rail pin and decimated word across the 100 mV droop step](doc/droop_step.png)

The plot is drawn by `python3 scripts/plot_droop.py` from the droop run of the same whole
run (schematic, tt_1v80_27c), which was voided as described above. `make demo` makes it
again in build/demo/.

The other figures of the same run, for reference: loop.gbw1_mhz 705, 712 and 615 and
loop.gbw2_mhz 638, 646 and 561 (tt, ss, ff), OTA1's loaded gain 46.7, 48.2 and 43.5 dB,
windows.d_vrefn 0.916, 0.915 and 0.907, windows.d_vrefp 0.928, 0.917 and 0.927, and
dc_track.vdda_mw 2.69, 2.48 and 2.99 mW at 1.80 V.

## Run time

The whole run of `signoff run signoff/core_droop.toml` took 66 minutes of wall time and
329 minutes of CPU on 8 cores. `.ci/run` on a clean clone with an empty HOME took 73
minutes with one more simulation sharing the machine, and gave the same figures. report.json gives 3915 s for the spec check and 25 s for
the planted fault, but no time for each bench, so the times below are taken from the file
times of each run folder. They are wall times with up to eight runs at once, each run on
one thread.

| Bench | Runs | Minutes a run |
|---|---|---|
| dc_track | 15 | 16 to 22 |
| droop | 1 | 29 |
| windows | 3 | 7 |
| loop | 3 | under 0.5 |
| noise | 3 | under 0.5 |
| offset | 30 | under 0.1 |

A dc_track run simulates about 650 MOSFETs for 2.2 us and takes five to seven times the
3-minute budget of a dc_track run. The decks relax reltol to 3e-3 to keep a whole run well
inside CI's two hours.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

    make demo     # droop bench at the typical corner, writes build/demo/droop.png
    make check    # tests, then signoff run on every configuration in signoff/

Both install the Python packages they need into build/pydeps. `bash .ci/run` checks the
machine's tools and calls `make check`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on this machine and
is not part of the project. `make check` runs `signoff run` on each configuration in
signoff/ and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failing item listed in signoff/pending with its reason.

The locked rows and corners are in signoff/core_droop.limits.toml, a copy of the locked
file that is not edited here.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaves ota, bias, comparator, fbpath, phasegen; levels integrator1, integrator2, quantizer, core_droop |
| benches/ | ngspice decks and their measurement scripts |
| rtl/ | sinc-cubed decimator and its d_cosim wrapper |
| model/ | behavioural loop model |
| sizing/ | gm/ID and gate delay tables, with the decks and scripts that make them |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tests of the measurement scripts, planted faults, test inputs |
| doc/ | design note, design review, design failures |
