"""Model bench of the eight-path variant: block decks and two whole-modulator runs, then its model.

In a mismatch sample the whole-modulator runs are left out, and the bench prints the
windows deck's figures and the model's SNDR of that sample alone.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import amplifier  # noqa: E402
import bank_code  # noqa: E402
import bitmean  # noqa: E402
import block_figures  # noqa: E402
import blocks  # noqa: E402
import decks  # noqa: E402
import droop  # noqa: E402
import kd1s  # noqa: E402
import model_bench  # noqa: E402
import ota1_branches  # noqa: E402
import windows_gates  # noqa: E402
from wrdata import BenchError  # noqa: E402

PATHS = 8
PERIOD = 2.5e-9
# reference step across a path's Rf in the passives deck's held windows
VOLTS = 0.6
# a decision after the comparator clock falls is lost, and the latch keeps the path's last bit
CLOCK_HIGH = 1.25e-9
TOP = "quantizer8"
CLOCK_SAVE = "save v(clk400) " + " ".join(f"v(ck{k})" for k in range(PATHS)) + " v(vdda)"
CLOCK_WRITE = "wrdata clocks.txt v(clk400) " + " ".join(f"v(ck{k})" for k in range(PATHS)) + " v(vdda)"
DECKS = ("windows8", "delay8", "passives8", "loop8", "noise8", "ota1_branches8")
# the span ends on transistors; the model's error is also taken between them (design review R66)
RAILS = (1.50, 2.10)
MODEL_RAILS = (1.50, 1.65, 1.80, 1.95, 2.10)
MIDDLE_RAILS = (1.65, 1.80, 1.95)
SAMPLES = 1 << 16
NOISE_SEEDS = (1, 2, 3)
# ratio 32 and 16 at 400 MS/s
OSRS = (128, 64)
# the droop at ratio 16, step times 1 ns apart over one 40 ns word period about the droop8 deck's 800 ns
DROOP_STEPS = 800e-9 + 1e-9 * np.arange(-20, 20)
DROOP_SEEDS = range(1, 41)
# C1 holds 2 x (37 + code) capacitor units
C1_UNITS = 2
WINDOW_FIGURES = ["gap_ps", "gap_max_ps", "d_vrefp", "d_vrefn", "path_spread_pct", "path_spread_charge_pct",
                  "path_spread_rf_pct", "hold_overlap_ps"]


def start_transistor_run(folder, header, netlist, rail, parameters):
    """Write the whole variant's deck at one rail in a folder of its own and start it."""
    run = os.path.join(folder, f"dc_track8_{rail:.2f}")
    os.makedirs(run, exist_ok=True)
    decks.write_deck("dc_track8.sp", run, "dc_track8", header, netlist,
                     parameters=[f".param vrail = {rail}"] + list(parameters))
    return decks.start(run, "dc_track8")


def transistor_error_mv(run):
    """Signed DC error in mV of the whole variant from its run's bits, and the rail it ran at."""
    return bitmean.rail_error_mv(os.path.join(run, "bits.txt"), PATHS)


def transistor_figures(runs):
    """Each rail's signed error, their largest magnitude and the larger VDDA power of the runs."""
    result, errors = {}, {}
    powers = []
    for rail, run in runs.items():
        errors[rail], _ = transistor_error_mv(run)
        result[f"transistor_error_{rail:.2f}_mv".replace(".", "v", 1)] = errors[rail]
        powers.append(block_figures.read_printed(os.path.join(run, "dc_track8.log"), ["vdda_mw"])["vdda_mw"])
    if not errors:
        raise BenchError("no whole-modulator run")
    result["transistor_error_mv"] = max(abs(error) for error in errors.values())
    result["vdda_mw"] = max(powers)
    return result, errors


def write_block_decks(folder, header, netlist, parameters):
    nominal = decks.without_mismatch(folder, header)
    gates = windows_gates.find_gates_in(netlist, TOP, PATHS)
    gate_saves, gate_writes = windows_gates.deck_lines(gates)
    decks.write_deck("windows8.sp", folder, "windows8", header, netlist, gate_saves + [CLOCK_SAVE],
                     gate_writes + [CLOCK_WRITE], parameters)
    decks.write_deck("delay8.sp", folder, "delay8", header, netlist)
    decks.write_deck("passives8.sp", folder, "passives8", header, netlist, parameters=parameters)
    decks.write_deck("loop8.sp", folder, "loop8", nominal, netlist,
                     parameters=list(parameters) + [model_bench.CODE_ALONE])
    decks.write_deck("noise8.sp", folder, "noise8", nominal, netlist, parameters=parameters)
    decks.write_deck("ota1_branches8.sp", folder, "ota1_branches8", nominal, netlist, parameters=parameters)


def window_report(windows):
    """The windows deck's figures that the rows read, with the charge part of the path spread in ps of the window."""
    try:
        result = {name: windows[name] for name in WINDOW_FIGURES}
        for path in range(PATHS):
            for name in (f"hold_overlap{path}_ps", f"hold_current{path}_ua"):
                result[name] = windows[name]
    except KeyError as error:
        raise BenchError(f"the windows figures have no {error.args[0]}") from None
    result["path_spread_edge_ps"] = model_bench.edge_spread_ps(windows, PERIOD)
    return result


def branch_figures(folder, netlist, code, passives):
    """OTA1's two branches from the branch deck, and the assistant with out1's impedance where the netlist holds it.

    passives gives the unit resistor and C1 at this corner and code.
    """
    figures = ota1_branches.figures(folder)
    assist = block_figures.assist_block(netlist)
    if assist is not None:
        figures.update(block_figures.assist_figures(passives, code, assist, C1_UNITS))
        figures.update(model_bench.out1_figures(folder))
    return figures


def loop(figures, noise=True):
    values = model_bench.printed(figures)
    return blocks.loop_from_figures(values, noise, PATHS, PERIOD, CLOCK_HIGH, own_rf=True).with_values(
        rin_units=blocks.number(values, "rin_units", 5, 7), roff_units=blocks.number(values, "roff_units", 3, 5))


def settled_resistors(log, unit_kohm, paths=PATHS):
    """Each path's Rf over the replica's seven units, and Rin and Roff in units, from the passives deck.

    The deck holds every window open on VREFP for 27 ns, and the windows deck's own reading
    of Rf has not settled within a 2.5 ns window, so the model takes this one.  A pin current
    under half of 0.6 V over the path's Rf is a window that did not open, and fails, and so
    do Rin and Roff outside 5 to 7 and 3 to 5 units.
    """
    names = ([f"rf{path}_kohm" for path in range(paths)] + [f"pin{path}_ua" for path in range(paths)]
             + ["rin_cell_kohm", "roff_cell_kohm"])
    printed = block_figures.read_printed(log, names)
    if not unit_kohm > 0:
        raise BenchError(f"the unit resistance is {unit_kohm} kOhm")
    result = {"rin_units": printed["rin_cell_kohm"] / unit_kohm, "roff_units": printed["roff_cell_kohm"] / unit_kohm}
    for name, (low, high) in (("rin_units", (5, 7)), ("roff_units", (3, 5))):
        if not low < result[name] < high:
            raise BenchError(f"{name} reads {result[name]:.6g}, outside {low} to {high}")
    for path in range(paths):
        ohm = 1e3 * printed[f"rf{path}_kohm"]
        current = 1e-6 * printed[f"pin{path}_ua"]
        if not ohm > 0 or not 0.5 * VOLTS / ohm < current < VOLTS / ohm:
            raise BenchError(f"path {path}'s held window reads {ohm:.6g} Ohm at {current * 1e6:.6g} uA")
        result[f"rf{path}"] = ohm / (kd1s.Loop.rf_units * 1e3 * unit_kohm)
    return result


def sndr_figures(figures):
    """SNDR at each OSR with the noise estimate, three fixed draws averaged in power."""
    noisy = loop(figures)
    records = []
    for seed in NOISE_SEEDS:
        kd1s.tone_sndr(noisy.with_values(noise_seed=seed), samples=SAMPLES, record=records)
    result = model_bench.osr_figures(records, osrs=OSRS, period=PERIOD)
    result["sndr_db"] = result[f"sndr_osr{OSRS[0]}_db"]
    return result


def model_errors(figures):
    """The model's signed DC error at each rail, without the noise estimate, as on the transistors."""
    quiet = loop(figures, noise=False)
    return {rail: kd1s.dc_error_mv(quiet, rail) for rail in MODEL_RAILS}


def error_figures(errors, transistor_errors):
    result = {f"model_error_{rail:.2f}_mv".replace(".", "v", 1): error for rail, error in errors.items()}
    result["model_error_middle_mv"] = max(abs(errors[rail]) for rail in MIDDLE_RAILS)
    if sorted(transistor_errors) != sorted(RAILS):
        raise BenchError("the transistors did not run at both span ends")
    result["delta_mv"] = max(abs(errors[rail] - transistor_errors[rail]) for rail in RAILS)
    return result


def main():
    report = model_bench.Report()
    try:
        folder, header, netlist = decks.signoff_files()
        sample = decks.has_mismatch(header)
        code = bank_code.bench_code()
        parameters = bank_code.code_parameters(code)
        # a mismatch sample's rows read the windows figures and the SNDR alone, so the
        # whole-modulator runs, more than half of the bench's CPU time, are left out there
        rails = () if sample else RAILS
        running = {rail: start_transistor_run(folder, header, netlist, rail, parameters) for rail in rails}
        write_block_decks(folder, header, netlist, parameters)
        started = [decks.start(folder, name) for name in DECKS]
    except (BenchError, OSError) as error:
        print(f"model8_bench: {error}", file=sys.stderr)
        return 1

    report({"code": code})

    # the transistors' figures stand on their own, so a failing block deck costs only the model's
    if not sample:
        try:
            decks.finish_all(running.values())
            measured, transistor_errors = transistor_figures({rail: process.folder
                                                              for rail, process in running.items()})
            report(measured)
        except (BenchError, OSError) as error:
            print(f"model8_bench: {error}", file=sys.stderr)
            decks.finish_all(started, quiet=True)
            return 1

    try:
        try:
            decks.finish(started[0])
            windows, clocks = model_bench.window_figures(folder, PATHS, PERIOD, "clk400")
            report(window_report(windows))
        except (BenchError, OSError):
            decks.finish_all(started[1:], quiet=True)
            raise
        report(clocks)
        decks.finish_all(started[1:])
        figures = model_bench.read_block_figures(folder, windows, clocks, PATHS, PERIOD, "8")
        figures.update(settled_resistors(os.path.join(folder, "passives8.log"), figures["unit_kohm"]))
        figures.update(branch_figures(folder, netlist, code, figures))
        report(figures)
        report(sndr_figures(figures))
        if not sample:
            report(error_figures(model_errors(figures), transistor_errors))
            report(model_bench.droop_figures(figures, folder, loop(figures), droop.EIGHT_PATHS, DROOP_STEPS,
                                             DROOP_SEEDS))
    except (BenchError, blocks.FigureError, amplifier.FitError, kd1s.ModelError, droop.DroopError,
            OSError) as error:
        print(f"model8_bench: model side: {error}", file=sys.stderr)
        # a sample has no transistor figures, so without its windows figures it has none
        return 0 if not sample or "path_spread_pct" in report.shown else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
