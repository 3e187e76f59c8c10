"""Rail estimate from the modulator's bits, for the dc_track bench."""

import os
import sys

import numpy as np

from wrdata import BenchError, read_wrdata

OFFSET = 1.30
FULL_SCALE = 1.00


def columns_for(paths):
    return [f"ck{k}" for k in range(paths)] + [f"b{k}" for k in range(paths)] + ["vrail", "vdda"]


COLUMNS = columns_for(4)


def bit_sequence(columns, paths=4):
    """Bits in sampling order, from rows taken while the sampling path's comparator clock is high.

    The path whose clock is high holds the sample of its row, so exactly one clock must be high.
    """
    half = columns["vdda"] / 2
    clocks = np.stack([columns[f"ck{k}"] > half for k in range(paths)], axis=1)
    bits = np.stack([columns[f"b{k}"] > half for k in range(paths)], axis=1)
    high = clocks.sum(axis=1)
    if np.any(high != 1):
        row = int(np.argmax(high != 1))
        raise BenchError(f"row {row} has {int(high[row])} comparator clocks high, not one")
    path = np.argmax(clocks, axis=1)
    return bits[np.arange(len(path)), path].astype(float)


def sinc3_weights(length):
    """Triple box convolution over about length samples, summing to one."""
    box = np.ones(max(1, length // 3))
    weights = np.convolve(np.convolve(box, box), box)
    return weights / weights.sum()


def rail_estimate(bits):
    if len(bits) < 48:
        raise BenchError(f"{len(bits)} samples are too few for a sinc-cubed mean")
    weights = sinc3_weights(len(bits))
    mean = float(np.dot(bits[:len(weights)], weights))
    return OFFSET + FULL_SCALE * mean, mean


def rail_error_mv(path, paths=4):
    """Signed DC error in mV (estimate less rail) from a whole-modulator run's bits file, and its rail."""
    columns = read_wrdata(path, columns_for(paths))
    estimate, _ = rail_estimate(bit_sequence(columns, paths))
    rail = float(columns["vrail"].mean())
    return 1e3 * (estimate - rail), rail


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = read_wrdata(os.path.join(folder, "bits.txt"), COLUMNS)
        bits = bit_sequence(columns)
        estimate, mean = rail_estimate(bits)
    except BenchError as error:
        print(f"bitmean: {error}", file=sys.stderr)
        return 1
    rail = float(columns["vrail"].mean())
    print(f"bit_mean = {mean:.6f}")
    print(f"rail_estimate_v = {estimate:.6f}")
    print(f"error_mv = {abs(estimate - rail) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
