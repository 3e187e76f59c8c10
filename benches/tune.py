"""Tune bench: the tuner-only deck at one corner or mismatch sample, then the loop's products at its code."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import block_figures  # noqa: E402
import model_bench  # noqa: E402
from bank_code import CODES, code_parameters  # noqa: E402
from wrdata import BenchError  # noqa: E402

# typical corner's products at code 13, without mismatch, from this bench's passives deck at tt_1v80_27c
TARGET_NS = {"rin_c1": 39.503, "r3_c2": 50.196, "r4_c2": 6.0297}

PRODUCTS = {"rin_c1": ("rin_kohm", "c1_pf"), "r3_c2": ("r3_kohm", "c2_pf"), "r4_c2": ("r4_kohm", "c2_pf")}


def run_tuner(folder, header, netlist):
    """Code and time from the release of rst_n to tuned, from the tuner-only deck run in folder."""
    model_bench.write_deck("tune.sp", folder, "tune", header, netlist)
    log = model_bench.simulate(folder, "tune")
    return read_tune(log)


def read_tune(log):
    """Code and tuned_ns from a tune deck's log; a run that never tuned raises BenchError."""
    printed = block_figures.read_printed(log, ["code", "tuned_ns"])
    code, tuned_ns = printed["code"], printed["tuned_ns"]
    if code != int(code) or not 0 <= code < CODES:
        raise BenchError(f"{log} prints code {code:g}, not a code from 0 to {CODES - 1}")
    if tuned_ns <= 0:
        raise BenchError(f"{log} prints tuned_ns {tuned_ns:g}, so tuned did not rise after the release")
    return int(code), tuned_ns


def measure_products(folder, header, netlist, code):
    """Rin C1, R3 C2 and R4 C2 in ns at code, from the passives deck of the loop's own cells run in folder."""
    model_bench.write_deck("passives.sp", folder, "passives", header, netlist, parameters=code_parameters(code))
    log = model_bench.simulate(folder, "passives")
    return products_from(block_figures.read_printed(log, ["rin_kohm", "r3_kohm", "r4_kohm", "c1_pf", "c2_pf"]))


def products_from(values):
    return {name: values[resistor] * values[capacitor] for name, (resistor, capacitor) in PRODUCTS.items()}


def residuals(products, targets=TARGET_NS):
    """Each product's residual against its target in %, and the worst magnitude as residual_pct."""
    result = {}
    for name in PRODUCTS:
        if name not in products:
            raise BenchError(f"no {name} product")
        if not products[name] > 0:
            raise BenchError(f"{name} product is {products[name]!r}")
        result[f"residual_{name}_pct"] = 100 * (products[name] / targets[name] - 1)
    result["residual_pct"] = max(abs(value) for value in result.values())
    return result


def main():
    try:
        folder, header, netlist = model_bench.signoff_files()
        code, tuned_ns = run_tuner(folder, header, netlist)
        products = measure_products(folder, header, netlist, code)
        print(f"code = {code}")
        print(f"tuned_ns = {tuned_ns:.6g}")
        for name, value in products.items():
            print(f"{name}_ns = {value:.6g}")
        for name, value in residuals(products).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
