"""Window gaps, widths, charges, lags, path resistances and hold overlaps for the windows bench."""

import os
import sys

from typing import NamedTuple

import numpy as np

import windows_gates
from wrdata import BenchError, read_wrdata

UNITS = 7
VOLTS = 0.6
BEFORE = 0.5e-9
AFTER = 4e-9
DIP = 20e-12
SETTLE_FRAMES = 2
COUNTED_FRAMES = 4
OPEN_FRACTION = 0.01
OVERLAP_STEP = 1e-12
DATA_FILE = "windows.txt"


class Timing(NamedTuple):
    """Paths and sample period of a windows deck, and the time into each period of the clock's rising edge.

    A window opens in the period whose rising edge sampled its bit.
    """
    paths: int = 4
    window: float = 5e-9
    clock_edge: float = 1e-9

    @property
    def frame(self):
        return self.paths * self.window

    @property
    def lead(self):
        return 0.25 * self.frame


FOUR = Timing()
EIGHT = Timing(paths=8, window=2.5e-9)


def pin_columns(paths):
    return ([f"ip{path}" for path in range(paths)] + [f"in{path}" for path in range(paths)]
            + [f"vr{path}" for path in range(paths)] + ["vs", "iref"]
            + [f"vf{path}" for path in range(paths)] + ["vcm"])


PATHS = FOUR.paths
WINDOW = FOUR.window
COLUMNS = pin_columns(PATHS)
GATE_COLUMNS = windows_gates.columns()


def read_columns(path, gates_path=None, paths=PATHS):
    """Values of the wrdata files as named columns, with the time of the first.

    The gates file (by default beside the first) holds each gate's channel current and
    must share the first file's time points.
    """
    columns = read_wrdata(path, pin_columns(paths), least_rows=100)
    gate_columns = windows_gates.columns(paths)
    gates = read_wrdata(gates_path or os.path.join(os.path.dirname(path), windows_gates.GATES_FILE),
                        gate_columns, least_rows=100)
    if len(gates["time"]) != len(columns["time"]) or np.any(np.abs(gates["time"] - columns["time"]) > 1e-15):
        raise BenchError("the gates file and the pin file were not written at the same time points")
    columns.update({name: gates[name] for name in gate_columns})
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


def integral(time, values, low, high):
    """Trapezoidal integral of values from low to high, with the ends interpolated."""
    inside = (time > low) & (time < high)
    knots = np.concatenate([[low], time[inside], [high]])
    samples = np.interp(knots, time, values)
    return float(np.trapezoid(samples, knots))


def outer_edge(time, magnitude, index, level, direction):
    """Last crossing of level going outwards from index, across dips shorter than DIP.

    A gate edge couples into the far end and turns the channel current round before the
    channel closes, and its magnitude passes through zero between the two, so a short
    dip below the level does not close the window.
    """
    last = index
    below_since = None
    step = index
    while 0 < step < len(time) - 1:
        step += direction
        if magnitude[step] > level:
            last = step
            below_since = None
        elif below_since is None:
            below_since = time[step]
        elif abs(time[step] - below_since) > DIP:
            break
    else:
        return None
    if direction < 0:
        return crossing(time, magnitude, last - 1, level)
    return crossing(time, magnitude, last, level)


def gate_windows(time, p_gate, n_gate, unit, settle, window=WINDOW):
    """Conduction intervals of one path's reference gates, each as (start, end, bit, on-current).

    A coarse pass finds each window where a gate carries more than half the unit current,
    and the middle half of it gives the on-current.  The edges are then taken where the
    larger of the two gates' channel currents crosses 1 % of that on-current, searching
    outwards.
    """
    magnitude = np.maximum(p_gate, n_gate)
    coarse = magnitude > 0.5 * unit
    rises = np.flatnonzero(~coarse[:-1] & coarse[1:]) + 1
    falls = np.flatnonzero(coarse[:-1] & ~coarse[1:]) + 1
    found = []
    short = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        fall = later[0]
        if time[fall] < settle:
            continue
        if time[fall] - time[rise] < 0.5 * window:
            short.append(time[rise])
            continue
        inner = (time > time[rise] + 0.25 * window) & (time < time[fall] - 0.25 * window)
        p_on = float(np.median(p_gate[inner]))
        n_on = float(np.median(n_gate[inner]))
        if min(p_on, n_on) > 0.5 * unit:
            raise BenchError(f"both references conduct in the window at {time[rise] * 1e9:.2f} ns")
        bit = 1 if n_on > p_on else 0
        on = max(p_on, n_on)
        level = OPEN_FRACTION * on
        start = outer_edge(time, magnitude, rise, level, -1)
        end = outer_edge(time, magnitude, fall - 1, level, 1)
        if start is None or end is None:
            continue
        found.append((start, end, bit, on))
    # the lobe after a turned-round channel current lies inside its window, but a
    # conduction anywhere else is a gate that opened out of turn
    for moment in short:
        if not any(start <= moment <= end for start, end, _, _ in found) and moment < time[-1] - window:
            raise BenchError(f"a reference gate conducts outside its windows at {moment * 1e9:.2f} ns")
    return found


def longest_overlap(time, hold, reference, level, low, high):
    """Longest stretch between low and high in which both currents exceed level, and the weaker's peak there."""
    grid = np.arange(low, high, OVERLAP_STEP)
    both = np.minimum(np.interp(grid, time, hold), np.interp(grid, time, reference))
    above = both > level
    if not np.any(above):
        return 0.0, 0.0
    edges = np.flatnonzero(np.diff(np.concatenate([[0], above.astype(int), [0]])))
    longest = 0.0
    for first, last in zip(edges[::2], edges[1::2]):
        longest = max(longest, (last - first) * OVERLAP_STEP)
    return longest, float(both[above].max())


def rms_spread_pct(values):
    """rms spread of values about their mean, in % of the mean."""
    return 100 * float(np.sqrt(np.mean((values - values.mean()) ** 2)) / values.mean())


def slot_of(start, timing=FOUR):
    """The clock period, counted from the first, whose sampled bit a window opening at start carries."""
    return int(np.floor((start - timing.clock_edge) / timing.window))


def counted_windows(windows, settle_frames, counted_frames, paths=PATHS):
    """The windows of the counted frames, with the one before them and the one that closes them.

    windows are (slot, path, start, end, bit).  Every path must have exactly one window
    in each counted frame, and the windows on either side must be there, because the
    gaps and bit pairs at the ends of the counted frames are taken from them.
    """
    first = settle_frames * paths
    last = (settle_frames + counted_frames) * paths - 1
    kept = sorted((window for window in windows if first - 1 <= window[0] <= last + 1), key=lambda window: window[0])
    for frame in range(settle_frames, settle_frames + counted_frames):
        for path in range(paths):
            found = [window for window in kept if window[1] == path and window[0] // paths == frame]
            if len(found) != 1:
                places = ", ".join(f"{window[2] * 1e9:.2f}" for window in found)
                raise BenchError(f"path {path} has {len(found)} windows in counted frame {frame}"
                                 + (f" (at {places} ns)" if found else ""))
    for slot, side in [(first - 1, "before"), (last + 1, "after")]:
        found = [window for window in kept if window[0] == slot]
        if len(found) != 1:
            raise BenchError(f"{len(found)} windows in the period {side} the counted frames, not one")
    slots = [window[0] for window in kept]
    if len(set(slots)) != len(slots):
        raise BenchError("two windows open in one clock period")
    return kept


def reference_means(events, name, where):
    """Mean of one window figure over the VREFP windows (bit 0) and over the VREFN windows (bit 1)."""
    values = [[event[name] for event in events if event["bit"] == bit] for bit in (0, 1)]
    if not all(values):
        raise BenchError(f"{where} do not use both references")
    return float(np.mean(values[0])), float(np.mean(values[1]))


def analyse(columns, settle_frames=SETTLE_FRAMES, counted_frames=COUNTED_FRAMES, timing=FOUR):
    paths, window_length, frame_length, lead = timing.paths, timing.window, timing.frame, timing.lead
    time = columns["time"]
    settle = settle_frames * frame_length
    unit = float(np.median(np.abs(columns["iref"])))
    if not unit > 0:
        raise BenchError("the replica current is zero")
    unit_charge = unit * window_length
    conductance = unit / VOLTS
    excursion = columns["vs"] - columns["vcm"]
    missing = [name for name in windows_gates.columns(paths) if name not in columns]
    if missing:
        raise BenchError(f"no channel current for the gates {', '.join(missing)}")

    # windows of every path, placed in the clock period of their bit
    found = []
    for path in range(paths):
        for start, end, bit, on in gate_windows(time, columns[f"vrefp{path}"], columns[f"vrefn{path}"], unit, settle,
                                                   window_length):
            found.append((slot_of(start, timing), path, start, end, bit, on))
    kept = counted_windows([window[:5] for window in found], settle_frames, counted_frames, paths)
    first = settle_frames * paths
    last = first + counted_frames * paths - 1
    counted = [window for window in found if first <= window[0] <= last]

    events = []
    for path in range(paths):
        far = columns[f"vf{path}"] - columns["vcm"]
        s_current = (columns[f"vr{path}"] - columns["vs"]) * UNITS * conductance
        from_far = s_current + excursion * conductance
        pins = columns[f"ip{path}"] + columns[f"in{path}"]
        p_gate, n_gate, hold = columns[f"vrefp{path}"], columns[f"vrefn{path}"], columns[f"hold{path}"]
        windows = [window for window in counted if window[1] == path]

        # while held, the far end follows S by the hold gate's share of its divider with Rf,
        # and the current that this part drives is S's own, so the share is fitted over the
        # settled holds and taken off
        settled = np.zeros(len(time), dtype=bool)
        for _, _, start, end, _, _ in windows:
            settled |= (time > end + AFTER) & (time < start + frame_length - BEFORE)
        power = float(np.sum(excursion[settled] ** 2))
        share = float(np.sum(far[settled] * excursion[settled])) / power if power > 0 else 0.0

        for slot, _, start, end, bit, on in windows:
            if end + max(AFTER, window_length) > time[-1]:
                raise BenchError(f"the record ends {(end + max(AFTER, window_length) - time[-1]) * 1e9:.2f} ns "
                                 f"short of the window of path {path} at {start * 1e9:.2f} ns")
            sign = -1.0 if bit else 1.0
            held = (time < start) | (time > end)
            # the charge is the far end's drive into S over the replica's Rf, which for a linear
            # RC line is all that the far end sends to S whatever the line's delay; S's own
            # excursion reaches the loop through all of S's conductance, so it is left out
            drive = (far - np.where(held, share, 0.0) * excursion) * conductance
            charge = sign * integral(time, drive, start - BEFORE, end + AFTER)
            tail = sign * integral(time, from_far, end, end + AFTER)
            event = {"slot": slot, "start": start, "end": end, "path": path, "bit": bit}
            if start - lead + frame_length <= time[-1]:
                event["at_s"] = sign * integral(time, s_current, start - lead, start - lead + frame_length) / unit_charge
                # the pins' charge over the window's frame outside the window itself, mostly the
                # off gates' drain-source capacitance as the far end swings back to VCM
                event["coupled"] = sign * (integral(time, pins, start - lead, start - lead + frame_length)
                                           - integral(time, pins, start, end)) / unit_charge
            # the hold gate carries no steady current of its own, so it is held to the
            # reference gate's level; both edges lie within a window's length of the window
            overlap, overlap_current = longest_overlap(time, hold, np.maximum(p_gate, n_gate),
                                                       OPEN_FRACTION * on, start - window_length, end + window_length)
            weight = sign * integral(time, from_far, start - lead, end + AFTER)
            moment = sign * integral(time, from_far * time, start - lead, end + AFTER)
            middle = (time > start + 0.25 * (end - start)) & (time < end - 0.25 * (end - start))
            pin = columns[f"in{path}"] if bit else columns[f"ip{path}"]
            if not np.all(np.abs(pin[middle]) > 0.5 * unit):
                raise BenchError(f"path {path} pin current sags in the window at {start * 1e9:.2f} ns")
            # the path's own Rf, far end above S over the pin current; Rf's body takes about half
            # the window to settle to 0.01 %, so the ratio is taken over the second half, clear of the close
            settled_part = (time > start + 0.55 * (end - start)) & (time < end - 0.1 * (end - start))
            resistance = float(np.median((columns[f"vf{path}"][settled_part] - columns["vs"][settled_part])
                                         / pin[settled_part]))
            event.update({"charge": charge / unit_charge, "tail": tail / unit_charge,
                          "lag": moment / weight - 0.5 * (start + end), "rf": resistance * conductance,
                          "overlap": overlap, "overlap_current": overlap_current})
            events.append(event)
    events.sort(key=lambda event: event["slot"])

    # gaps and bit pairs at every boundary of a counted window, the first and last included
    gaps = []
    pairs = set()
    neighbour_bits = {window[0]: window[4] for window in kept}
    for before, after in zip(kept[:-1], kept[1:]):
        if after[1] != (before[1] + 1) % paths:
            raise BenchError(f"window of path {after[1]} at {after[2] * 1e9:.2f} ns follows path {before[1]}")
        gaps.append(after[2] - before[3])
        pairs.add((before[1], before[4], after[4]))
    for event in events:
        event["before"] = neighbour_bits[event["slot"] - 1]
        event["after"] = neighbour_bits[event["slot"] + 1]
    missing = [(path, first_bit, second_bit) for path in range(paths) for first_bit in (0, 1)
               for second_bit in (0, 1) if (path, first_bit, second_bit) not in pairs]
    if missing:
        raise BenchError(f"boundaries without every bit pair: {missing}")

    figures = {"gap_ps": 1e12 * min(gaps), "gap_max_ps": 1e12 * max(gaps)}
    charges = np.array([event["charge"] for event in events])
    figures["d_vrefp"], figures["d_vrefn"] = reference_means(events, "charge", "the counted windows")
    figures["d_mismatch_pct"] = 100 * abs(figures["d_vrefp"] - figures["d_vrefn"]) / (
        0.5 * (figures["d_vrefp"] + figures["d_vrefn"]))

    # the charge at S and the coupled charge need a whole frame from the window's lead, so they
    # are taken over the counted frames whose four windows all have one in the record
    framed = [frame for frame in range(settle_frames, settle_frames + counted_frames)
              if all("at_s" in event for event in events if event["slot"] // paths == frame)]
    if not framed:
        raise BenchError("no counted frame has a whole frame of record after each of its windows")
    whole = [event for event in events if event["slot"] // paths in framed]
    figures["d_vrefp_at_s"], figures["d_vrefn_at_s"] = reference_means(
        whole, "at_s", "the windows with a whole record after them")
    inside = time > settle
    figures["s_swing_mv"] = 1e3 * float(np.max(np.abs(excursion[inside])))
    figures["charge_min_ratio"] = float(charges.min())
    figures["charge_max_ratio"] = float(charges.max())

    means = []
    spread = 0.0
    for path in range(paths):
        own = [event for event in events if event["path"] == path]
        path_charges = np.array([event["charge"] for event in own])
        path_bits = np.array([event["bit"] for event in own])

        # the two references weigh equally, because VREFP and VREFN deliver different charges
        means.append(0.5 * sum(reference_means(own, "charge", f"the counted windows of path {path}")))
        # unwrapped about the first window, as a start can lie either side of the frame's end
        starts = np.array([event["start"] for event in own])
        starts -= frame_length * np.round((starts - starts[0]) / frame_length)
        figures[f"start{path}_ns"] = 1e9 * float(np.mean(starts) % frame_length)
        figures[f"width{path}_ns"] = 1e9 * float(np.mean([event["end"] - event["start"] for event in own]))
        figures[f"rf{path}"] = float(np.mean([event["rf"] for event in own]))
        figures[f"charge{path}"] = means[-1]
        figures[f"lag{path}_ns"] = 1e9 * float(np.mean([event["lag"] for event in own]))
        figures[f"tail{path}"] = float(np.mean([event["tail"] for event in own]))
        # VREFP windows couple more than twice the charge of VREFN ones, so the references weigh equally
        figures[f"coupled{path}"] = 0.5 * sum(reference_means(
            [event for event in whole if event["path"] == path], "coupled",
            f"the windows of path {path} with a whole record after them"))
        figures[f"hold_overlap{path}_ps"] = 1e12 * max(event["overlap"] for event in own)
        figures[f"hold_current{path}_ua"] = 1e6 * max(event["overlap_current"] for event in own)
        for bit in (0, 1):
            same = path_charges[path_bits == bit]
            if len(same) > 1:
                spread = max(spread, 100 * float(same.max() - same.min()) / float(np.mean(same)))
        neighbours = {}
        for event in own:
            key = f"{event['before']}{event['bit']}{event['after']}"
            neighbours.setdefault(key, []).append(event["charge"])
        for key in sorted(neighbours):
            figures[f"charge{path}_{key}"] = float(np.mean(neighbours[key]))
    # the charges are taken over the replica's resistance, so each path's own Rf enters here
    charges = np.array(means)
    conductances = 1 / np.array([figures[f"rf{path}"] for path in range(paths)])
    figures["neighbour_spread_pct"] = spread
    figures["hold_overlap_ps"] = max(figures[f"hold_overlap{path}_ps"] for path in range(paths))
    figures["path_spread_pct"] = rms_spread_pct(charges * conductances)
    figures["path_spread_charge_pct"] = rms_spread_pct(charges)
    figures["path_spread_rf_pct"] = rms_spread_pct(conductances)
    figures["windows"] = len(events)
    return figures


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
