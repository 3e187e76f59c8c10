"""Window gaps and window charges for the windows bench.

The deck writes, at the simulator's own time points, the current from the far end of
each feedback resistor into S (i0 to i3) and the current of a replica of
Rf with 0.6 V across it (iref).  A window is open while its current
exceeds 1 % of its own on-value.  The charge of a window is taken over its
own slot and compared with 0.6 V x 5 ns / Rf, which is iref x 5 ns.
"""

import os
import sys

import numpy as np

from wrdata import BenchError, read_wrdata

COLUMNS = ["i0", "i1", "i2", "i3", "iref"]
FRAME = 20e-9
WINDOW = 5e-9
SETTLE_FRAMES = 2
OPEN_FRACTION = 0.01
DATA_FILE = "windows.txt"


def read_columns(path):
    """Values of a wrdata file as named columns, with the time of the first."""
    columns = read_wrdata(path, COLUMNS, least_rows=100)
    steps = np.diff(columns["time"])
    if np.any(steps < 0):
        raise BenchError(f"{path} has a time column that falls")
    keep = np.concatenate([[True], steps > 0])
    return {name: values[keep] for name, values in columns.items()}


def crossing(time, magnitude, index, level):
    """Time at which magnitude crosses level between samples index and index + 1."""
    low, high = magnitude[index], magnitude[index + 1]
    if high == low:
        return float(time[index])
    share = (level - low) / (high - low)
    return float(time[index] + share * (time[index + 1] - time[index]))


def windows_of(time, current, unit):
    """Open intervals of one path, each as (start, end, charge, on_value).

    A coarse pass at half the nominal current finds each window, its
    plateau gives the on-value, and the edges are then taken where the
    current crosses 1 % of that on-value, searching outwards.  The charge
    is integrated from the previous window's slot end to the next one's.
    """
    magnitude = np.abs(current)
    coarse = magnitude > 0.5 * unit
    rises = np.flatnonzero(~coarse[:-1] & coarse[1:]) + 1
    falls = np.flatnonzero(coarse[:-1] & ~coarse[1:]) + 1
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        fall = later[0]
        if time[fall] - time[rise] < 0.5 * WINDOW:
            raise BenchError(f"window at {time[rise] * 1e9:.2f} ns lasts only "
                             f"{(time[fall] - time[rise]) * 1e9:.2f} ns")
        inner = (time > time[rise] + 0.25 * WINDOW) & (time < time[fall] - 0.25 * WINDOW)
        on_value = float(np.median(magnitude[inner]))
        level = OPEN_FRACTION * on_value
        start = rise
        while start > 0 and magnitude[start - 1] > level:
            start -= 1
        end = fall
        while end < len(time) - 1 and magnitude[end] > level:
            end += 1
        if start == 0 or end == len(time) - 1:
            continue
        found.append([crossing(time, magnitude, start - 1, level), crossing(time, magnitude, end - 1, level),
                      on_value, np.sign(np.median(current[inner]))])
    result = []
    for index, (start, end, on_value, sign) in enumerate(found):
        low = start - 0.5 * (FRAME - WINDOW)
        high = end + 0.5 * (FRAME - WINDOW)
        if index > 0:
            low = max(low, 0.5 * (found[index - 1][1] + start))
        if index + 1 < len(found):
            high = min(high, 0.5 * (end + found[index + 1][0]))
        span = (time >= low) & (time <= high)
        charge = float(np.trapezoid(current[span], time[span]))
        result.append((start, end, charge, on_value, sign))
    return result


def analyse(columns, settle=SETTLE_FRAMES * FRAME):
    time = columns["time"]
    unit = float(np.median(np.abs(columns["iref"])))
    if not unit > 0:
        raise BenchError("the replica current is zero")
    events = []
    for path in range(4):
        for start, end, charge, on_value, sign in windows_of(time, columns[f"i{path}"], unit):
            if start < settle:
                continue
            bit = 1 if sign < 0 else 0
            events.append((start, end, path, bit, charge / (unit * WINDOW)))
    if len(events) < 8:
        raise BenchError(f"only {len(events)} windows were found after settling")
    events.sort()
    gaps = []
    pairs = set()
    for before, after in zip(events[:-1], events[1:]):
        if after[2] != (before[2] + 1) % 4:
            raise BenchError(f"window of path {after[2]} at {after[0] * 1e9:.2f} ns "
                             f"follows path {before[2]}")
        gaps.append(after[0] - before[1])
        pairs.add((before[2], before[3], after[3]))
    missing = [(p, a, b) for p in range(4) for a in (0, 1) for b in (0, 1) if (p, a, b) not in pairs]
    if missing:
        raise BenchError(f"boundaries without every bit pair: {missing}")
    ratios = np.array([abs(event[4]) for event in events])
    bits = np.array([event[3] for event in events])
    d_vrefn = float(np.mean(ratios[bits == 1]))
    d_vrefp = float(np.mean(ratios[bits == 0]))
    return {
        "gap_ps": 1e12 * min(gaps),
        "gap_max_ps": 1e12 * max(gaps),
        "charge_min_ratio": float(ratios.min()),
        "charge_max_ratio": float(ratios.max()),
        "d_vrefn": d_vrefn,
        "d_vrefp": d_vrefp,
        "d_mismatch_pct": 100 * abs(d_vrefp - d_vrefn) / (0.5 * (d_vrefp + d_vrefn)),
        "windows": len(events),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else DATA_FILE)
    try:
        figures = analyse(read_columns(path))
    except BenchError as error:
        print(f"windows_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
