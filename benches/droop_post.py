"""Worst word error after the droop step, for the droop benches of four and eight paths."""

import argparse
import os
import sys

import numpy as np

from block_figures import read_printed
from wrdata import BenchError, read_wrdata

OFFSET = 1.30
FULL_SCALE = 1.00
WORD_BITS = 16
STEP_EDGE = 50e-9
STEP_SLACK = 5e-9
SETTLE = 1.5e-6
BOX = 16
PATH_COUNTS = (4, 8)


def column_names(paths):
    """words.txt's columns; eight paths add the two retiming strobes."""
    names = (["clk50", "valid"] + [f"w{bit}" for bit in range(WORD_BITS - 1, -1, -1)] + ["vrail", "vdda"]
             + [f"b{path}" for path in range(paths)])
    return names + (["retime0", "retime1"] if paths == 8 else [])


def rising_edges(columns, name="clk50"):
    clock = columns[name] > columns["vdda"] / 2
    rises = np.flatnonzero(clock[1:] & ~clock[:-1]) + 1
    if len(rises) < 2:
        raise BenchError(f"{name} has fewer than two rising edges")
    return rises


def step_time(folder):
    """The step time that the deck wrote, in s."""
    step_at = 1e-9 * read_printed(os.path.join(folder, "step.txt"), ["step_at_ns"])["step_at_ns"]
    if not 0 < step_at:
        raise BenchError(f"step.txt gives a step at {step_at * 1e9:g} ns")
    return step_at


def words(columns, start):
    """(time, word, rail, edge) for every valid word read after start; edge counts clk50 rises."""
    time = columns["time"]
    rises = rising_edges(columns)
    cycle = float(np.median(np.diff(time[rises])))
    found = []
    for edge, rise in enumerate(rises):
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
        found.append((middle, value, float(columns["vrail"][index]), edge))
    if not found:
        raise BenchError("no valid word after the measurement start")
    return found


def check_step(columns, step_at):
    """The rail must step by about 100 mV and cross its midpoint halfway along the edge from step_at."""
    rail = columns["vrail"]
    size = rail[-1] - rail[0]
    if not 0.05 < abs(size) < 0.15:
        raise BenchError(f"the rail moves by {size * 1e3:.1f} mV, not by a 100 mV step")
    crossed = np.flatnonzero(np.sign(rail - (rail[0] + size / 2)) == np.sign(size))
    middle = float(columns["time"][crossed[0]])
    if abs(middle - step_at - STEP_EDGE / 2) > STEP_SLACK:
        raise BenchError(f"the rail crosses the middle of its step at {middle * 1e9:.1f} ns, "
                         f"not halfway along the edge from {step_at * 1e9:.1f} ns")


def sinc3_taps():
    box = np.ones(BOX, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def held_bits(columns, paths, strobe, at):
    """The path bits that the flops on strobe hold at each index of at, 0 before its first edge."""
    half = columns["vdda"] / 2
    edges = rising_edges(columns, strobe)
    latest = np.searchsorted(edges, at, side="left") - 1
    sampled = np.stack([columns[f"b{path}"][edges] > half[edges] for path in paths], axis=1)
    return np.where((latest >= 0)[:, None], sampled[np.maximum(latest, 0)], False)


def clocked_samples(columns, paths):
    """Path bits in the order the decimator takes them, path 0 first, a group of paths a clk50 edge.

    Four paths go straight into the decimator's flops, and eight reach them through the
    retiming flops, paths 0 to 3 on retime0 and 4 to 7 on retime1.
    """
    half = columns["vdda"] / 2
    rises = rising_edges(columns)
    if paths == 4:
        return np.stack([columns[f"b{path}"][rises] > half[rises] for path in range(paths)], axis=1).ravel()
    first = held_bits(columns, range(0, 4), "retime0", rises)
    second = held_bits(columns, range(4, 8), "retime1", rises)
    return np.concatenate([first, second], axis=1).ravel()


def check_words(columns, found, paths=4):
    """Compare each word with the sum of the path bits sampled at the clk50 edges before its own.

    The co-simulated decimator cannot step back when ngspice rejects a time point, so a
    clk50 edge that it took twice shows up here as a wrong word.
    """
    samples = clocked_samples(columns, paths)
    taps = sinc3_taps()
    for middle, value, _, edge in found:
        last = paths * edge - 1
        if last + 1 < len(taps):
            raise BenchError(f"word at {middle * 1e9:.1f} ns has too few bits before it to check")
        expected = int(np.dot(taps, samples[last::-1][:len(taps)])) % (1 << WORD_BITS)
        if value != expected:
            raise BenchError(f"word at {middle * 1e9:.1f} ns is {value}, but the path bits give {expected}")
    return len(found)


def worst_error_mv(found):
    errors = [abs(OFFSET + FULL_SCALE * value / BOX ** 3 - rail) * 1e3 for _, value, rail, _ in found]
    return max(errors), len(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--paths", type=int, choices=PATH_COUNTS, default=4)
    parser.add_argument("--words", type=int, help="take track_error_mv over the first WORDS words alone, "
                        "as the model's droop statistic does, and print every word's as track_error_all_mv")
    arguments = parser.parse_args(argv)
    paths, counted = arguments.paths, arguments.words
    if counted is not None and counted < 1:
        parser.error(f"--words {counted} counts no word")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        step_at = step_time(folder)
        columns = read_wrdata(os.path.join(folder, "words.txt"), column_names(paths))
        check_step(columns, step_at)
        checked = check_words(columns, words(columns, step_at), paths)
        found = words(columns, step_at + SETTLE)
    except BenchError as error:
        print(f"droop_post: {error}", file=sys.stderr)
        return 1
    if counted is not None and len(found) < counted:
        print(f"droop_post: {len(found)} words after the settling, not {counted}", file=sys.stderr)
        return 1
    worst, count = worst_error_mv(found if counted is None else found[:counted])
    print(f"step_at_ns = {step_at * 1e9:.3f}")
    print(f"words_checked = {checked}")
    print(f"words_read = {count}")
    print(f"first_word_ns = {found[0][0] * 1e9:.3f}")
    print(f"track_error_mv = {worst:.3f}")
    if counted is not None:
        print(f"track_error_all_mv = {worst_error_mv(found)[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
