"""The model's worst word after the droop step, over the step's phase against the decimator's word."""

import math

import numpy as np

import kd1s
import sinc3

RAIL = 1.80
STEP = -0.10
STEP_EDGE = 50e-9
SETTLE = 1.5e-6
WORDS = 5


class DroopError(Exception):
    pass


class Timing:
    """Word timing of one core from its path count, sample period and decimation ratio.

    clk50 rises on the sample clock's falling edge in state 3, and droop_post reads a word
    half a clk50 cycle after the edge that latches it, which is one frame after the edge
    that registers its last frame.  The eight-path core registers a frame one frame later
    than the four-path one, because its bits pass through the retiming flops first.
    """

    def __init__(self, paths, period, ratio=sinc3.RATIO, retimed_frames=0):
        if paths not in (4, 8) or not period > 0 or ratio not in sinc3.RATIOS or retimed_frames not in (0, 1):
            raise DroopError(f"no core has {paths} paths at {period!r} s, ratio {ratio!r} and "
                             f"{retimed_frames!r} retimed frames")
        self.paths, self.period, self.ratio, self.retimed_frames = paths, period, int(ratio), retimed_frames
        self.frame = paths * period
        self.clk50_after = 3.5 * period
        self.registered_after = self.clk50_after + retimed_frames * self.frame
        self.read_after = self.registered_after + 0.5 * self.frame

    def with_ratio(self, ratio):
        return Timing(self.paths, self.period, ratio, self.retimed_frames)


FOUR_PATHS = Timing(kd1s.PATHS, kd1s.PERIOD)
EIGHT_PATHS = Timing(8, 2.5e-9, retimed_frames=1)

PERIOD = FOUR_PATHS.period
PATHS = FOUR_PATHS.paths
FRAME = FOUR_PATHS.frame
CLK50_AFTER = FOUR_PATHS.clk50_after
READ_AFTER = FOUR_PATHS.read_after


def stepped_rail(samples, step_at, rail=RAIL, step=STEP, timing=FOUR_PATHS):
    """The rail at the middle of each sample period, stepping by step over STEP_EDGE from step_at."""
    middle = (np.arange(samples + 2 * timing.paths) + 0.5) * timing.period
    return rail + step * np.clip((middle - step_at) / STEP_EDGE, 0.0, 1.0)


def first_counted(step_at, start, timing=FOUR_PATHS):
    """Index of the first word read at least SETTLE after step_at, the words starting at sample start."""
    reads_from = (step_at + SETTLE - timing.read_after) / timing.period - start
    return max(0, math.ceil(reads_from / timing.ratio - 1e-9) - 1)


def read_time(word, start, timing=FOUR_PATHS):
    """Time at which droop_post reads word, the decimator's first frame being sample start."""
    return (start + timing.ratio * (word + 1)) * timing.period + timing.read_after


def checked_timing(loop, timing):
    if loop.paths != timing.paths or not math.isclose(loop.period, timing.period, rel_tol=1e-9):
        raise DroopError(f"a loop of {loop.paths} paths at {loop.period * 1e9:g} ns read with the word timing "
                         f"of {timing.paths} paths at {timing.period * 1e9:g} ns")
    return timing


def word_errors_mv(loop, step_at, start, words=WORDS, rail=RAIL, step=STEP, timing=FOUR_PATHS):
    """Errors of the first words read from SETTLE after a step at step_at, against the rail at each read.

    Times are the model's, sample n starting at n periods, and start, a frame's first
    sample, is where the decimator starts from its reset.  Returns the read times and
    the errors in mV, signed (estimate less rail).
    """
    checked_timing(loop, timing)
    if start % timing.paths or start < 0:
        raise DroopError(f"the decimator starts at sample {start}, not at a frame's first sample")
    first = first_counted(step_at, start, timing)
    samples = start + timing.ratio * (first + words)
    bits, _, _ = kd1s.simulate(loop, stepped_rail(samples, step_at, rail, step, timing), samples)
    values = sinc3.words(bits[start:], timing.ratio)[first:first + words]
    if len(values) != words:
        raise DroopError(f"{len(values)} words after the step, not {words}")
    times = np.array([read_time(word, start, timing) for word in range(first, first + words)])
    level = rail + step * np.clip((times - step_at) / STEP_EDGE, 0.0, 1.0)
    return times, 1e3 * (sinc3.rail(values, timing.ratio) - level)


def simulated_samples(step_at, start, words=WORDS, timing=FOUR_PATHS):
    """Samples that word_errors_mv simulates for one step time."""
    return start + timing.ratio * (first_counted(step_at, start, timing) + words)


def worst_error(loop, steps, start, seeds, timing=FOUR_PATHS):
    """Worst word error over step times, each step with its own noise seed.

    Returns the worst error in mV, the step time that gave it and the read time of that
    run's first counted word.
    """
    if len(steps) != len(seeds):
        raise DroopError(f"{len(steps)} step times for {len(seeds)} seeds")
    worst = None
    for step_at, seed in zip(steps, seeds):
        times, errors = word_errors_mv(loop.with_values(noise_seed=seed), step_at, start, timing=timing)
        largest = float(np.abs(errors).max())
        if worst is None or largest > worst[0]:
            worst = (largest, float(step_at), float(times[0]))
    if worst is None:
        raise DroopError("no step time")
    return worst


def deck_frame(state_start, release, cycles, timing=FOUR_PATHS):
    """The droop deck's decimator start, from its clock frame and its tuner.

    state_start is where path 0's state starts in the 20 ns frame, release the deck's
    rst_n release and cycles the clk50 edges from the first one after the release to
    the one that raises tuned, which registers the decimator's first frame.  Returns
    the deck's time of the model's time zero, a frame start within the first frame,
    and the decimator's first sample in the model's time.
    """
    frame, clk50_after = timing.frame, timing.clk50_after
    if not 0 <= state_start < frame:
        raise DroopError(f"path 0's state starts at {state_start * 1e9:.2f} ns, outside the 20 ns frame")
    if cycles != int(cycles) or cycles < 1:
        raise DroopError(f"the tuner takes {cycles} clk50 cycles")
    first_edge = state_start + clk50_after + frame * math.floor((release - state_start - clk50_after) / frame + 1)
    tuned_frame = first_edge + frame * int(cycles) - timing.registered_after
    start = round((tuned_frame - state_start) / timing.period)
    if start < 0:
        raise DroopError(f"tuned {cycles} clk50 cycles after the release registers no frame after time zero")
    return state_start, start


def tuner_cycles(tuned_ns, frame=FRAME):
    """clk50 cycles from the first edge after the release of rst_n to the edge that raises tuned.

    The tuner deck releases rst_n mid-cycle, about 15 ns ahead of an edge, so tuned_ns
    is that lead plus whole cycles.
    """
    cycle = 1e9 * frame
    cycles, lead = divmod(tuned_ns, cycle)
    if not 0.2 * cycle < lead < 0.95 * cycle or cycles < 1:
        raise DroopError(f"tuned {tuned_ns:.2f} ns after the release is no whole number of clk50 cycles "
                         f"after an edge well clear of the release")
    return int(cycles)


TOLERANCE_MV = 10.0
LATENCY_STEP_AT = 800e-9
LATENCY_PHASES = 8


def settled_from(times, errors_mv, tolerance_mv=TOLERANCE_MV):
    """Time of the first word from which every word to the end is within tolerance_mv."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors_mv, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) == 0:
        raise DroopError(f"{times.size} word times for {errors.size} errors")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(errors)) or np.any(np.diff(times) <= 0):
        raise DroopError("word times must rise and every error must be a number")
    outside = np.flatnonzero(np.abs(errors) > tolerance_mv)
    if len(outside) and outside[-1] == len(errors) - 1:
        raise DroopError(f"the last word is {errors[-1]:.1f} mV off, outside {tolerance_mv:g} mV")
    return float(times[outside[-1] + 1 if len(outside) else 0])


def latency_ns(loop, ratio=sinc3.RATIO, step=STEP, rail=RAIL, step_at=LATENCY_STEP_AT, phases=LATENCY_PHASES,
               tolerance_mv=TOLERANCE_MV, timing=FOUR_PATHS):
    """Time from the start of the droop step's edge until the word stays within tolerance_mv of the new rail.

    The decimator divides by ratio from sample 0, and the words are read as droop_post
    reads them, up to WORDS words past SETTLE after the step.  The step comes at phases
    times spread over one word period from step_at, and the longest of them is returned.
    A ratio whose words do not stay within tolerance_mv to the end of the record has no
    latency, and DroopError says so.
    """
    if isinstance(ratio, bool) or ratio not in sinc3.RATIOS or ratio != int(ratio):
        raise DroopError(f"the decimator divides by {', '.join(map(str, sinc3.RATIOS))}, not by {ratio!r}")
    ratio = int(ratio)
    try:
        step, rail, step_at = float(step), float(rail), float(step_at)
    except (TypeError, ValueError) as error:
        raise DroopError(f"a step of {step!r} V from {rail!r} V at {step_at!r} s is no droop step") from error
    if not (np.isfinite(step) and step != 0 and np.isfinite(rail)):
        raise DroopError(f"a step of {step!r} V from {rail!r} V is no droop step")
    if phases != int(phases) or phases < 1 or not tolerance_mv > 0:
        raise DroopError(f"{phases!r} step times and {tolerance_mv!r} mV give no latency")
    timing = checked_timing(loop, timing).with_ratio(ratio)
    word_period = ratio * timing.period
    if not step_at >= 5 * word_period:
        raise DroopError(f"a step at {step_at * 1e9:g} ns leaves too few settled words at {ratio} before it")
    longest = None
    for phase in range(int(phases)):
        stepped = step_at + phase * word_period / phases
        words = math.ceil((stepped + SETTLE - timing.read_after) / word_period) + WORDS
        samples = ratio * words
        bits, _, _ = kd1s.simulate(loop, stepped_rail(samples, stepped, rail, step, timing), samples)
        values = sinc3.words(bits, ratio)
        times = ratio * (np.arange(len(values)) + 1) * timing.period + timing.read_after

        after = times > stepped
        errors = 1e3 * (sinc3.rail(values[after], ratio) - (rail + step))
        try:
            latency = settled_from(times[after], errors, tolerance_mv) - stepped
        except DroopError as error:
            raise DroopError(f"no latency at {ratio} for a step at {stepped * 1e9:.1f} ns: {error}") from error
        longest = latency if longest is None else max(longest, latency)
    return 1e9 * longest
