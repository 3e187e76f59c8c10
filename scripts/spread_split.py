"""Path spread of each model bench sample split into its window-width, remaining-charge, tail and Rf parts.

python3 scripts/spread_split.py SIGNOFF_FOLDER
"""

import glob
import os
import re
import sys

import numpy as np

PATHS = 4
PERIOD_NS = 5.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")
PARTS = ("path_spread_pct", "path_spread_charge_pct", "path_spread_rf_pct")


class SplitError(Exception):
    pass


def figures(log):
    if not os.path.exists(log):
        raise SplitError(f"{log} is missing")
    with open(log, errors="replace") as handle:
        return figures_from(handle.read(), log)


def figures_from(text, log="the log"):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SplitError(f"{log} prints {match.group(1)} as {match.group(2)}") from None
    wanted = [f"{name}{path}" for name in ("charge", "rf", "tail") for path in range(PATHS)]
    wanted += [f"width{path}_ns" for path in range(PATHS)] + list(PARTS)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SplitError(f"{log} has no {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in wanted):
        raise SplitError(f"{log} prints a figure that is not a number")
    return found


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def split(found):
    """Each path's charge deviation, in % of the mean charge, and its width share.

    A path whose window is longer by dt delivers dt over the 5 ns period more of the
    replica's charge, so that share comes off and the rest is the gates and far ends.
    The tail, the charge that the far end sends after its gate has closed, is the part
    of the rest that the hold's timing sets.
    """
    charges = np.array([found[f"charge{path}"] for path in range(PATHS)])
    widths = np.array([found[f"width{path}_ns"] for path in range(PATHS)])
    tails = np.array([found[f"tail{path}"] for path in range(PATHS)])
    if not charges.mean() > 0:
        raise SplitError("the mean charge is not positive")
    charge = 100 * (charges / charges.mean() - 1)
    width = 100 * (widths - widths.mean()) / PERIOD_NS / charges.mean()
    rest = charge - width
    printed = found["path_spread_charge_pct"]
    if abs(rms(charge) - printed) > 1e-3 * max(printed, 1e-3) + 1e-5:
        raise SplitError(f"the charges give {rms(charge):.4f} % where the bench printed {printed:.4f} %")
    tail = 100 * (tails - tails.mean()) / charges.mean()
    return {"total": found["path_spread_pct"], "charge": rms(charge), "width": rms(width),
            "rest": rms(rest), "tail": rms(tail), "rf": found["path_spread_rf_pct"],
            "cross": float(np.mean(2 * width * rest)), "worst_width_ps": 1e3 * float(np.ptp(widths))}


def samples(folder):
    runs = {}
    for run in glob.glob(os.path.join(folder, "spec", "model", "*_sample_*")):
        match = SAMPLE.search(run)
        if match:
            runs[int(match.group(1))] = run
    if not runs:
        raise SplitError(f"{folder} has no model bench sample")
    return {number: split(figures(os.path.join(runs[number], "command.log"))) for number in sorted(runs)}


def report(results):
    columns = ("total", "charge", "width", "rest", "tail", "rf", "cross", "worst_width_ps")
    lines = [f"{'sample':>6}" + "".join(f"{name:>15}" for name in columns)]
    for number, parts in results.items():
        lines.append(f"{number:6d}" + "".join(f"{parts[name]:15.4f}" for name in columns))
    lines.append(f"{'rms':>6}" + "".join(f"{rms([parts[name] for parts in results.values()]):15.4f}"
                                        for name in columns[:6]))
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print("usage: spread_split.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        print(report(samples(sys.argv[1])))
    except SplitError as error:
        print(f"spread_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
