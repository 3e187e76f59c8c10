"""Windows bench: the windows deck with every reference and hold gate's channel current saved."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bank_code  # noqa: E402
import decks  # noqa: E402
import model_bench  # noqa: E402
import windows_post  # noqa: E402
from wrdata import BenchError  # noqa: E402


def run(folder, header, netlist):
    """Write the deck for the gates found in netlist, simulate it and measure its windows."""
    model_bench.write_windows_deck(folder, header, netlist, parameters=bank_code.code_parameters(bank_code.bench_code()))
    decks.simulate(folder, "windows")
    return windows_post.analyse(windows_post.read_columns(os.path.join(folder, windows_post.DATA_FILE)))


def main():
    try:
        figures = run(*decks.signoff_files())
    except (BenchError, OSError) as error:
        print(f"windows_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
