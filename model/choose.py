"""Sweep of the two zeros and the R4 lead with the full model, over the corners at once.

    python3 model/choose.py TT_LOG SS_LOG FF_LOG

Each log is the command.log of a model bench run at one corner, at that corner's ideal
bank code (13, 1 and 30 at tt, ss and ff).  A case scales R2 and R4 by the same factor at
every corner, as a change of the drawn values would, so that each corner keeps its own
residual product; the first log's corner names the zeros.
"""

import itertools
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import kd1s  # noqa: E402

ZERO1 = (1.6, 1.8, 2.0)
ZERO2 = (1.0, 1.2, 1.4)
# 8, 7 and 6 units of the bank cell with R4 at tt
LEAD2 = (0.96, 0.84, 0.72)
FREQUENCIES = (85e3, 100e3, 115e3)
SAMPLES = 1 << 15
WORKERS = 2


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


def variant(base, scale1, scale2, lead_scale2):
    """R2 and R4 scaled with their lead time constants kept, the R4 lead scaled apart."""
    r2 = base.r2 * scale1
    r4 = base.r4 * scale2
    return base.with_values(r2=r2, clead1=base.clead1 / scale1, r4=r4,
                            clead2=base.clead2 * lead_scale2 / scale2)


def evaluate(arguments):
    base, scale1, scale2, lead_scale2 = arguments
    loop = variant(base, scale1, scale2, lead_scale2)
    results = [kd1s.tone_sndr(loop, samples=SAMPLES, frequency=frequency)[0] for frequency in FREQUENCIES]
    sqnr = -10 * np.log10(np.mean(10 ** (-np.array(results) / 10)))
    _, out1, out2 = kd1s.simulate(loop, 2.10, 4000)
    return sqnr, max(map(abs, out1)), max(map(abs, out2))


def main():
    if len(sys.argv) < 2:
        print("usage: python3 model/choose.py MODEL_BENCH_LOG [MODEL_BENCH_LOG ...]", file=sys.stderr)
        return 1
    bases = [blocks.loop_from_figures(read_figures(path), noise=False) for path in sys.argv[1:]]
    first = bases[0]
    cases = []
    for zero1, zero2, lead2 in itertools.product(ZERO1, ZERO2, LEAD2):
        scale1 = zero1 * kd1s.PERIOD / (first.r2 * first.c1)
        scale2 = zero2 * kd1s.PERIOD / (first.r4 * first.c2)
        lead_scale2 = lead2 * 1e-9 / (first.r4 * first.clead2)
        cases.append((zero1, zero2, lead2, [(base, scale1, scale2, lead_scale2) for base in bases]))
    print("r2c1_T  r4c2_T  lead2_ns  " + "  ".join(f"sqnr{k}_db" for k in range(len(bases))) + "  worst_db  out1_v  out2_v")
    with ProcessPoolExecutor(WORKERS) as pool:
        for zero1, zero2, lead2, runs in cases:
            results = list(pool.map(evaluate, runs))
            sqnrs = [result[0] for result in results]
            out1 = max(result[1] for result in results)
            out2 = max(result[2] for result in results)
            print(f"{zero1:6.2f}  {zero2:6.2f}  {lead2:8.2f}  " + "  ".join(f"{value:8.1f}" for value in sqnrs)
                  + f"  {min(sqnrs):8.1f}  {out1:6.3f}  {out2:6.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
