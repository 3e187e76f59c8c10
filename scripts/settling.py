"""Rail estimate of whole-modulator runs saved from early on, against the start of its samples."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bitmean  # noqa: E402
from wrdata import BenchError, read_wrdata  # noqa: E402

PERIOD = 5e-9
FRAME = 4 * PERIOD
# clk200 rises 1 ns in and each row is read 2.5 ns after an edge
READ_OFFSET = 3.5e-9
LEAST_STARTS = 4
# three frames, so that a word seen once settled is part of the loop's repeating pattern
WORD_SAMPLES = 12


def frame_rows(time):
    """Indices of the rows that open a frame, as the deck's first sample row does."""
    phase = (time - READ_OFFSET) / FRAME
    rows = np.flatnonzero(np.abs(phase - np.round(phase)) < 1e-3)
    if not len(rows):
        raise BenchError("no row falls 2.5 ns after a frame's first clk200 edge")
    return rows


def estimates(bits, time, samples):
    """Start time and rail estimate of every samples-long record that opens on a frame.

    A deck of N samples writes N + 1 rows, and the estimate is taken over all of them
    as bitmean takes it.
    """
    rows = samples + 1
    starts, values = [], []
    for row in frame_rows(time):
        if row + rows > len(bits):
            break
        starts.append(time[row])
        values.append(bitmean.rail_estimate(bits[row:row + rows])[0])
    return np.array(starts), np.array(values)


def scatter(starts, values, stretch_from):
    """rms about their mean of the estimates started at every frame of the settled stretch."""
    stretch = values[starts >= stretch_from - 0.1 * FRAME]
    if len(stretch) < LEAST_STARTS:
        raise BenchError(f"{len(stretch)} records start from {stretch_from * 1e9:.1f} ns, too few for a scatter")
    return float(np.sqrt(np.mean((stretch - stretch.mean()) ** 2)))


def shift_scatter(starts, values, shift, stretch_from):
    """rms of the move between two settled estimates whose starts lie shift apart, or nan with too few pairs."""
    frames = abs(int(round(shift / FRAME)))
    if frames == 0:
        return 0.0
    settled = np.flatnonzero(starts >= stretch_from - 0.1 * FRAME)
    pairs = [values[index + frames] - values[index] for index in settled if index + frames < len(values)]
    if len(pairs) < LEAST_STARTS:
        return float("nan")
    return float(np.sqrt(np.mean(np.square(pairs))))


def bits_settled(bits, time, stretch_from):
    """First row after the last word of WORD_SAMPLES bits that the settled stretch never shows.

    Words are taken from every row, so a word counts as settled at any path.
    """
    bits = np.asarray(bits).astype(int)
    count = len(bits) - WORD_SAMPLES + 1
    late = np.flatnonzero(time[:count] >= stretch_from - 0.1 * FRAME)
    if len(late) < LEAST_STARTS:
        raise BenchError(f"the record holds too few rows after {stretch_from * 1e9:.1f} ns")
    words = [bytes(bits[row:row + WORD_SAMPLES]) for row in range(count)]
    seen = {words[row] for row in late}
    unseen = [row for row in range(count) if words[row] not in seen]
    return float(time[unseen[-1] + 1] if unseen else time[0])


def read_run(folder):
    columns = read_wrdata(os.path.join(folder, "bits.txt"), bitmean.COLUMNS)
    time = columns["time"]
    if len(time) < 2 or np.any(np.abs(np.diff(time) - PERIOD) > 1e-3 * PERIOD):
        raise BenchError("the rows of bits.txt are not 5 ns apart")
    return time, bitmean.bit_sequence(columns), float(columns["vrail"].mean())


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="run folders that hold a dc_track deck's bits.txt")
    parser.add_argument("--samples", type=int, default=140)
    parser.add_argument("--reference", type=float, default=203.5, help="settling in ns to compare with")
    parser.add_argument("--stretch-from", type=float, help="first start in ns of the settled stretch")
    options = parser.parse_args(arguments)
    reference = options.reference * 1e-9
    stretch_from = reference if options.stretch_from is None else options.stretch_from * 1e-9

    latest = None
    for folder in options.folders:
        name = os.path.basename(os.path.normpath(folder))
        try:
            time, bits, rail = read_run(folder)
            starts, values = estimates(bits, time, options.samples)
            near = np.flatnonzero(np.abs(starts - reference) < 0.1 * FRAME)
            if not len(near):
                raise BenchError(f"no {options.samples}-sample record starts at {options.reference:.1f} ns")
            spread = scatter(starts, values, stretch_from)
            settled = bits_settled(bits, time, stretch_from)
        except BenchError as error:
            print(f"settling: {name}: {error}", file=sys.stderr)
            return 1

        print(f"{name}: {options.samples} samples, rail {rail:.4f} V, scatter {spread * 1e3:.3f} mV "
              f"from {stretch_from * 1e9:.1f} ns")
        print("start_ns estimate_v error_mv move_mv shift_scatter_mv")
        moves = values - values[near[0]]
        for start, value, move in zip(starts, values, moves):
            spread_shift = shift_scatter(starts, values, reference - start, stretch_from)
            print(f"{start * 1e9:.1f} {value:.6f} {(value - rail) * 1e3:+.3f} {move * 1e3:+.3f} "
                  f"{spread_shift * 1e3:.3f}")
        print(f"pattern_from_ns = {settled * 1e9:.1f}")
        if latest is None or settled > latest[0]:
            latest = (settled, name)

    print(f"latest pattern_from_ns = {latest[0] * 1e9:.1f} ({latest[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
