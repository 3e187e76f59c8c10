"""Measurements of the block simulations that feed the model bench."""

import math
import re

import numpy as np

from wrdata import BenchError, read_wrdata

PATHS = 4
PERIOD = 5e-9
FRAME = PATHS * PERIOD
DELAY_SETTLE = FRAME
OVERDRIVE_REFERENCE = 0.1
AHEAD = 0.1e-9
NODE_BAND = (30e6, 300e6)
NODE_SPREAD = 0.25
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# the four-path assistant, or the variant's assist8
ASSIST_SUBCKT = re.compile(r"^\.subckt\s+assist8?\s.*?^\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
# ra is drawn in the resistor unit of rin, roff and rf, and ca in the 3 x 3 um capacitor unit of C1,
# which holds 4 x (37 + code) of them (2 x (37 + code) in the variant)
ASSIST_RESISTOR = re.compile(r"sky130_fd_pr__res_high_po\s+w=5\.73\s+l=28(\.0)?\s*$", re.IGNORECASE)
ASSIST_CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m3_1\s+w=3\s+l=3\s+m=(\d+)\s+mult=\1\s*$", re.IGNORECASE)


def assist_block(netlist):
    """The assistant's subcircuit in the netlist, or None where it holds none."""
    with open(netlist) as handle:
        match = ASSIST_SUBCKT.search(handle.read())
    return match.group(0) if match else None


def has_assist(netlist):
    return assist_block(netlist) is not None


def assist_units(block):
    """Resistor units in ra and capacitor units in ca, from the assistant's subcircuit."""
    resistors = capacitors = 0
    for line in block.splitlines():
        if "res_high_po" in line.lower():
            if not ASSIST_RESISTOR.search(line):
                raise BenchError(f"the assistant's resistor is not a 5.73 x 28 um unit: {line.strip()}")
            resistors += 1
        elif "cap_mim" in line.lower():
            match = ASSIST_CAPACITOR.search(line)
            if not match:
                raise BenchError(f"the assistant's capacitor is not of 3 x 3 um units: {line.strip()}")
            capacitors += int(match.group(1))
    if not resistors or not capacitors:
        raise BenchError(f"the assistant holds {resistors} resistor and {capacitors} capacitor units")
    return resistors, capacitors


def assist_figures(passives, code, block, c1_units=4):
    """The assistant's ra and ca at the corner, from the unit resistor and C1's unit at the code.

    C1 holds c1_units x (37 + code) capacitor units.
    """
    resistors, capacitors = assist_units(block)
    unit_pf = passives["c1_pf"] / (c1_units * (37 + code))
    return {"assist_kohm": resistors * passives["unit_kohm"], "assist_pf": capacitors * unit_pf}


def harmonic_dbc(record, signal_bin, order=3):
    """A harmonic of a tone on a whole bin against the tone, dB, by the tone records' spectrum.

    The mean is removed and the periodic Hann window taken, as benches/tone_post.py does for
    its records, and the harmonic's bin is set against the tone's bin.
    """
    data = np.asarray(record, dtype=float)
    if data.ndim != 1 or not np.all(np.isfinite(data)) or len(data) < 16:
        raise BenchError("the record is not one row of numbers")
    if not (0 < signal_bin and (order + 1) * signal_bin < len(data) // 2):
        raise BenchError(f"harmonic {order} of bin {signal_bin} lies beyond a record of {len(data)} samples")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(data)) / len(data))
    power = np.abs(np.fft.rfft((data - data.mean()) * window)) ** 2
    # a bitstream's shaped noise outgrows the tone far above it, so only the bins up to the harmonic are searched
    largest = int(np.argmax(power[1:(order + 1) * signal_bin])) + 1
    if largest != signal_bin:
        raise BenchError(f"the record's largest bin up to harmonic {order} is {largest}, not the tone's bin {signal_bin}")
    if not power[order * signal_bin] > 0:
        raise BenchError(f"the record holds no power at harmonic {order}")
    return float(10 * np.log10(power[order * signal_bin] / power[signal_bin]))


def read_printed(path, names):
    """Values that an ngspice log prints as 'name = value', for each of names.

    A name that is missing, or whose value is not a finite number, raises BenchError.
    A name printed more than once keeps its last value.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path} can't be read: {error}") from error
    found = {}
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"{path} prints {match.group(1)} as {match.group(2)!r}") from error
            if not math.isfinite(value):
                raise BenchError(f"{path} prints {match.group(1)} as {match.group(2)!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path} prints no {', '.join(missing)}")
    return found


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated."""
    above = values > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossings(time, values, level):
    """Times at which values cross level either way, interpolated, with the new level's sign."""
    above = values > level
    index = np.flatnonzero(above[:-1] != above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index]), above[index + 1]


def phase(times, period):
    """Mean place of times in a grid of period, unwrapped about the first."""
    if len(times) == 0:
        raise BenchError("no edge to take a phase from")
    offsets = times - period * np.round((times - times[0]) / period)
    return float(np.mean(offsets) % period)


def clock_timing(columns, starts, widths, paths=PATHS, period=PERIOD, clock_name="clk200"):
    """Sampling edge and window start of each path after the clk200 edge of its state.

    starts and widths are the windows bench's start{p}_ns and width{p}_ns (in ns, a
    start being its place in the 20 ns frame).  Returns sample{p}_ns, the comparator
    clock's rise after clk200's, and open{p}_ns, the window's start after the same
    clk200 edge.
    """
    time = columns["time"]
    frame = paths * period
    half = 0.5 * float(np.median(columns["vdda"]))
    clock = phase(rising_edges(time, columns[clock_name], half), period)
    figures = {}
    for path in range(paths):
        edges = rising_edges(time, columns[f"ck{path}"], half)
        if len(edges) < 2:
            raise BenchError(f"ck{path} rises {len(edges)} times")
        if np.any(np.abs(np.diff(edges) - frame) > 0.1 * period):
            raise BenchError(f"ck{path} does not rise once a frame")
        place = phase(edges, frame)
        sample = (place - clock) % period
        if sample > 0.5 * period:
            raise BenchError(f"ck{path} rises {sample * 1e9:.2f} ns after clk200, not after its rising edge")
        state = place - sample
        opens = (1e-9 * starts[path] - state) % frame
        if not 0 < opens < period:
            raise BenchError(f"window {path} starts {opens * 1e9:.2f} ns after its state's clk200 edge")
        if not 0.5 * period < 1e-9 * widths[path] < 1.5 * period:
            raise BenchError(f"window {path} is {widths[path]:.3f} ns wide")
        figures[f"sample{path}_ns"] = 1e9 * sample
        figures[f"open{path}_ns"] = 1e9 * opens
    return figures


def frame_start(columns, paths=PATHS, period=PERIOD, clock_name="clk200"):
    """Where path 0's state starts in the 20 ns frame, at the clk200 edge ahead of ck0's rise."""
    time = columns["time"]
    half = 0.5 * float(np.median(columns["vdda"]))
    frame = paths * period
    clock = phase(rising_edges(time, columns[clock_name], half), period)
    place = phase(rising_edges(time, columns["ck0"], half), frame)
    return (place - (place - clock) % period) % frame


def falling_edges(time, values, level):
    """Times at which values fall through level, interpolated."""
    return rising_edges(time, -values, -level)


def clock_handovers(columns, paths=PATHS, period=PERIOD):
    """How long before each comparator clock rises the previous path's clock falls.

    Returns handover{p}_ps, ck(p-1)'s fall to ck(p)'s rise at half VDDA (ck3 before
    ck0), averaged over the frames and positive when the fall comes first.  A rise
    before the previous clock has risen at all has no handover and is left out.
    """
    try:
        time = columns["time"]
        half = 0.5 * float(np.median(columns["vdda"]))
        clocks = [columns[f"ck{path}"] for path in range(paths)]
    except KeyError as error:
        raise BenchError(f"the clock table has no {error.args[0]}") from error
    figures = {}
    for path in range(paths):
        previous = (path - 1) % paths
        rises = rising_edges(time, clocks[path], half)
        falls = falling_edges(time, clocks[previous], half)
        if len(falls) == 0:
            raise BenchError(f"ck{previous} never falls")
        started = rising_edges(time, clocks[previous], half)
        if len(started) == 0:
            raise BenchError(f"ck{previous} never rises")
        handovers = []
        for rise in rises[rises > started[0]]:
            near = falls[(falls > rise - period) & (falls < rise + 0.5 * period)]
            if len(near) != 1:
                raise BenchError(f"ck{previous} falls {len(near)} times from a period before to half a "
                                 f"period after ck{path}'s rise at {rise * 1e9:.2f} ns")
            handovers.append(rise - near[0])
        if len(handovers) < 2:
            raise BenchError(f"ck{path} hands over from ck{previous} {len(handovers)} times")
        figures[f"handover{path}_ps"] = 1e12 * float(np.mean(handovers))
    return figures


def clock_summary(figures, paths=PATHS):
    """The latest rise after clk200, the spread of the rises and of the handovers."""
    try:
        rises = [figures[f"sample{path}_ns"] for path in range(paths)]
        handovers = [figures[f"handover{path}_ps"] for path in range(paths)]
    except KeyError as error:
        raise BenchError(f"no clock figure {error.args[0]}") from error
    return {"clock_rise_max_ns": max(rises), "clock_rise_spread_ps": 1e3 * (max(rises) - min(rises)),
            "handover_min_ps": min(handovers), "handover_spread_ps": max(handovers) - min(handovers)}


def comparator_delays(columns, settle=DELAY_SETTLE, paths=PATHS, period=PERIOD):
    """Delay from each comparator clock's rise to its bit's change, and in2 - VCM ahead of it.

    Returns, for each path, a list of (overdrive in V, new bit, delay in s).  A
    sample that leaves its bit unchanged gives no delay.
    """
    time = columns["time"]
    half = 0.5 * float(np.median(columns["vdda"]))
    overdrive = columns["in2"] - columns["vcm"]
    result = []
    for path in range(paths):
        edges = rising_edges(time, columns[f"ck{path}"], half)
        changes, levels = crossings(time, columns[f"b{path}"], half)
        points = []
        for change, level in zip(changes, levels):
            if change <= settle:
                continue
            before = edges[edges < change]
            if len(before) == 0:
                raise BenchError(f"b{path} changes at {change * 1e9:.2f} ns before any clock")
            edge = before[-1]
            if change - edge > period:
                raise BenchError(f"b{path} changes {1e9 * (change - edge):.2f} ns after its clock")
            points.append((float(np.interp(edge - AHEAD, time, overdrive)), int(level), float(change - edge)))
        result.append(points)
    return result


def fit_delay(points):
    """Delay at OVERDRIVE_REFERENCE to a bit of 0 and of 1, and the growth per e-fold.

    Least squares of delay = base[bit] + slope ln(OVERDRIVE_REFERENCE / |overdrive|),
    because the SR latch sets and resets through different gates.  Both bits must be
    seen, and the points must span two overdrives a factor of two apart.
    """
    if not points:
        raise BenchError("no comparator delay was measured")
    magnitude = np.array([abs(point[0]) for point in points])
    bit = np.array([point[1] for point in points])
    delay = np.array([point[2] for point in points])
    if np.any(magnitude < 1e-4):
        raise BenchError("a bit changed at an overdrive below 0.1 mV")
    if np.any((bit == 1) != (np.array([point[0] for point in points]) > 0)):
        raise BenchError("a bit changed against the sign of its overdrive")
    if not (np.any(bit == 0) and np.any(bit == 1)):
        raise BenchError("the delays cover one bit only")
    if magnitude.max() < 2 * magnitude.min():
        raise BenchError("the delays span less than a factor of two in overdrive")
    design = np.column_stack([bit == 0, bit == 1, np.log(OVERDRIVE_REFERENCE / magnitude)]).astype(float)
    (zero, one, slope), *_ = np.linalg.lstsq(design, delay, rcond=None)
    return float(zero), float(one), float(slope)


def delay_figures(columns, paths=PATHS, period=PERIOD):
    """delay{p}_bit0_ns and delay{p}_bit1_ns at 100 mV, regeneration{p}_ps per e-fold, and
    decision_1mv_ns, the slowest path and bit at 1 mV by the fitted law."""
    figures = {}
    for path, points in enumerate(comparator_delays(columns, paths * period, paths, period)):
        zero, one, slope = fit_delay(points)
        if slope < 0:
            raise BenchError(f"comparator {path} is faster at smaller overdrive")
        figures[f"delay{path}_bit0_ns"] = 1e9 * zero
        figures[f"delay{path}_bit1_ns"] = 1e9 * one
        figures[f"regeneration{path}_ps"] = 1e12 * slope
    figures["decision_1mv_ns"] = decision_delay_ns(figures, 1e-3, paths)
    return figures


def decision_delay_ns(figures, overdrive, paths=PATHS):
    """Slowest comparator delay at an overdrive in V, over every path and both bits."""
    worst = None
    for path in range(paths):
        for bit in (0, 1):
            try:
                base = figures[f"delay{path}_bit{bit}_ns"]
                slope = figures[f"regeneration{path}_ps"]
            except KeyError as error:
                raise BenchError(f"no comparator figure {error.args[0]}") from error
            delay = base + 1e-3 * slope * math.log(OVERDRIVE_REFERENCE / overdrive)
            worst = delay if worst is None else max(worst, delay)
    return worst


def read_clocks(path, paths=PATHS, clock_name="clk200"):
    return read_wrdata(path, [clock_name] + [f"ck{k}" for k in range(paths)] + ["vdda"], least_rows=100)


def read_delays(path, paths=PATHS):
    names = [f"ck{k}" for k in range(paths)] + [f"b{k}" for k in range(paths)] + ["in2", "vcm", "vdda"]
    return read_wrdata(path, names, least_rows=100)


def node_capacitance(frequency, transfer, resistor, lead, capacitor, middle=0.0, band=NODE_BAND):
    """Capacitance at a summing node, from its network's transfer out to the node in the loop deck.

    The network is R2 (or R4) with its lead capacitor, then mid with its capacitance
    middle to ground, then C1 (or C2) to the node.  The node's admittance to ground
    is the current that C1 brings over the node's voltage, and its capacitance is the
    median of that admittance's susceptance over the angular frequency in band,
    which must stay within NODE_SPREAD of it.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5:
        raise BenchError(f"the table has {inside.sum()} points from {band[0]:.3g} to {band[1]:.3g} Hz")
    omega = 2 * np.pi * frequency[inside]
    branch = (1 + 1j * omega * resistor * lead) / resistor
    coupling = 1j * omega * capacitor
    mid = (branch / np.asarray(transfer)[inside] + coupling) / (branch + coupling + 1j * omega * middle)
    node = coupling * (mid - 1)
    capacitance = node.imag / omega
    middle = float(np.median(capacitance))
    if not middle > 0 or np.any(np.abs(capacitance - middle) > NODE_SPREAD * middle):
        raise BenchError(f"the summing node is not a capacitance from {band[0]:.3g} to {band[1]:.3g} Hz "
                         f"({1e15 * capacitance.min():.0f} to {1e15 * capacitance.max():.0f} fF)")
    return middle
