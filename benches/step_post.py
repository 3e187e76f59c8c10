"""S's peak and area at the window edges, from the step deck's table or from the model's S."""

import os
import re
import sys

import numpy as np

from wrdata import BenchError, read_wrdata

PATHS = 4


def columns_for(paths):
    return ["s", "vcm", "out1"] + [f"far{k}" for k in range(paths)] + [f"near{k}" for k in range(paths)] + ["x"]


COLUMNS = columns_for(PATHS)
VCM = 0.9
RF_UNITS = 7
# a far end is at a reference beyond this about VCM and held at VCM inside it
REFERENCE_THRESHOLD = 0.3
# x swings between the references and floats between windows, so it changes class only across VCM
X_HYSTERESIS = 0.3
LEAST_RUN = 50e-12
SETTLE_BEFORE_LEVEL = 0.5e-9
LEAST_SETTLE = 3e-9
# a window stays open 4.8 ns, and the lag must have settled within the span it is read over;
# the variant's windows stay open 2.3 ns
LAG_WINDOW = 4e-9
LAG_WINDOW8 = 2e-9
DIRECTIONS = ("fall", "rise")


def read_step(path, paths=PATHS):
    columns = read_wrdata(path, columns_for(paths), least_rows=100)
    if np.any(np.diff(columns["time"]) <= 0):
        raise BenchError(f"{path} does not rise in time")
    return columns


def crossing(time, values, index, threshold):
    """The time at which values cross threshold between samples index - 1 and index."""
    before, after = values[index - 1] - threshold, values[index] - threshold
    if before == after:
        return float(time[index])
    return float(time[index - 1] + (time[index] - time[index - 1]) * before / (before - after))


def runs(time, classes):
    """Start indices and classes of the runs of equal class, runs shorter than LEAST_RUN merged into the one before."""
    starts = [0] + list(np.flatnonzero(np.diff(classes)) + 1)
    kept = []
    for position, start in enumerate(starts):
        end = starts[position + 1] if position + 1 < len(starts) else len(classes) - 1
        if kept and time[end] - time[start] < LEAST_RUN and position + 1 < len(starts):
            continue
        if kept and classes[start] == kept[-1][1]:
            continue
        kept.append((start, int(classes[start])))
    return kept


def plateau_level(time, deviation, start, until):
    inside = (time >= start + SETTLE_BEFORE_LEVEL) & (time <= until)
    if inside.sum() < 3:
        inside = (time >= start + 0.5 * (until - start)) & (time <= until)
    if inside.sum() < 1:
        raise BenchError(f"the level after {start * 1e9:.3f} ns holds no points")
    return float(np.median(deviation[inside]))


def far_changes(time, deviation):
    """Each move of a far end between VCM and a reference, as (time, level about VCM after, class after).

    The move is timed where the far end crosses halfway between VCM and the reference.
    """
    classes = np.where(deviation > REFERENCE_THRESHOLD, 1, np.where(deviation < -REFERENCE_THRESHOLD, -1, 0))
    found = runs(time, classes)
    moves = []
    for (start, kind), (_, previous) in zip(found[1:], found[:-1]):
        threshold = REFERENCE_THRESHOLD * (kind if kind != 0 else previous)
        moves.append([crossing(time, deviation, start, threshold), kind])
    changes = []
    for position, (when, kind) in enumerate(moves):
        until = moves[position + 1][0] if position + 1 < len(moves) else float(time[-1])
        changes.append((when, plateau_level(time, deviation, when, until), kind))
    return changes


def x_changes(time, deviation):
    """Each swing of the assistant's x from one reference to the other, as (time across VCM, level after)."""
    classes = np.zeros(len(deviation), dtype=int)
    state = 0
    for index, value in enumerate(deviation):
        if value > X_HYSTERESIS:
            state = 1
        elif value < -X_HYSTERESIS:
            state = -1
        classes[index] = state
    found = runs(time, classes)
    moves = []
    for start, kind in found[1:]:
        if kind == 0:
            continue
        # the swing crosses VCM a little before it enters its class
        index = start
        while index > 1 and np.sign(deviation[index - 1]) == kind:
            index -= 1
        moves.append(crossing(time, deviation, index, 0.0))
    changes = []
    for position, when in enumerate(moves):
        until = moves[position + 1] if position + 1 < len(moves) else float(time[-1])
        changes.append((when, plateau_level(time, deviation, when, until)))
    return changes


def window_edges(changes, stop):
    """The last fall and the last rise of the current into S, each with the time until the next edge.

    An edge is a window opening whose reference is opposite to that of the window that
    closed before it: a fall opens at VREFN after a VREFP window.  It starts at the
    earlier of that close and the opening, and must settle LEAST_SETTLE before the next.
    """
    closes, opens = [], []
    for path, moves in changes.items():
        previous = 0
        for when, _, kind in moves:
            if kind == 0 and previous != 0:
                closes.append((when, path, previous))
            elif kind != 0:
                opens.append((when, path, kind))
            previous = kind
    closes.sort()
    opens.sort()
    boundaries = []
    for when, path, kind in opens:
        before = [close for close in closes if close[0] <= when + 0.5e-9 and close[1] != path]
        if not before:
            continue
        closed_at, _, closed_kind = before[-1]
        if when - closed_at > 1e-9 or closed_kind == kind:
            continue
        boundaries.append((min(when, closed_at), "fall" if kind < 0 else "rise"))
    found = {}
    for position, (start, name) in enumerate(boundaries):
        until = boundaries[position + 1][0] if position + 1 < len(boundaries) else stop
        if until - start >= LEAST_SETTLE:
            found[name] = (start, until)
    missing = [name for name in DIRECTIONS if name not in found]
    if missing:
        raise BenchError(f"the deck has no {' or '.join(missing)} that settles for {LEAST_SETTLE * 1e9:.1f} ns")
    return found


def edge_figures(time, deviation, edges):
    """S about VCM from each edge to the next: its peak in the step's direction (mV, signed,
    the least at a fall and the most at a rise), its area (mV ns) and its largest magnitude."""
    figures = {}
    largest = 0.0
    for name in DIRECTIONS:
        start, until = edges[name]
        inside = (time >= start) & (time <= until)
        if inside.sum() < 10:
            raise BenchError(f"the {name} holds {inside.sum()} points of S")
        window = np.concatenate([[start], time[inside], [until]])
        values = np.interp(window, time, deviation)
        # a fall takes current off S, so S's excursion is downward
        peak = np.min(values) if name == "fall" else np.max(values)
        figures[f"s_peak_{name}_mv"] = 1e3 * float(peak)
        figures[f"s_area_{name}_mv_ns"] = 1e12 * float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(window)))
        largest = max(largest, float(np.max(np.abs(values))))
    figures["s_largest_mv"] = 1e3 * largest
    return figures


def path_lag(columns, changes, lag_window=LAG_WINDOW):
    """The mean lag of every path's current at S behind its far end over its window openings.

    The current is read across the last unit of Rf, times the number of units, and taken
    with S's own motion added back, so that the lag is the line's and not the amplifier's.
    """
    time = columns["time"]
    deviation = columns["s"] - columns["vcm"]
    lags = []
    for path, moves in changes.items():
        far = columns[f"far{path}"] - columns["vcm"]
        line = RF_UNITS * (columns[f"near{path}"] - columns["s"]) + deviation
        for when, _, kind in moves:
            if kind == 0 or when - 0.5e-9 < time[0] or when + lag_window > time[-1]:
                continue
            window = (time >= when - 0.5e-9) & (time <= when + lag_window)
            t = time[window]
            share_line = (line[window] - line[window][-1]) / (line[window][0] - line[window][-1])
            share_far = (far[window] - far[window][-1]) / (far[window][0] - far[window][-1])
            lags.append(float(np.sum(0.5 * (share_line[1:] + share_line[:-1] - share_far[1:] - share_far[:-1])
                                     * np.diff(t))))
    if not lags:
        raise BenchError("the deck has no window opening to take the lag from")
    lag = float(np.mean(lags))
    # a line with no lag reads a few ps either side of zero, from the trapezoids
    if not -0.05e-9 <= lag < 2e-9:
        raise BenchError(f"the paths' currents lag their far ends by {lag * 1e9:.3f} ns")
    return lag


def assist_delay(changes, assist):
    """The mean time from each window opening to the assistant's x crossing VCM, within 1 ns of it."""
    opens = sorted(when for moves in changes.values() for when, _, kind in moves if kind != 0)
    delays = []
    for when in assist:
        before = [opening for opening in opens if when - 1e-9 <= opening <= when + 0.5e-9]
        if before:
            delays.append(when - before[-1])
    if not delays:
        raise BenchError("the assistant's x follows no window opening")
    return float(np.mean(delays))


def read_rf_kohm(path):
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^rf_kohm\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{path} prints no rf_kohm")
    value = float(match.group(1))
    if not 5 < value < 25:
        raise BenchError(f"{path} reads rf at {value:.3f} kOhm")
    return value


def transistor_figures(folder, name="step", paths=PATHS, lag_window=LAG_WINDOW):
    """The step deck's figures, the far ends' and x's changes for the model, and the measured edges."""
    columns = read_step(os.path.join(folder, f"{name}.txt"), paths)
    time = columns["time"]
    changes = {path: far_changes(time, columns[f"far{path}"] - columns["vcm"]) for path in range(paths)}
    assist = x_changes(time, columns["x"] - columns["vcm"])
    edges = window_edges(changes, float(time[-1]))
    figures = edge_figures(time, columns["s"] - columns["vcm"], edges)
    figures["path_kohm"] = read_rf_kohm(os.path.join(folder, f"{name}.log"))
    figures["lag_ns"] = 1e9 * path_lag(columns, changes, lag_window)
    if assist:
        figures["assist_delay_ns"] = 1e9 * assist_delay(changes, [when for when, _ in assist])
    steps = sorted((when, path, level) for path, moves in changes.items() for when, level, _ in moves)
    return figures, {"paths": steps, "assist": assist}, edges


def summary(figures, prefix=""):
    """The largest magnitude of S about VCM over both directions' settling."""
    return {f"{prefix}s_peak_mv": figures["s_largest_mv"]}


def errors(transistors, model):
    """The model's error in % of the transistors' figure, worst of both directions, for the peak and the area."""
    result = {}
    for kind, unit in (("peak", "mv"), ("area", "mv_ns")):
        worst = 0.0
        for name in DIRECTIONS:
            measured = transistors[f"s_{kind}_{name}_{unit}"]
            if measured == 0:
                raise BenchError(f"the transistors' S {kind} at the {name} is zero")
            error = 100 * abs(model[f"s_{kind}_{name}_{unit}"] - measured) / abs(measured)
            result[f"{kind}_error_{name}_pct"] = error
            worst = max(worst, error)
        result[f"{kind}_error_pct"] = worst
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, _, _ = transistor_figures(folder)
    except BenchError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1
    figures.update(summary(figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
