"""Windows bench: the windows deck with every reference and hold gate's channel current saved."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_bench  # noqa: E402
import windows_gates  # noqa: E402
import windows_post  # noqa: E402
from wrdata import BenchError  # noqa: E402

# ngspice prints a missing vector's error after the progress counter, not at a line start
LOG_ERROR = re.compile(r"\berror:", re.IGNORECASE)


def run(folder, header, netlist):
    """Write the deck for the gates found in netlist, simulate it and measure its windows."""
    gates = windows_gates.find_gates_in(netlist)
    before_run, before_end = windows_gates.deck_lines(gates)
    model_bench.write_deck("windows.sp", folder, "windows", header, netlist, before_run, before_end)
    log = model_bench.simulate(folder, "windows")
    with open(log) as handle:
        for line in handle:
            if LOG_ERROR.search(line):
                raise BenchError(f"windows.sp: {line.strip()[-200:]}")
    return windows_post.analyse(windows_post.read_columns(os.path.join(folder, windows_post.DATA_FILE)))


def main():
    try:
        figures = run(*model_bench.signoff_files())
    except (BenchError, OSError) as error:
        print(f"windows_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
