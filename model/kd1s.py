"""Event-driven model of the four-path continuous-time KD1S loop.

Between events every current into the summing node is constant, so the
integrators, with the lead capacitors across R2 and R4, are stepped exactly
by the matrix exponential of their linear state equations.  Each path has its own sampling instant, comparator delay,
window edges and feedback resistance.
"""

from dataclasses import dataclass, field, replace

import numpy as np

PERIOD = 5e-9
PATHS = 4


@dataclass
class Loop:
    vcm: float = 0.900
    vrefp: float = 1.500
    vrefn: float = 0.300
    unit: float = 20e3 / 6
    rin_units: float = 6
    roff_units: float = 4
    rf_units: float = 7
    c1: float = 2.0e-12
    r2: float = 3.3e3
    r3: float = 100e3
    c2: float = 0.5e-12
    r4: float = 7.0e3
    clead1: float = 0.15e-12
    clead2: float = 0.21e-12

    # per-path timing after the clk200 edge of the path's state
    sample_delay: np.ndarray = field(default_factory=lambda: np.full(PATHS, 0.3e-9))
    window_open: np.ndarray = field(default_factory=lambda: np.full(PATHS, 2.5e-9 + 0.40e-9))
    window_width: np.ndarray = field(default_factory=lambda: np.full(PATHS, 0.972 * PERIOD))
    rf_error: np.ndarray = field(default_factory=lambda: np.zeros(PATHS))
    comparator_offset: np.ndarray = field(default_factory=lambda: np.zeros(PATHS))
    input_offset: float = 0.0

    @property
    def rin(self):
        return self.rin_units * self.unit

    @property
    def roff(self):
        return self.roff_units * self.unit

    def rf(self, path):
        return self.rf_units * self.unit * (1.0 + self.rf_error[path])

    def with_values(self, **values):
        return replace(self, **values)


def ideal_rail(loop, x):
    """Rail voltage that the conversion law gives for a bitstream mean x."""
    depth = loop.window_width.mean() / PERIOD
    span = depth * (loop.vrefp - loop.vrefn) / 2 / (loop.rf_units * loop.unit)
    bias = (loop.vcm - loop.vrefn) / loop.roff
    current = bias - span * (1 - 2 * x)
    return loop.vcm + current * loop.rin


def state_matrices(loop):
    """dx/dt = A x + B i for x = (q1, v_lead1, q2, v_lead2) and i the current into S.

    out1 - vcm = -(v_lead1 + q1/C1); OTA2 holds S2 at vcm, so R3 carries
    i2 = (out1 - vcm)/R3 into C2 and the R4 lead network.
    """
    a = np.zeros((4, 4))
    b = np.zeros(4)
    b[0] = 1.0
    a[1, 1] = -1.0 / (loop.r2 * loop.clead1)
    b[1] = 1.0 / loop.clead1
    i2 = np.array([-1.0 / (loop.c1 * loop.r3), -1.0 / loop.r3, 0.0, 0.0])
    a[2] = i2
    a[3] = i2 / loop.clead2
    a[3, 3] -= 1.0 / (loop.r4 * loop.clead2)
    return a, b


def outputs(loop, state):
    out1 = -(state[1] + state[0] / loop.c1)
    out2 = -(state[3] + state[2] / loop.c2)
    return out1, out2


class Stepper:
    """Exact step of the linear integrators over an interval with a constant input."""

    def __init__(self, loop):
        self.a, self.b = state_matrices(loop)
        self.cache = {}

    def step(self, state, current, span):
        key = round(span * 1e15)
        if key not in self.cache:
            # augmented exponential gives e^{Ah} and the integral of e^{As} B together
            augmented = np.zeros((5, 5))
            augmented[:4, :4] = self.a * span
            augmented[:4, 4] = self.b * span
            self.cache[key] = expm(augmented)
        block = self.cache[key]
        return block[:4, :4] @ state + block[:4, 4] * current


def expm(matrix, terms=24):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / (2 ** squarings)
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, terms):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def simulate(loop, rail, samples, start=None):
    """Run the loop on a rail given per sample (a sequence) or as one DC value.

    Returns the bits in sampling order and the extremes of both integrator
    outputs about VCM.
    """
    rail_values = np.broadcast_to(np.asarray(rail, dtype=float), (samples + 8,)) \
        if np.ndim(rail) == 0 else np.asarray(rail, dtype=float)

    events = []
    for n in range(samples + 4):
        path = n % PATHS
        base = n * PERIOD
        events.append((base + loop.sample_delay[path], 0, path, n))
        events.append((base + loop.window_open[path], 1, path, n))
        events.append((base + loop.window_open[path] + loop.window_width[path], 2, path, n))
    events.sort()

    stepper = Stepper(loop)
    state = np.zeros(4) if start is None else np.asarray(start, dtype=float)
    time = 0.0
    bits = np.zeros(samples + 4, dtype=np.int8)
    window_current = np.zeros(PATHS)
    decided = np.zeros(PATHS, dtype=np.int8)
    out1_range = [0.0, 0.0]
    out2_range = [0.0, 0.0]
    static_current = (loop.vrefn - loop.vcm + loop.input_offset) / loop.roff

    for when, kind, path, n in events:
        if n >= samples:
            break
        sample_rail = rail_values[min(int(when / PERIOD), len(rail_values) - 1)]
        current = (sample_rail - loop.vcm + loop.input_offset) / loop.rin + static_current \
            + window_current.sum()
        span = when - time
        if span > 0:
            state = stepper.step(state, current, span)
            time = when
        out1, out2 = outputs(loop, state)
        out1_range = [min(out1_range[0], out1), max(out1_range[1], out1)]
        out2_range = [min(out2_range[0], out2), max(out2_range[1], out2)]

        if kind == 0:
            decided[path] = 1 if out2 > loop.comparator_offset[path] else 0
            bits[n] = decided[path]
        elif kind == 1:
            level = loop.vrefn if decided[path] else loop.vrefp
            window_current[path] = (level - loop.vcm + loop.input_offset) / loop.rf(path)
        else:
            window_current[path] = 0.0

    return bits[:samples], out1_range, out2_range


def sinc3_weights(length):
    """Sinc-cubed weights over length samples, normalised to a sum of one."""
    box = np.ones(length // 3)
    weights = np.convolve(np.convolve(box, box), box)
    return weights / weights.sum()


def weighted_mean(bits, settle):
    tail = np.asarray(bits[settle:], dtype=float)
    weights = sinc3_weights(len(tail))
    return float(np.dot(tail[:len(weights)], weights))


def dc_error_mv(loop, rail, samples=2048, settle=400):
    bits, _, _ = simulate(loop, rail, samples)
    x = weighted_mean(bits, settle)
    return 1e3 * (1.30 + x * 1.00 - rail)


def sndr_db(bits, band_bins, signal_bin):
    """SNDR from a Hann-windowed spectrum, signal taken over +-2 bins."""
    data = np.asarray(bits, dtype=float)
    data = data - data.mean()
    window = np.hanning(len(data))
    power = np.abs(np.fft.rfft(data * window)) ** 2
    signal = power[signal_bin - 2:signal_bin + 3].sum()
    noise = power[3:band_bins + 1].sum() - signal
    return 10 * np.log10(signal / noise)


def tone_sndr(loop, samples=1 << 15, amplitude=0.200, centre=1.80, frequency=100e3,
              osr=64):
    """SNDR of a sine about centre; the tone sits on a whole FFT bin."""
    duration = samples * PERIOD
    signal_bin = max(1, round(frequency * duration))
    tone = signal_bin / duration
    rail = centre + amplitude * np.sin(2 * np.pi * tone * (np.arange(samples + 8) + 0.5) * PERIOD)
    bits, out1, out2 = simulate(loop, rail, samples)
    band_bins = samples // (2 * osr)
    return sndr_db(bits, band_bins, signal_bin), out1, out2
