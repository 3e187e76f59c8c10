"""Sweep of both zeros and both leads with the full model, over the corners at once.

    python3 model/choose.py [--zero1 T,..] [--zero2 T,..] [--lead1 UNITS,..] [--lead2 UNITS,..] TT_LOG SS_LOG FF_LOG

Each log is the command.log of a model bench run at one corner, with its own tuner deck's
tune/tune.log beside it.  A case scales R2 and R4 by the same factor at every corner, as a
change of the drawn lengths would, so that each corner keeps its own residual product, and
gives each lead a whole number of bank units at every corner; the first log's corner names
the zeros.  Each case prints the worst corner's SQNR (records about tone centres 0.3 mV
apart, averaged in power), both swings at x = 0.8 and the model bench's droop figure, the
worst of the corners each.
"""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bank_code  # noqa: E402
import blocks  # noqa: E402
import kd1s  # noqa: E402
import model_bench  # noqa: E402

ZERO1 = (1.4, 1.6, 1.8)
ZERO2 = (0.8, 1.0, 1.2)
RECORDS = 4
CENTRE_STEP = 0.3e-3
WORKERS = 2
# C1 is 4 x (37 + code) units and C2 37 + code units
FIXED_UNITS = 37
C1_PER_C2 = 4


class Corner:
    """One model bench run: its printed figures, its folder and its own code's unit capacitances."""

    def __init__(self, log):
        self.figures = read_figures(log)
        self.folder = os.path.dirname(os.path.abspath(log))
        code, _ = bank_code.read_tune(os.path.join(self.folder, bank_code.TUNE_FOLDER, "tune.log"))
        self.unit1_pf = self.figures["c1_pf"] / (C1_PER_C2 * (FIXED_UNITS + code))
        self.unit2_pf = self.figures["c2_pf"] / (FIXED_UNITS + code)

    def lead_units(self):
        return round(self.figures["clead1_pf"] / self.unit1_pf), round(self.figures["clead2_pf"] / self.unit2_pf)


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    continue
    return figures


def variant(corner, scale1, scale2, lead1, lead2):
    """The corner's figures with R2 and R4 scaled and each lead at its unit count."""
    figures = dict(corner.figures)
    figures["r2_kohm"] *= scale1
    figures["r4_kohm"] *= scale2
    figures["clead1_pf"] = lead1 * corner.unit1_pf
    figures["clead2_pf"] = lead2 * corner.unit2_pf
    return model_bench.printed(figures)


def centres(records=RECORDS, step=CENTRE_STEP):
    return 1.80 + step * (np.arange(records) - 0.5 * (records - 1))


def evaluate(task):
    """One record's SQNR, or the swings and the droop figure, of one case at one corner."""
    figures, folder, centre = task
    quiet = blocks.loop_from_figures(figures, noise=False)
    if centre is not None:
        return kd1s.tone_sndr(quiet, samples=model_bench.SAMPLES, centre=centre)[0]
    _, out1, out2 = kd1s.simulate(quiet, model_bench.SWING_RAIL, model_bench.SWING_SAMPLES)
    droop = model_bench.droop_figures(figures, folder)["droop_worst_mv"]
    return max(map(abs, out1)), max(map(abs, out2)), droop


def in_power(values):
    return -10 * np.log10(np.mean(10 ** (-np.asarray(values) / 10)))


def numbers(text, kind=float):
    return tuple(kind(value) for value in text.split(","))


def main():
    parser = argparse.ArgumentParser(description="sweep of R2 C1, R4 C2 and both leads over the corners")
    parser.add_argument("logs", nargs="+", help="model bench command.log of each corner, the zeros' corner first")
    parser.add_argument("--zero1", type=numbers, default=ZERO1, help="R2 C1 in periods at the first corner")
    parser.add_argument("--zero2", type=numbers, default=ZERO2, help="R4 C2 in periods at the first corner")
    parser.add_argument("--lead1", type=lambda text: numbers(text, int), help="units across R2, the first log's by default")
    parser.add_argument("--lead2", type=lambda text: numbers(text, int), help="units across R4, the first log's by default")
    parser.add_argument("--records", type=int, default=RECORDS)
    arguments = parser.parse_args()
    corners = [Corner(log) for log in arguments.logs]
    first = corners[0].figures
    lead1s, lead2s = [(units,) for units in corners[0].lead_units()]

    cases = [(zero1, zero2, lead1, lead2) for zero1 in arguments.zero1 for zero2 in arguments.zero2
             for lead1 in arguments.lead1 or lead1s for lead2 in arguments.lead2 or lead2s]
    tasks = []
    for zero1, zero2, lead1, lead2 in cases:
        scale1 = zero1 * kd1s.PERIOD / (1e3 * first["r2_kohm"] * 1e-12 * first["c1_pf"])
        scale2 = zero2 * kd1s.PERIOD / (1e3 * first["r4_kohm"] * 1e-12 * first["c2_pf"])
        for corner in corners:
            figures = variant(corner, scale1, scale2, lead1, lead2)
            tasks += [(figures, corner.folder, centre) for centre in [None, *centres(arguments.records)]]

    print("r2c1_T  r4c2_T  lead1  lead2  " + "  ".join(f"sqnr{k}_db" for k in range(len(corners)))
          + "  worst_db  out1_v  out2_v  droop_mv", flush=True)
    per_case = len(corners) * (arguments.records + 1)
    with ProcessPoolExecutor(WORKERS) as pool:
        results = pool.map(evaluate, tasks)
        for zero1, zero2, lead1, lead2 in cases:
            done = [next(results) for _ in range(per_case)]
            rows = [done[k:k + arguments.records + 1] for k in range(0, per_case, arguments.records + 1)]
            sqnrs = [in_power(row[1:]) for row in rows]
            out1 = max(row[0][0] for row in rows)
            out2 = max(row[0][1] for row in rows)
            droop = max(row[0][2] for row in rows)
            print(f"{zero1:6.2f}  {zero2:6.2f}  {lead1:5d}  {lead2:5d}  " + "  ".join(f"{value:8.2f}" for value in sqnrs)
                  + f"  {min(sqnrs):8.2f}  {out1:6.3f}  {out2:6.3f}  {droop:8.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
