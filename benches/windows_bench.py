"""Windows bench: the windows deck of 4 or 8 paths (--paths) with every reference and hold gate's channel current saved."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bank_code  # noqa: E402
import decks  # noqa: E402
import windows_gates  # noqa: E402
import windows_post  # noqa: E402
from wrdata import BenchError  # noqa: E402

# deck, top cell and timing of each path count
VARIANTS = {
    4: ("windows", "quantizer", windows_post.FOUR),
    8: ("windows8", "quantizer8", windows_post.EIGHT),
}


def run(folder, header, netlist, paths=4):
    """Write the deck for the gates found in netlist, simulate it and measure its windows."""
    if paths not in VARIANTS:
        raise BenchError(f"no windows deck for {paths} paths")
    deck, top, timing = VARIANTS[paths]
    gate_saves, gate_writes = windows_gates.deck_lines(windows_gates.find_gates_in(netlist, top, paths))
    decks.write_deck(f"{deck}.sp", folder, deck, header, netlist, gate_saves, gate_writes,
                     bank_code.code_parameters(bank_code.bench_code()))
    decks.simulate(folder, deck)
    columns = windows_post.read_columns(os.path.join(folder, windows_post.DATA_FILE), paths=paths)
    return windows_post.analyse(columns, timing=timing)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--paths", type=int, default=4, choices=sorted(VARIANTS))
    options = parser.parse_args(argv)
    try:
        figures = run(*decks.signoff_files(), paths=options.paths)
    except (BenchError, OSError) as error:
        print(f"windows_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
