"""Model against transistors on DC tracking error, for the agreement bench."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bitmean  # noqa: E402
import blocks  # noqa: E402
import kd1s  # noqa: E402
import model_bench  # noqa: E402
from wrdata import BenchError, read_wrdata  # noqa: E402

RAILS = (1.65, 1.80, 1.95)
RAIL_LINE = re.compile(r"^xsrc .*\brail=\{vrail\}", re.MULTILINE)


def transistor_error_mv(folder, header, netlist, rail):
    """Signed DC error of the whole modulator at one rail, from its own dc_track run."""
    with open(os.path.join(ROOT, "benches", "dc_track.sp")) as handle:
        if not RAIL_LINE.search(handle.read()):
            raise BenchError("dc_track.sp no longer sets its rail from {vrail}")
    run = os.path.join(folder, f"dc_track_{rail:.2f}")
    os.makedirs(run, exist_ok=True)
    model_bench.write_deck("dc_track.sp", run, "dc_track", header, netlist, parameters=[f".param vrail = {rail}"])
    model_bench.simulate(run, "dc_track")
    columns = read_wrdata(os.path.join(run, "bits.txt"), bitmean.COLUMNS)
    estimate, _ = bitmean.rail_estimate(bitmean.bit_sequence(columns))
    return 1e3 * (estimate - float(columns["vrail"].mean()))


def agreement(model_errors, transistor_errors):
    """Largest magnitude of the model's error less the transistors', over the rails both have."""
    if sorted(model_errors) != sorted(transistor_errors) or not model_errors:
        raise BenchError("the model and the transistors were not run at the same rails")
    return max(abs(model_errors[rail] - transistor_errors[rail]) for rail in model_errors)


def main():
    try:
        folder, header, netlist = model_bench.signoff_files()
        figures = model_bench.block_simulations(folder, header, netlist)
        model_errors = {rail: blocks.dc_error_mv(figures, rail) for rail in RAILS}
        transistor_errors = {rail: transistor_error_mv(folder, header, netlist, rail) for rail in RAILS}
        delta = agreement(model_errors, transistor_errors)
    except (BenchError, blocks.FigureError, kd1s.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for rail in RAILS:
        label = f"{rail:.2f}".replace(".", "v")
        print(f"model_error_{label}_mv = {model_errors[rail]:.4f}")
        print(f"transistor_error_{label}_mv = {transistor_errors[rail]:.4f}")
    print(f"delta_mv = {delta:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
