"""Worst word error after the droop step, for the droop bench.

The deck writes clk50, valid, the word bits (w12 first, as dac_bridge
levels of 0 and 1 V), the rail pin and VDDA.  A word is read in the middle
of each clk50 cycle in which valid is high.
"""

import os
import sys

import numpy as np

from wrdata import BenchError, read_wrdata

OFFSET = 1.30
FULL_SCALE = 1.00
WORD_BITS = 13
# the step starts at 600 ns, and words count from 1.5 us later
MEASURE_FROM = 2.1e-6
COLUMNS = ["clk50", "valid"] + [f"w{bit}" for bit in range(WORD_BITS - 1, -1, -1)] + ["vrail", "vdda"]


def words(columns, start=MEASURE_FROM):
    """(time, word, rail) for every valid word read after start."""
    time = columns["time"]
    clock = columns["clk50"] > columns["vdda"] / 2
    rises = np.flatnonzero(clock[1:] & ~clock[:-1]) + 1
    if len(rises) < 2:
        raise BenchError("clk50 has fewer than two rising edges")
    cycle = float(np.median(np.diff(time[rises])))
    found = []
    for rise in rises:
        middle = time[rise] + cycle / 2
        if middle < start or middle > time[-1]:
            continue
        index = int(np.searchsorted(time, middle))
        if columns["valid"][index] < 0.75:
            continue
        levels = np.array([columns[f"w{bit}"][index] for bit in range(WORD_BITS - 1, -1, -1)])
        if np.any(np.abs(levels - 0.5) < 0.25):
            raise BenchError(f"word at {middle * 1e9:.1f} ns has an unknown bit")
        value = int("".join("1" if level > 0.5 else "0" for level in levels), 2)
        found.append((middle, value, float(columns["vrail"][index])))
    if not found:
        raise BenchError("no valid word after the measurement start")
    return found


def worst_error_mv(found):
    errors = [abs(OFFSET + FULL_SCALE * value / 4096 - rail) * 1e3 for _, value, rail in found]
    return max(errors), len(errors)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = words(read_wrdata(os.path.join(folder, "words.txt"), COLUMNS))
    except BenchError as error:
        print(f"droop_post: {error}", file=sys.stderr)
        return 1
    worst, count = worst_error_mv(found)
    print(f"words_read = {count}")
    print(f"track_error_mv = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
