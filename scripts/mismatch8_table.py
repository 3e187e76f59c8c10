"""Path spread, its parts and the model's SNDR of each mismatch sample of the variant's model bench.

python3 scripts/mismatch8_table.py SIGNOFF_FOLDER
"""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import block_figures  # noqa: E402
from wrdata import BenchError  # noqa: E402

SAMPLE = re.compile(r"_sample_(\d+)$")
COLUMNS = (("code", "Code", "{:.0f}"), ("path_spread_pct", "Path spread (%)", "{:.4f}"),
           ("path_spread_charge_pct", "Edge part (%)", "{:.4f}"), ("path_spread_edge_ps", "Edge part (ps)", "{:.2f}"),
           ("path_spread_rf_pct", "Rf part (%)", "{:.4f}"), ("sndr_db", "SNDR at OSR 128 (dB)", "{:.2f}"))
WINDOW_PS = 2500.0


class TableError(Exception):
    pass


def figures(log):
    try:
        found = block_figures.read_printed(log, [name for name, _, _ in COLUMNS])
    except BenchError as error:
        raise TableError(str(error)) from None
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
