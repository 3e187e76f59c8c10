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

RESULTS_TABLE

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
| doc/ | design note, design review, failures, attempts |
