"""Sweep the two zero time constants of the loop and print SQNR and swings.

Run from the project root: python3 model/choose.py.  The amplifiers are
ideal and the noise floor is off, so the SQNR is the loop's own.
"""

import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kd1s

ZERO1 = (1.1, 1.2, 1.3, 1.4, 1.5)
ZERO2 = (0.5, 0.6, 0.7, 0.8, 0.9)
SEEDS = 3


def main():
    base = kd1s.Loop()
    print("r2c1_T  r4c2_T  sqnr_db  out1_min  out1_max  out2_min  out2_max   (swings at x = 0.8)")
    for zero1, zero2 in itertools.product(ZERO1, ZERO2):
        loop = base.with_values(r2=zero1 * kd1s.PERIOD / base.c1, r4=zero2 * kd1s.PERIOD / base.c2)
        # three tone phases average out the estimate's spread
        results = []
        for seed in range(SEEDS):
            sqnr, _, _ = kd1s.tone_sndr(loop, samples=1 << 15, frequency=100e3 * (1 + 0.01 * seed))
            results.append(sqnr)
        _, out1, out2 = kd1s.simulate(loop, 2.10, 4000)
        print(f"{zero1:6.2f}  {zero2:6.2f}  {np.mean(results):7.1f}  {out1[0]:8.3f}  {out1[1]:8.3f}"
              f"  {out2[0]:8.3f}  {out2[1]:8.3f}")


if __name__ == "__main__":
    main()
