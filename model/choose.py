"""Sweep of the two zeros and the R4 lead with the full model, from one model bench log.

    python3 model/choose.py build/work/model/tt/spec/model/tt_1v80_27c/command.log
"""

import itertools
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import kd1s  # noqa: E402

ZERO1 = (1.3, 1.5, 1.7, 1.9)
ZERO2 = (0.7, 0.9, 1.1, 1.3)
LEAD2 = (1.44e-9, 0.7e-9, 0.35e-9, 0.0)
FREQUENCIES = (85e3, 100e3, 115e3)
SAMPLES = 1 << 15
WORKERS = 2


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()] = float(value)
    return figures


def variant(base, zero1, zero2, lead2):
    r2 = zero1 * kd1s.PERIOD / base.c1
    r4 = zero2 * kd1s.PERIOD / base.c2
    return base.with_values(r2=r2, clead1=base.clead1 * base.r2 / r2, r4=r4, clead2=lead2 / r4)


def evaluate(arguments):
    base, zero1, zero2, lead2 = arguments
    loop = variant(base, zero1, zero2, lead2)
    results = [kd1s.tone_sndr(loop, samples=SAMPLES, frequency=frequency)[0] for frequency in FREQUENCIES]
    sqnr = -10 * np.log10(np.mean(10 ** (-np.array(results) / 10)))
    _, out1, out2 = kd1s.simulate(loop, 2.10, 4000)
    return zero1, zero2, lead2, sqnr, max(map(abs, out1)), max(map(abs, out2))


def main():
    if len(sys.argv) != 2:
        print("usage: python3 model/choose.py MODEL_BENCH_LOG", file=sys.stderr)
        return 1
    base = blocks.loop_from_figures(read_figures(sys.argv[1]), noise=False)
    cases = [(base, *case) for case in itertools.product(ZERO1, ZERO2, LEAD2)]
    print("r2c1_T  r4c2_T  lead2_ns  sqnr_db  out1_v  out2_v")
    with ProcessPoolExecutor(WORKERS) as pool:
        for zero1, zero2, lead2, sqnr, out1, out2 in pool.map(evaluate, cases):
            print(f"{zero1:6.2f}  {zero2:6.2f}  {1e9 * lead2:8.2f}  {sqnr:7.1f}  {out1:6.3f}  {out2:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
