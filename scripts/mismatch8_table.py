"""Path spread, its parts and the model's SNDR of each mismatch sample of the variant's model bench.

python3 scripts/mismatch8_table.py SIGNOFF_FOLDER
"""

import glob
import math
import os
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")
COLUMNS = (("code", "Code", "{:.0f}"), ("path_spread_pct", "Path spread (%)", "{:.4f}"),
           ("path_spread_charge_pct", "Edge part (%)", "{:.4f}"), ("path_spread_edge_ps", "Edge part (ps)", "{:.2f}"),
           ("path_spread_rf_pct", "Rf part (%)", "{:.4f}"), ("sndr_db", "SNDR at OSR 128 (dB)", "{:.2f}"))
WINDOW_PS = 2500.0


class TableError(Exception):
    pass


def figures(log):
    if not os.path.exists(log):
        raise TableError(f"{log} is missing")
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
                raise TableError(f"{log} prints {match.group(1)} as {match.group(2)}") from None
    missing = [name for name, _, _ in COLUMNS if name not in found]
    if missing:
        raise TableError(f"{log} has no {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name, _, _ in COLUMNS):
        raise TableError(f"{log} prints a figure that is not a number")
    # the edge part in ps is the charge part of the 2.5 ns window, to the printed digits
    edge = found["path_spread_charge_pct"] / 100 * WINDOW_PS
    if abs(edge - found["path_spread_edge_ps"]) > 1e-4 * max(edge, 1e-3):
        raise TableError(f"{log} prints an edge part of {found['path_spread_edge_ps']:g} ps for "
                         f"{found['path_spread_charge_pct']:g} % of the window")
    return found


def samples(folder):
    runs = {}
    for run in glob.glob(os.path.join(folder, "spec", "model", "*_sample_*")):
        match = SAMPLE.search(run)
        if match:
            runs[int(match.group(1))] = run
    if not runs:
        raise TableError(f"{folder} has no model bench sample")
    return {number: figures(os.path.join(runs[number], "command.log")) for number in sorted(runs)}


def table(results):
    lines = ["| Sample | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for number, found in results.items():
        lines.append(f"| {number} | " + " | ".join(form.format(found[name]) for name, _, form in COLUMNS) + " |")
    values = list(results.values())
    lines.append("")
    lines.append(f"worst path spread {max(found['path_spread_pct'] for found in values):.4f} %, "
                 f"largest edge part {max(found['path_spread_edge_ps'] for found in values):.2f} ps, "
                 f"largest Rf part {max(found['path_spread_rf_pct'] for found in values):.4f} %, "
                 f"lowest SNDR {min(found['sndr_db'] for found in values):.2f} dB over {len(values)} samples")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print("usage: mismatch8_table.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(samples(sys.argv[1])))
    except TableError as error:
        print(f"mismatch8_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
