"""Tune bench: the tuner-only deck at one corner or mismatch sample, then the loop's products at its code."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import block_figures  # noqa: E402
import model_bench  # noqa: E402
from bank_code import CODES  # noqa: E402
from wrdata import BenchError  # noqa: E402

RESISTOR_UNIT = "w=5.73 l=28.0"
CAPACITOR_UNIT = "w=3 l=3"
RIN_UNITS = 6
C1_FIXED = 148
C1_BANK = (4, 8, 16, 32, 64)
C2_FIXED = 37
C2_BANK = (1, 2, 4, 8, 16)
# stand-ins until the banks settle the second integrator's resistors
R3 = "w=0.35 l=49.7"
R4 = "w=1 l=17.9"

# typical corner's products at code 13, without mismatch, from this bench's products deck at tt_1v80_27c
TARGET_NS = {"rin_c1": 39.5012, "r3_c2": 50.0213, "r4_c2": 6.14611}

PRODUCTS = {"rin_c1": ("rin_kohm", "c1_pf"), "r3_c2": ("r3_kohm", "c2_pf"), "r4_c2": ("r4_kohm", "c2_pf")}


def find_code(folder, header, netlist):
    """The code that the tuner-only deck finds, run in folder with the bench's header and netlist."""
    return run_tuner(folder, header, netlist)[0]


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


def passive_lines(code):
    """Rin, C1, R3, C2 and R4 at code, each from a driven node into a held one."""
    bits = [(code >> bit) & 1 for bit in range(len(C1_BANK))]
    lines = ["vrin rin 0 dc 0 ac 1", "vrin_end rin_end 0 dc 0"]
    nodes = ["rin"] + [f"rin_{unit}" for unit in range(1, RIN_UNITS)] + ["rin_end"]
    for unit in range(RIN_UNITS):
        lines.append(f"xrin_{unit} {nodes[unit]} {nodes[unit + 1]} 0 sky130_fd_pr__res_high_po {RESISTOR_UNIT}")
    lines += ["vr3 r3 0 dc 0 ac 1", "vr3_end r3_end 0 dc 0", f"xr3 r3 r3_end 0 sky130_fd_pr__res_high_po {R3}",
              "vr4 r4 0 dc 0 ac 1", "vr4_end r4_end 0 dc 0", f"xr4 r4 r4_end 0 sky130_fd_pr__res_high_po {R4}"]

    # the banks' units as separate instances, so that each part draws its own mismatch
    for name, fixed, bank in [("c1", C1_FIXED, C1_BANK), ("c2", C2_FIXED, C2_BANK)]:
        lines += [f"v{name} {name} 0 dc 0 ac 1", f"v{name}_end {name}_end 0 dc 0",
                  f"x{name}_fixed {name} {name}_end sky130_fd_pr__cap_mim_m3_1 {CAPACITOR_UNIT} mult={fixed} m={fixed}"]
        for bit, units in enumerate(bank):
            if bits[bit]:
                lines.append(f"x{name}_{bit} {name} {name}_end sky130_fd_pr__cap_mim_m3_1 {CAPACITOR_UNIT}"
                             f" mult={units} m={units}")
    return lines


def measure_products(folder, header, netlist, code):
    """Rin C1, R3 C2 and R4 C2 in ns at code, from the products deck run in folder."""
    model_bench.write_deck("tune_products.sp", folder, "tune_products", header, netlist,
                           parameters=passive_lines(code))
    log = model_bench.simulate(folder, "tune_products")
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
