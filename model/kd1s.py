"""Event-driven model of the continuous-time KD1S loop, four paths at 5 ns by default.

Between events every input of the loop is constant, so the integrators, their lead
capacitors, the amplifiers' fitted responses, the summing nodes and the lag of each
path's current at S are stepped exactly by the matrix exponential of one linear state
equation.  Each path samples at its own instant, its comparator resolves after a delay
that grows as the overdrive shrinks, and its window has its own start, width, charge
and resistance.  Where OTA1 is given as its two branches, their deviation from the
fitted response is an input held over sub-steps of SUBSTEP after each window edge and
while OTA1's input is off its linear range, and the steps stay exact elsewhere.
"""

import ctypes
import functools
import math
import os
from dataclasses import dataclass, field, replace

import numpy as np

from amplifier import Response

PERIOD = 5e-9
PATHS = 4
FRAME = PATHS * PERIOD
OVERDRIVE_REFERENCE = 0.1
LEAST_LEAD = 1e-17


class ModelError(Exception):
    pass


# OTA1 is stepped in these steps after every change of the windows' drive until its input falls back
# inside its linear range, because its branch curves then bend within a fraction of a nanosecond
SUBSTEP = 50e-12
SETTLE_AFTER_EDGE = 1e-9

# the loop's kernel, model/loop.c and model/substep.c, built by make into build/model
KERNEL_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "model", "substep.so")
LAST_INPUT, SINCE_CHANGE, REMAINING, VOLTAGE, PREVIOUS_DIRECT, PREVIOUS_MIRROR, HAS_PREVIOUS = range(7)
DEVIATION_DIRECT, DEVIATION_MIRROR, SCALARS = 7, 8, 9
PARTIAL_STEP, LINEAR, DONE = 0, 1, 2
FINISHED, NO_MATRICES, NO_MEMORY, NO_DECISION = range(4)
LOOP_MODEL_VERSION = 1

MATRICES_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double),
                                   ctypes.POINTER(ctypes.c_double))
DOUBLE_POINTER = ctypes.POINTER(ctypes.c_double)


class LoopModel(ctypes.Structure):
    """struct loop_model of model/loop.c."""

    _fields_ = ([(name, ctypes.c_int) for name in ("paths", "size", "inputs", "branches")]
                + [(name, ctypes.c_double) for name in ("period", "vcm", "vrefn", "rin", "roff", "vref_ohm",
                                                        "clock_high", "overdrive_reference")]
                + [(name, DOUBLE_POINTER) for name in ("sample_delay", "window_open", "window_width", "comparator_offset",
                                                 "regeneration", "decision_delay", "drive", "assist_level", "out1",
                                                 "out2", "pair", "curves")]
                + [("points", ctypes.c_int)]
                + [(name, ctypes.c_double) for name in ("start", "step", "direct_gm", "mirror_gm", "linear_input",
                                                        "substep", "settle")]
                + [("matrices", MATRICES_SOURCE)])


@functools.lru_cache(maxsize=None)
def load_kernel(path=KERNEL_PATH):
    try:
        library = ctypes.CDLL(path)
        library.substeps
        library.simulate_loop
        library.loop_model_version
    except (OSError, AttributeError) as error:
        raise ModelError(f"the loop kernel {path} is not built (make all): {error}") from None
    library.loop_model_version.restype = ctypes.c_int
    if library.loop_model_version() != LOOP_MODEL_VERSION:
        raise ModelError(f"the loop kernel {path} is not built from this tree (make all)")
    library.substeps.restype = ctypes.c_int
    library.substeps.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p, ctypes.c_double, ctypes.c_void_p,
                                 ctypes.c_int] + [ctypes.c_double] * 7 + [ctypes.c_void_p]
    library.simulate_loop.restype = ctypes.c_int
    library.simulate_loop.argtypes = [ctypes.POINTER(LoopModel), ctypes.c_long, ctypes.c_void_p, ctypes.c_long,
                                      ctypes.c_void_p, ctypes.c_int, ctypes.c_double, ctypes.c_void_p,
                                      ctypes.c_void_p, ctypes.c_void_p, ctypes.POINTER(ctypes.c_long),
                                      ctypes.c_void_p]
    return library


LINEAR_SHARE = 0.01


@dataclass(frozen=True)
class Branches:
    """OTA1's input pair split into its direct and its mirrored branch.

    direct and mirror are each branch's change of current into out1 (A) at the inputs
    (V, OTA1's inp less inn, a uniform grid through zero), from the static sweep, so
    that each is clipped where its cascode's current runs out.  The mirrored branch
    reaches out1 through the mirror pole (rad/s).
    """

    inputs: tuple
    direct: tuple
    mirror: tuple
    mirror_pole: float

    def __post_init__(self):
        grid = np.asarray(self.inputs, dtype=float)
        if len(grid) < 5 or len(self.direct) != len(grid) or len(self.mirror) != len(grid):
            raise ModelError("OTA1's branch curves need at least five points on one grid")
        step = np.diff(grid)
        if not np.all(step > 0) or np.ptp(step) > 1e-6 * step.mean():
            raise ModelError("OTA1's branch grid is not uniform and rising")
        centre = int(np.argmin(np.abs(grid)))
        if abs(grid[centre]) > 1e-6 * step.mean() or not 0 < centre < len(grid) - 1:
            raise ModelError("OTA1's branch grid does not hold zero inside it")
        if not (math.isfinite(self.mirror_pole) and self.mirror_pole > 0):
            raise ModelError(f"mirror pole {self.mirror_pole} is not a positive number")
        for name in ("direct", "mirror"):
            curve = np.asarray(getattr(self, name), dtype=float)
            if not np.all(np.isfinite(curve)):
                raise ModelError(f"OTA1's {name} branch holds a value that is not a number")
        object.__setattr__(self, "_start", float(grid[0]))
        object.__setattr__(self, "_step", float(step.mean()))
        object.__setattr__(self, "_last", len(grid) - 1)
        object.__setattr__(self, "_curves", tuple(self._slopes(np.asarray(getattr(self, name), dtype=float))
                                                   for name in ("direct", "mirror")))
        gains = []
        for values, slopes in self._curves:
            gains.append(float(slopes[centre]) / self._step)
        if not all(gain > 0 for gain in gains):
            raise ModelError(f"OTA1's branches have slopes {gains} at zero input, not both positive")
        object.__setattr__(self, "direct_gm", gains[0])
        object.__setattr__(self, "mirror_gm", gains[1])
        object.__setattr__(self, "linear_input", self._linear_input(grid))

    @staticmethod
    def _slopes(values):
        # Catmull-Rom tangents, so that the curve and its slope are continuous and the slope at
        # zero is the central difference that the small-signal gain takes
        slopes = np.empty_like(values)
        slopes[1:-1] = 0.5 * (values[2:] - values[:-2])
        slopes[0] = values[1] - values[0]
        slopes[-1] = values[-1] - values[-2]
        return [float(value) for value in values], [float(slope) for slope in slopes]

    @property
    def gm(self):
        return self.direct_gm + self.mirror_gm

    @property
    def points(self):
        return self._last + 1

    @property
    def start(self):
        return self._start

    @property
    def step(self):
        return self._step

    @property
    def curves(self):
        return self._curves

    def current(self, which, voltage):
        """One branch's change of current at an input, flat beyond the grid, where both branches clip."""
        values, slopes = self._curves[which]
        place = (voltage - self._start) / self._step
        if place <= 0:
            return values[0]
        if place >= self._last:
            return values[-1]
        index = int(place)
        t = place - index
        t2 = t * t
        t3 = t2 * t
        return ((2 * t3 - 3 * t2 + 1) * values[index] + (t3 - 2 * t2 + t) * slopes[index]
                + (-2 * t3 + 3 * t2) * values[index + 1] + (t3 - t2) * slopes[index + 1])

    def deviation(self, voltage):
        """Each branch's current less its small-signal part, A."""
        return (self.current(0, voltage) - self.direct_gm * voltage,
                self.current(1, voltage) - self.mirror_gm * voltage)

    def _linear_input(self, grid):
        """Largest input below which both branches together stay within LINEAR_SHARE of their gain."""
        limit = 0.0
        for voltage in np.linspace(0, min(-grid[0], grid[-1]), 201)[1:]:
            if not all(abs(sum(self.deviation(sign * voltage))) <= LINEAR_SHARE * self.gm * voltage
                       for sign in (-1, 1)):
                break
            limit = float(voltage)
        return limit


PER_PATH = ("sample_delay", "decision_delay", "regeneration", "window_open", "window_width", "depth", "rf_error",
            "lag", "comparator_offset")


@dataclass
class Loop:
    vcm: float = 0.900
    vrefp: float = 1.500
    vrefn: float = 0.300
    vref_ohm: float = 0.0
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
    paths: int = PATHS
    period: float = PERIOD

    # summing node capacitances, which matter only with real amplifiers
    cs1: float = 0.0
    cs2: float = 0.0
    # capacitance to ground between R2 (R4) and C1 (C2), mostly the bank switches
    cmid1: float = 0.0
    cmid2: float = 0.0

    # amplifiers as fitted responses, or else single poles, infinite for an ideal one
    amplifier1: Response = None
    amplifier2: Response = None
    gain1: float = np.inf
    gbw1: float = np.inf
    gain2: float = np.inf
    gbw2: float = np.inf
    s_offset: float = 0.0
    # OTA1 as its two branches, and the assistant from its node x through ra and ca to out1, where given
    branches: Branches = None
    assist_ohm: float = 0.0
    assist_farad: float = 0.0
    # ra is a distributed line like rf, so its current lags x by a first-order lag of this time
    assist_lag: float = 0.0
    # the branches' common pole (rad/s), the fold node's, which a current into out1 does not pass
    branch_pole: float = np.inf
    # out1's impedance to a current into it with S held, as the loop deck measured it
    out1_impedance: Response = None

    # per path, times after the clock edge that starts the path's state
    sample_delay: np.ndarray = field(default_factory=lambda: np.full(PATHS, 0.3e-9))
    decision_delay: np.ndarray = field(default_factory=lambda: np.zeros((PATHS, 2)))
    regeneration: np.ndarray = field(default_factory=lambda: np.zeros(PATHS))
    window_open: np.ndarray = field(default_factory=lambda: np.full(PATHS, 2.5e-9 + 0.40e-9))
    window_width: np.ndarray = field(default_factory=lambda: np.full(PATHS, 0.972 * PERIOD))
    depth: np.ndarray = field(default_factory=lambda: np.full((PATHS, 2), 0.972))
    rf_error: np.ndarray = field(default_factory=lambda: np.zeros(PATHS))
    lag: np.ndarray = field(default_factory=lambda: np.zeros(PATHS))
    comparator_offset: np.ndarray = field(default_factory=lambda: np.zeros(PATHS))
    # a decision later than this after its sample is lost, as the comparator resets and its latch holds
    clock_high: float = np.inf

    # rail-referred noise in the band, a .noise estimate, white at the rail
    noise_rms: float = 0.0
    noise_band: float = 1.5625e6
    noise_seed: int = 1

    def __post_init__(self):
        if self.paths != int(self.paths) or self.paths < 1 or not self.period > 0:
            raise ModelError(f"{self.paths} paths at {self.period} s is no loop")
        for name in PER_PATH:
            value = np.asarray(getattr(self, name))
            if len(value) != self.paths:
                raise ModelError(f"{name} holds {len(value)} paths, the loop has {self.paths}")

    @property
    def rin(self):
        return self.rin_units * self.unit

    @property
    def roff(self):
        return self.roff_units * self.unit

    def rf(self, path):
        return self.rf_units * self.unit * (1.0 + self.rf_error[path])

    def reference(self, bit):
        return self.vrefn if bit else self.vrefp

    def drive(self, path, bit):
        """Current that the far end of path's Rf drives into S while its window is open."""
        charge = self.depth[path, bit] * (self.reference(bit) - self.vcm) * self.period / self.rf(path)
        return charge / self.window_width[path]

    def decision_time(self, path, overdrive):
        """Comparator delay after the sampling edge, a regenerative log law in the overdrive."""
        if overdrive == 0.0:
            return np.inf
        bit = 1 if overdrive > 0 else 0
        delay = self.decision_delay[path, bit] + self.regeneration[path] * np.log(OVERDRIVE_REFERENCE / abs(overdrive))
        return max(0.0, delay)

    def response1(self):
        return self.amplifier1 or (Response.single_pole(self.gain1, self.gbw1) if np.isfinite(self.gbw1) else None)

    def response2(self):
        return self.amplifier2 or (Response.single_pole(self.gain2, self.gbw2) if np.isfinite(self.gbw2) else None)

    def with_values(self, **values):
        return replace(self, **values)


def nominal(paths=PATHS, period=PERIOD):
    """The default loop with its paths and period, every capacitance and time scaled with the period."""
    scale = period / PERIOD
    base = Loop()
    return base.with_values(
        paths=paths, period=period,
        c1=base.c1 * scale, c2=base.c2 * scale, clead1=base.clead1 * scale, clead2=base.clead2 * scale,
        sample_delay=np.full(paths, base.sample_delay[0] * scale),
        decision_delay=np.zeros((paths, 2)), regeneration=np.zeros(paths),
        window_open=np.full(paths, base.window_open[0] * scale),
        window_width=np.full(paths, base.window_width[0] * scale),
        depth=np.full((paths, 2), base.depth[0, 0]),
        rf_error=np.zeros(paths), lag=np.zeros(paths), comparator_offset=np.zeros(paths))


def ideal_rail(loop, x):
    """Rail voltage that the conversion law gives for a bitstream mean x, each path's charge averaged."""
    current = (loop.vcm - loop.vrefn) / loop.roff
    for path in range(loop.paths):
        for bit, share in ((0, 1 - x), (1, x)):
            current -= share * loop.depth[path, bit] * (loop.reference(bit) - loop.vcm) / loop.rf(path) / loop.paths
    return loop.vcm + current * loop.rin


class Equations:
    """dx/dt = A x + B u, with u = (i0, d0..d(paths-1), 1), and then (dd, dm, x) with OTA1's branches.

    The states are the voltages on C1, C2 and the lead capacitors, the amplifiers'
    states, the lagging currents at S, and the summing nodes where their
    capacitance is not already fixed by the others.  i0 is the current into S with
    S at VCM, dk the far-end drive of path k, and the last input carries OTA1's
    offset.  Voltages are taken about VCM.  Every Rf loads S at every instant, held
    at VCM outside its window, so the equations are the same whichever windows are
    open and a window only sets its drive.  An amplifier follows its response (a
    cascade of real poles and zeros) into its network, or holds its input at its
    offset when ideal.  A lead capacitor of zero leaves R2 or R4 alone in series
    with C1 or C2.

    With OTA1's branches, dd and dm are the direct and the mirrored branch's current
    less its small-signal part, and x the assistant's node about VCM.  The response
    is gm (direct + mirror/(1 + s/pole)) into out1's load, so a current i into out1
    enters the response's input as (1/gm)(1 + s/pole)/(1 + s gd/(gm pole)) i, one
    state (r1), and the mirrored one as i/(gm (1 + s gd/(gm pole))).  The assistant's
    current (through a first-order lag for Ra's line, state la) moves out1 through out1's
    own impedance, states z1, added to the response's output.
    """

    def __init__(self, loop):
        self.loop = loop
        first, second = loop.response1(), loop.response2()
        names = ["c1"]
        if loop.clead1 > 0:
            names.append("v1")
        if first is not None:
            names += [f"a1_{j}" for j in range(len(first.poles))]
            if loop.cs1 > 0 and loop.clead1 == 0:
                names.append("s1")
        names.append("c2")
        if loop.clead2 > 0:
            names.append("v2")
        if second is not None:
            names += [f"a2_{j}" for j in range(len(second.poles))]
            if loop.cs2 > 0 and loop.clead2 == 0:
                names.append("s2")
        paths = loop.paths
        names += [f"l{k}" for k in range(paths) if loop.lag[k] > 0]
        branches = loop.branches
        assisted = loop.assist_ohm > 0 or loop.assist_farad > 0
        if branches is not None:
            if first is None:
                raise ModelError("OTA1's branches need its fitted response")
            names.append("r1")
            if assisted:
                if not (loop.assist_ohm > 0 and loop.assist_farad > 0):
                    raise ModelError("the assistant needs both its resistance and its capacitance")
                names.append("q1")
                if loop.assist_lag > 0:
                    names.append("la")
                names += [f"z1_{j}" for j in range(len(self.out1_impedance(first, branches).poles))]
        elif assisted:
            raise ModelError("the assistant drives out1 through OTA1's branches, which are not given")
        self.names = names
        self.size = len(names)
        self.inputs = paths + 2 + (3 if branches is not None else 0)
        self.index = {name: position for position, name in enumerate(names)}

        conductance = self.s_conductance()
        at_s = sum(self.state(f"l{k}") if loop.lag[k] > 0 else self.source(1 + k) for k in range(paths))
        offset = loop.s_offset * self.source(paths + 1)
        rows = {}

        # OTA1's branches: the fitted response sees its input less the branches' deviation over
        # their small-signal transconductance, which is their current into out1's load
        shift = -offset
        extra_slope = 0.0
        if first is not None:
            o1, feeds1 = self.amplifier(first, "a1")
        if branches is not None:
            gm, direct_gm = branches.gm, branches.direct_gm
            direct = self.source(paths + 2)
            if assisted:
                # x drives out1 through ra and ca, a load that the loop deck's fit does not hold, since
                # there x floats with every window closed; its current moves out1 through out1's own
                # impedance, which adds to the amplifier's output
                impedance = self.out1_impedance(first, branches)
                moved, feeds_z = self.amplifier(impedance, "z1")
                o1 = o1 + moved
                assist = (self.source(paths + 4) - self.state("q1") - o1) / loop.assist_ohm
                if loop.assist_lag > 0:
                    rows["la"] = (assist - self.state("la")) / loop.assist_lag
                    assist = self.state("la")
                rows["q1"] = assist / loop.assist_farad
                self.amplifier_rows(rows, "z1", feeds_z, -assist)
                lines_z, b_z = feeds_z
                _, _, c_z = impedance.realization()
                extra_slope = -impedance.gain * sum(weight * (line - b_z[j] * assist)
                                                    for j, (weight, line) in enumerate(zip(c_z, lines_z)))
            shift = shift - ((gm / direct_gm) * direct + self.state("r1")) / gm
            pole = branches.mirror_pole * gm / direct_gm
            rows["r1"] = pole * (self.source(paths + 3) - (gm / direct_gm - 1) * direct - self.state("r1"))

        # first integrator
        if first is not None:
            e1, i1, lead1 = self.network(rows, "1", o1, lambda e: self.source(0) + at_s - conductance * e,
                                         conductance, first, feeds1, shift, extra_slope)
            self.amplifier_rows(rows, "a1", feeds1, e1 + shift)
        else:
            e1 = offset
            i1 = self.source(0) + at_s - conductance * e1
            lead1 = i1 * (1 + loop.cmid1 / loop.c1)
            v1 = self.state("v1") if loop.clead1 > 0 else loop.r2 * lead1
            o1 = e1 - v1 - self.state("c1")
        rows["c1"] = i1 / loop.c1
        if loop.clead1 > 0:
            rows["v1"] = (lead1 - self.state("v1") / loop.r2) / loop.clead1

        # second integrator, r3 from out1 to s2
        if second is not None:
            o2, feeds2 = self.amplifier(second, "a2")
            e2, i2, lead2 = self.network(rows, "2", o2, lambda e: (o1 - e) / loop.r3, 1 / loop.r3, second, feeds2, 0.0)
            self.amplifier_rows(rows, "a2", feeds2, e2)
        else:
            i2 = o1 / loop.r3
            lead2 = i2 * (1 + loop.cmid2 / loop.c2)
            v2 = self.state("v2") if loop.clead2 > 0 else loop.r4 * lead2
            o2 = -v2 - self.state("c2")
        rows["c2"] = i2 / loop.c2
        if loop.clead2 > 0:
            rows["v2"] = (lead2 - self.state("v2") / loop.r4) / loop.clead2

        # each path's current at S lags its far-end drive
        for k in range(paths):
            if loop.lag[k] > 0:
                rows[f"l{k}"] = (self.source(1 + k) - self.state(f"l{k}")) / loop.lag[k]

        table = np.array([rows[name] for name in names])
        self.a = table[:, :self.size]
        self.b = table[:, self.size:]
        self.out1 = o1
        self.out2 = o2
        self.s = e1
        self.pair_input = offset - e1

    def network(self, rows, stage, output, into, conductance, response, feeds, shift, extra_slope=0.0):
        """Summing-node voltage and the currents through C1 (C2) and through R2 (R4) with its lead.

        into(e) is the current that reaches the node at voltage e, with the given
        conductance.  With a lead capacitor the node is the amplifier's output plus
        the lead's and the capacitor's voltages, so its own capacitance takes the
        rate of all three, and the capacitance at mid takes the rate of the first
        two.  Without a lead the node is a state of its own when it has capacitance,
        or else is solved from R2 or R4, and mid must carry none.
        """
        loop = self.loop
        resistor, lead, capacitor, node, middle = (
            (loop.r2, loop.clead1, loop.c1, loop.cs1, loop.cmid1) if stage == "1"
            else (loop.r4, loop.clead2, loop.c2, loop.cs2, loop.cmid2))
        held = self.state(f"c{stage}")
        if lead > 0:
            across = self.state(f"v{stage}")
            voltage = output + across + held
            current = into(voltage)
            if node > 0 or middle > 0:
                lines, b = feeds
                _, _, c = response.realization()
                error = voltage + shift
                slope = extra_slope - response.gain * sum(weight * (line + b[j] * error)
                                                          for j, (weight, line) in enumerate(zip(c, lines)))
                # mid's charge comes from c1 less the lead branch, s's from into less c1
                relax = across / (resistor * lead)
                share = 1 + node / capacitor
                branch = ((current - node * slope + node * relax - share * middle * (slope - relax))
                          / (node / lead + share * (1 + middle / lead)))
                current = branch * (1 + middle / lead) + middle * (slope - relax)
                return voltage, current, branch
            return voltage, current, current
        if middle > 0:
            raise ModelError("a capacitance at mid needs a lead capacitor in the model")
        if node > 0:
            voltage = self.state(f"s{stage}")
            current = (voltage - output - held) / resistor
            rows[f"s{stage}"] = (into(voltage) - current) / node
            return voltage, current, current
        current = (into(output + held)) / (1 + conductance * resistor)
        return output + resistor * current + held, current, current

    def out1_impedance(self, response, branches):
        """out1's impedance to a current with S held, the fitted response over OTA1's transconductance.

        The transconductance carries the mirror pole, the fold node's pole and the
        right-half-plane zero of the pair's feedthrough, so all three leave the response
        and the impedance is strictly proper.  The network's own transfer admittance from
        S to out1 is left out, which leaves the impedance 2 to 10 % low from 10 to 100 MHz.
        A measured impedance, where the loop holds one, is taken in its place.
        """
        if self.loop.out1_impedance is not None:
            return self.loop.out1_impedance
        gm, direct_gm = branches.gm, branches.direct_gm
        zeros = [zero for zero in response.zeros if zero > 0] + [branches.mirror_pole]
        if np.isfinite(self.loop.branch_pole):
            zeros.append(self.loop.branch_pole)
        poles = list(response.poles) + [branches.mirror_pole * gm / direct_gm]
        return Response(response.gain / gm, tuple(poles), tuple(zeros))

    def s_conductance(self):
        """Conductance at S: rin, roff and every Rf, in its window or held."""
        loop = self.loop
        return 1.0 / loop.rin + 1.0 / loop.roff + sum(1.0 / loop.rf(k) for k in range(loop.paths))

    def amplifier(self, response, prefix):
        """Output of an inverting amplifier from its states, and the rows that its input completes.

        The output depends on the states alone, so the network can be solved for the
        input afterwards.
        """
        a, b, c = response.realization()
        states = [self.state(f"{prefix}_{j}") for j in range(len(b))]
        output = -response.gain * sum(weight * state for weight, state in zip(c, states))
        rows = [sum(weight * state for weight, state in zip(line, states)) for line in a]
        return output, (rows, b)

    def amplifier_rows(self, rows, prefix, feeds, error):
        lines, b = feeds
        for j, line in enumerate(lines):
            rows[f"{prefix}_{j}"] = line + b[j] * error

    def state(self, name):
        form = np.zeros(self.size + self.inputs)
        form[self.index[name]] = 1.0
        return form

    def source(self, position):
        form = np.zeros(self.size + self.inputs)
        form[self.size + position] = 1.0
        return form


class Stepper:
    """Exact steps of the loop's state over intervals with constant inputs."""

    def __init__(self, loop):
        self.loop = loop
        self.system = Equations(loop)
        self.cache = {}
        self.last_input = np.inf
        self.last_deviation = None
        self.product = None
        self.scalars = np.zeros(SCALARS)
        if loop.branches is not None:
            self.kernel = load_kernel()
            curves = [part for values_slopes in loop.branches.curves for part in values_slopes]
            self.curves = np.ascontiguousarray(np.concatenate(curves), dtype=float)

    def matrices(self, span):
        key = round(span * 1e15)
        if key not in self.cache:
            system = self.system
            size = system.size
            # the augmented exponential gives e^{Ah} and the integral of e^{As} B together
            augmented = np.zeros((size + system.inputs, size + system.inputs))
            augmented[:size, :size] = system.a * span
            augmented[:size, size:] = system.b * span
            block = expm(augmented)
            self.cache[key] = (block[:size, :size], block[:size, size:])
        return self.cache[key]

    def step(self, state, inputs, span):
        transition, gain = self.matrices(span)
        return transition @ state + gain @ inputs

    def outputs(self, state, inputs):
        vector = np.concatenate([state, inputs])
        return float(self.system.out1 @ vector), float(self.system.out2 @ vector)

    def advance(self, state, inputs, span, since_change):
        """The state after span, OTA1's branches sub-stepped where they bend.

        since_change is the time since the windows' drive last changed.  Each branch's
        deviation is held over a sub-step at its value extrapolated to the sub-step's middle.
        """
        branches = self.loop.branches
        if branches is None:
            return self.step(state, inputs, span)
        paths = self.loop.paths
        direct, mirror = paths + 2, paths + 3
        size = self.system.size
        pair = self.system.pair_input
        # over the span only the branches' deviations change, so a sub-step is one product of a matrix
        # that also gives the pair's input from the new state with a vector of the state, the two
        # deviations and one; the pair's input holds no deviation by construction
        held = (inputs[direct], inputs[mirror])
        inputs[direct] = inputs[mirror] = 0.0
        pair_rest = float(pair[size:] @ inputs)
        transition, gain = self.matrices(SUBSTEP)
        if self.product is None:
            rows = np.column_stack([transition, gain[:, direct], gain[:, mirror], np.zeros(size)])
            self.product = np.ascontiguousarray(np.vstack([rows, pair[:size] @ rows]))
            self.vector = np.empty(size + 3)
            self.addresses = (self.product.ctypes.data, self.vector.ctypes.data, self.curves.ctypes.data,
                              self.scalars.ctypes.data)
        product, vector = self.product, self.vector
        product_at, vector_at, curves_at, scalars_at = self.addresses
        product[:size, -1] = gain @ inputs
        product[size, -1] = pair[:size] @ product[:size, -1]
        vector[:size] = state
        vector[size + 2] = 1.0
        linear_input = branches.linear_input
        voltage = float(pair[:size] @ state) + pair_rest
        remaining = span
        previous = self.last_deviation
        scalars = self.scalars
        while remaining > 0:
            # the full sub-steps in C, and the last, shorter one here
            scalars[:HAS_PREVIOUS + 1] = (self.last_input, since_change, remaining, voltage,
                                          *(previous or (0.0, 0.0)), previous is not None)
            code = self.kernel.substeps(product_at, size, vector_at, pair_rest, curves_at, branches.points,
                                        branches.start, branches.step, branches.direct_gm, branches.mirror_gm,
                                        linear_input, SUBSTEP, SETTLE_AFTER_EDGE, scalars_at)
            if scalars[REMAINING] != remaining:
                held = (float(vector[size]), float(vector[size + 1]))
                remaining, since_change, voltage = (float(scalars[REMAINING]), float(scalars[SINCE_CHANGE]),
                                                    float(scalars[VOLTAGE]))
                self.last_input = float(scalars[LAST_INPUT])
                previous = self.last_deviation = (float(scalars[PREVIOUS_DIRECT]), float(scalars[PREVIOUS_MIRROR]))
            if code == DONE:
                break
            if code == LINEAR:
                inputs[direct], inputs[mirror] = scalars[DEVIATION_DIRECT], scalars[DEVIATION_MIRROR]
                self.last_deviation = None
                return self.step(vector[:size].copy(), inputs, remaining)

            deviation = branches.deviation(voltage)
            # the input must be falling as well, since it can still be on its way out after an edge
            if since_change >= SETTLE_AFTER_EDGE and abs(voltage) <= min(linear_input, self.last_input):
                inputs[direct], inputs[mirror] = deviation
                self.last_deviation = None
                return self.step(vector[:size].copy(), inputs, remaining)
            self.last_input = abs(voltage)
            if previous is None:
                held = deviation
            else:
                held = (1.5 * deviation[0] - 0.5 * previous[0], 1.5 * deviation[1] - 0.5 * previous[1])
            # the kernel returns only where this sub-step is the span's last and shorter one
            inputs[direct], inputs[mirror] = held
            vector[:size] = self.step(vector[:size], inputs, remaining)
            inputs[direct] = inputs[mirror] = 0.0
            voltage = float(pair[:size] @ vector[:size]) + pair_rest
            since_change += remaining
            remaining = 0.0
            previous = self.last_deviation = deviation
        inputs[direct], inputs[mirror] = held
        return vector[:size].copy()

    def s_voltage(self, state, inputs):
        return float(self.system.s @ np.concatenate([state, inputs]))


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


def rail_samples(loop, rail, samples):
    """Rail held over each sample period, with the noise estimate added when it is set."""
    count = samples + 2 * loop.paths
    if np.ndim(rail) == 0:
        values = np.full(count, float(rail))
    else:
        values = np.asarray(rail, dtype=float).copy()
        if len(values) < count:
            values = np.concatenate([values, np.full(count - len(values), values[-1])])
    if loop.noise_rms > 0:
        # white per sample, with noise_rms inside noise_band
        spread = loop.noise_rms * np.sqrt(0.5 / loop.period / loop.noise_band)
        values = values + spread * np.random.default_rng(loop.noise_seed).standard_normal(len(values))
    return values


def simulate(loop, rail, samples, start=None, forced=None, sampled=None, ahead=0.0):
    """Run the loop on a rail given per sample (a sequence) or as one DC value.

    Returns the bits in sampling order and the extremes of both integrator
    outputs about VCM.  forced gives every sample's bit in place of the
    comparators, each taken before its window opens, so that the loop runs open.
    sampled, a list, collects out2 about VCM ahead of each sampling instant.

    The events are run by the kernel in model/loop.c, in the order (time, kind, path,
    sample), and it takes the matrices of each new span from Stepper.matrices.
    """
    if forced is not None:
        forced = np.asarray(forced)
        if len(forced) < samples or not np.all((forced == 0) | (forced == 1)):
            raise ModelError(f"the forced bits are not {samples} values of 0 or 1")
        forced = np.ascontiguousarray(forced, dtype=np.int8)
    kernel = load_kernel()
    paths = loop.paths
    rails = np.ascontiguousarray(rail_samples(loop, rail, samples))
    stepper = Stepper(loop)
    system = stepper.system
    size, inputs = system.size, system.inputs
    state = np.zeros(size) if start is None else np.array(start, dtype=float)
    if state.shape != (size,):
        raise ModelError(f"the start state holds {state.size} values, the loop has {size} states")

    failures = []

    def fill(span, transition, gain):
        try:
            matrices = stepper.matrices(span)
            np.ctypeslib.as_array(transition, (size, size))[:] = matrices[0]
            np.ctypeslib.as_array(gain, (size, inputs))[:] = matrices[1]
            return 0
        except Exception as error:
            failures.append(error)
            return 1

    # every array that the kernel reads is held here until it returns
    def held(values):
        array = np.ascontiguousarray(values, dtype=float)
        arrays.append(array)
        return array.ctypes.data_as(DOUBLE_POINTER)

    arrays = []
    branches = loop.branches
    model = LoopModel(
        paths=paths, size=size, inputs=inputs, branches=branches is not None,
        period=loop.period, vcm=loop.vcm, vrefn=loop.vrefn, rin=loop.rin, roff=loop.roff, vref_ohm=loop.vref_ohm,
        clock_high=loop.clock_high, overdrive_reference=OVERDRIVE_REFERENCE,
        sample_delay=held(loop.sample_delay), window_open=held(loop.window_open),
        window_width=held(loop.window_width), comparator_offset=held(loop.comparator_offset),
        regeneration=held(loop.regeneration), decision_delay=held(loop.decision_delay),
        drive=held([[loop.drive(path, bit) for bit in (0, 1)] for path in range(paths)]),
        assist_level=held([loop.reference(1 - bit) - loop.vcm for bit in (0, 1)]),
        out1=held(system.out1), out2=held(system.out2), pair=held(system.pair_input),
        matrices=MATRICES_SOURCE(fill))
    if branches is not None:
        model.curves = held(stepper.curves)
        model.points = branches.points
        model.start, model.step = branches.start, branches.step
        model.direct_gm, model.mirror_gm = branches.direct_gm, branches.mirror_gm
        model.linear_input = branches.linear_input
        model.substep, model.settle = SUBSTEP, SETTLE_AFTER_EDGE

    bits = np.zeros(samples + paths, dtype=np.int8)
    reads = np.zeros(max(samples, 1))
    read_count = ctypes.c_long(0)
    ranges = np.zeros(4)
    code = kernel.simulate_loop(ctypes.byref(model), samples, rails.ctypes.data, len(rails),
                                None if forced is None else forced.ctypes.data, sampled is not None, ahead,
                                state.ctypes.data, bits.ctypes.data, reads.ctypes.data, ctypes.byref(read_count),
                                ranges.ctypes.data)
    if failures:
        raise failures[0]
    if code == NO_MEMORY:
        raise ModelError(f"the loop kernel ran out of memory on {samples} samples")
    if code == NO_DECISION:
        raise ModelError("a late decision landed on a path that holds none")
    if code != FINISHED:
        raise ModelError(f"the loop kernel stopped with code {code}")
    if sampled is not None:
        sampled.extend(float(value) for value in reads[:read_count.value])
    return bits[:samples], [float(ranges[0]), float(ranges[1])], [float(ranges[2]), float(ranges[3])]


def assist_lag(path_lag, assist_ohm, rf_ohm):
    """Ra's lag from a path's, for lines of one width, whose lag goes with the square of the length."""
    if not (rf_ohm > 0 and assist_ohm >= 0 and path_lag >= 0):
        raise ModelError(f"no lag for ra of {assist_ohm:.0f} Ohm against rf of {rf_ohm:.0f} Ohm")
    return path_lag * (assist_ohm / rf_ohm) ** 2


def s_response(loop, changes, duration, path=0, rail=1.80, interval=SUBSTEP, assist_changes=None):
    """S about VCM at every interval from zero, with far ends stepped and every other far end at VCM.

    changes are (time, far end in V about VCM) for path, or (time, path, far end), and each
    path drives S with its lag and without its window's depth.  The assistant's node
    follows the opposite reference of the last change, or else takes assist_changes,
    (time, x in V about VCM), as a deck measured it.
    """
    stepper = Stepper(loop)
    paths = loop.paths
    state = np.zeros(stepper.system.size)
    inputs = np.zeros(stepper.system.inputs)
    inputs[paths + 1] = 1.0
    inputs[0] = (rail - loop.vcm) / loop.rin + (loop.vrefn - loop.vcm) / loop.roff
    pending = []
    for change in changes:
        if len(change) == 2:
            change = (change[0], path, change[1])
        when, which, level = change
        if not 0 <= which < paths:
            raise ModelError(f"a change drives path {which} of {paths}")
        pending.append((when, 0, which, level))
    follow = assist_changes is None
    if not follow:
        pending += [(when, 1, -1, level) for when, level in assist_changes]
    pending.sort()
    times = np.arange(0.0, duration + 0.5 * interval, interval)
    values = np.zeros(len(times))
    time, changed = 0.0, -np.inf
    values[0] = stepper.s_voltage(state, inputs)
    for index, until in enumerate(times[1:], start=1):
        while pending and pending[0][0] <= until:
            when, kind, which, level = pending.pop(0)
            if when > time:
                state = stepper.advance(state, inputs, when - time, time - changed)
                time = when
            if kind == 1:
                if loop.branches is not None:
                    inputs[paths + 4] = level
            else:
                inputs[1 + which] = level / loop.rf(which)
                if follow and loop.branches is not None:
                    inputs[paths + 4] = -level
            changed = when
        state = stepper.advance(state, inputs, until - time, time - changed)
        time = until
        values[index] = stepper.s_voltage(state, inputs)
    return times, values


def replay(loop, rail, bits, ahead=0.0):
    """out2 about VCM ahead of each sampling instant, with the loop driven open by bits in sampling order."""
    sampled = []
    simulate(loop, rail, len(bits), forced=bits, sampled=sampled, ahead=ahead)
    return np.array(sampled[:len(bits)])


def sinc3_weights(length):
    """Sinc-cubed weights over length samples, normalised to a sum of one."""
    box = np.ones(length // 3)
    weights = np.convolve(np.convolve(box, box), box)
    return weights / weights.sum()


def weighted_mean(bits, settle):
    tail = np.asarray(bits[settle:], dtype=float)
    weights = sinc3_weights(len(tail))
    return float(np.dot(tail[:len(weights)], weights))


def dc_error_mv(loop, rail, samples=8192, settle=400):
    """Rail estimate from the bits' sinc-cubed mean less the rail, in mV, signed."""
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


def tone_gain(bits, wave):
    """Bitstream tone over the rail's tone, 1 V of full scale giving one."""
    data = np.asarray(bits, dtype=float)
    reference = np.asarray(wave, dtype=float)[:len(data)]
    return float(np.dot(data - data.mean(), reference) / np.dot(reference, reference))


def tone_sndr(loop, samples=1 << 15, amplitude=0.200, centre=1.80, frequency=100e3,
              osr=64, record=None):
    """SNDR of a sine about centre; the tone sits on a whole FFT bin.

    The bits must carry the tone with the gain of the conversion law, about one per
    volt, so that a loop of the wrong polarity or full scale gives no figure.
    """
    duration = samples * loop.period
    signal_bin = max(1, round(frequency * duration))
    tone = signal_bin / duration
    wave = amplitude * np.sin(2 * np.pi * tone * (np.arange(samples + 2 * loop.paths) + 0.5) * loop.period)
    bits, out1, out2 = simulate(loop, centre + wave, samples)
    if record is not None:
        record.append(bits)
    gain = tone_gain(bits, wave)
    if not 0.8 < gain < 1.25:
        raise ModelError(f"the bits carry the tone with a gain of {gain:.3f} per volt, not about 1")
    band_bins = samples // (2 * osr)
    return sndr_db(bits, band_bins, signal_bin), out1, out2
