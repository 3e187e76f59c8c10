"""Each path's decision threshold on out2, the paths' bit means and the word's rms, for the agreement bench."""

import numpy as np

import bitmean
import kd1s
import sinc3
from wrdata import BenchError

PATHS = kd1s.PATHS
LEAST_DECISIONS = 20
# the first word whose 46 taps all fall on samples of the run
FILLED = -(-(sinc3.LENGTH - sinc3.RATIO) // sinc3.RATIO)
LEAST_WORDS = 8
# a word's weights sum to RATIO cubed, which stands for the full scale of 1.00 V
VOLTS_A_COUNT = bitmean.FULL_SCALE / sinc3.RATIO ** 3
# the model's idle patterns need a long run, and its first samples are its own settling
MODEL_SAMPLES = 4096
MODEL_SETTLE = 400
LEVEL_STEP = 1e-5


def checked_decisions(bits, levels):
    bits = np.asarray(bits)
    levels = np.asarray(levels, dtype=float)
    if bits.ndim != 1 or bits.shape != levels.shape:
        raise BenchError(f"{bits.size} bits do not pair with {levels.size} levels of out2")
    if not np.all((bits == 0) | (bits == 1)):
        raise BenchError("a bit is neither 0 nor 1")
    if not np.all(np.isfinite(levels)):
        raise BenchError("a level of out2 is not a number")
    return bits.astype(int), levels


def decision_interval(levels, bits):
    """Thresholds on out2 that misread fewest decisions when a 1 lies above, and that count.

    With the decisions cleanly apart the interval runs from the highest level decided 0
    to the lowest decided 1, and it is open on one side when every decision goes one way.
    Where they overlap it spans every level that misreads fewest.
    """
    order = np.argsort(levels, kind="stable")
    ordered = levels[order]
    ones = bits[order]

    # gap k lies between ordered levels k - 1 and k
    misread = np.concatenate([[0], np.cumsum(ones)]) + np.concatenate([np.cumsum((1 - ones)[::-1])[::-1], [0]])
    real = np.concatenate([[True], ordered[1:] > ordered[:-1], [True]])
    fewest = misread[real].min()
    gaps = np.flatnonzero(real & (misread == fewest))
    edges = np.concatenate([[-np.inf], ordered, [np.inf]])
    return edges[gaps[0]], edges[gaps[-1] + 1], int(fewest)


def closest_levels(intervals):
    """One level in each interval, chosen so that the largest departure from their mean is least.

    Every level is the common level c clipped into its interval, and c is searched over
    the intervals' finite ends and a 10 uV grid between them, so paths whose intervals
    share a level get exactly that level.
    """
    lows = np.array([low for low, _ in intervals])
    highs = np.array([high for _, high in intervals])
    ends = np.concatenate([lows[np.isfinite(lows)], highs[np.isfinite(highs)]])
    steps = int((ends.max() - ends.min()) / LEVEL_STEP) + 2
    common = np.concatenate([ends, np.linspace(ends.min(), ends.max(), steps)])
    levels = np.clip(common[:, None], lows, highs)
    spread = np.abs(levels - levels.mean(axis=1, keepdims=True)).max(axis=1)
    return levels[int(np.argmin(spread))]


def path_levels(decisions):
    """Each path's threshold on out2 about VCM, in V, with its interval and its misread decisions.

    decisions maps each rail to its bits and out2 about VCM, read ahead of each
    sample, in sampling order from a path 0 sample.  A 1 must lie above the
    threshold, as in the model's comparator, and decisions that fit the other
    sign better fail.
    """
    if not decisions:
        raise BenchError("no rail's decisions to find the thresholds from")
    levels = [[] for _ in range(PATHS)]
    bits = [[] for _ in range(PATHS)]
    for rail_bits, rail_levels in decisions.values():
        rail_bits, rail_levels = checked_decisions(rail_bits, rail_levels)
        for path in range(PATHS):
            bits[path].append(rail_bits[path::PATHS])
            levels[path].append(rail_levels[path::PATHS])
    bits = [np.concatenate(part) for part in bits]
    levels = [np.concatenate(part) for part in levels]
    if min(len(part) for part in bits) < LEAST_DECISIONS:
        raise BenchError(f"a path has fewer than {LEAST_DECISIONS} decisions")

    # sign of a 1, over every path and for each
    everything, pooled = np.concatenate(levels), np.concatenate(bits)
    _, _, right = decision_interval(everything, pooled)
    _, _, wrong = decision_interval(everything, 1 - pooled)
    if right == wrong == 0:
        raise BenchError(f"every decision is {pooled[0]}, so the sign of a 1 can't be checked")
    if wrong <= right:
        raise BenchError(f"the decisions misread {wrong} with a 1 below out2's threshold against {right} "
                         "with a 1 above, so a bit or out2 is inverted")
    intervals, misread = [], []
    for path in range(PATHS):
        low, high, count = decision_interval(levels[path], bits[path])
        if count > decision_interval(levels[path], 1 - bits[path])[2]:
            raise BenchError(f"path {path}'s decisions fit a 1 below out2's threshold better, so its bit is inverted")
        intervals.append((low, high))
        misread.append(count)

    return closest_levels(intervals), intervals, misread


def thresholds(decisions):
    """Each path's threshold on out2 less the four paths' mean, in V, and each path's misread decisions."""
    levels, _, misread = path_levels(decisions)
    return levels - levels.mean(), misread


def mean_threshold(decisions):
    """The four paths' mean threshold on out2 about VCM, in V; every path's decisions must bound it on both sides."""
    levels, intervals, _ = path_levels(decisions)
    for path, (low, high) in enumerate(intervals):
        if not (np.isfinite(low) and np.isfinite(high)):
            raise BenchError(f"path {path}'s decisions all go one way, so its threshold is not bounded")
    return float(levels.mean())


def spread(relative):
    return float(np.max(np.abs(relative)))


def bit_means(decisions):
    """Each path's bit mean at each rail and pooled over the rails' samples."""
    means = {}
    pooled = [[] for _ in range(PATHS)]
    for rail, (bits, _) in decisions.items():
        bits = np.asarray(bits)
        for path in range(PATHS):
            pooled[path].append(bits[path::PATHS])
        means[rail] = [float(bits[path::PATHS].mean()) for path in range(PATHS)]
    return [float(np.concatenate(part).mean()) for part in pooled], means


def word_rms_mv(bits):
    """rms of the decimated word about its own mean, in mV of rail, once the filter has filled.

    bits are in sampling order from a path 0 sample, as the decimator registers them.
    """
    try:
        words = sinc3.words(bits)[FILLED:]
    except ValueError as error:
        raise BenchError(str(error)) from error
    if len(words) < LEAST_WORDS:
        raise BenchError(f"{len(bits)} samples give {len(words)} filled words, fewer than {LEAST_WORDS}")
    deviation = words - words.mean()
    return 1e3 * VOLTS_A_COUNT * float(np.sqrt(np.mean(deviation ** 2)))


def pooled_rms(values):
    """Root of the mean of the rails' mean squares."""
    values = np.asarray(list(values), dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise BenchError("no rail's word rms to pool")
    return float(np.sqrt(np.mean(values ** 2)))


def model_word_rms_mv(loop, rail, samples=MODEL_SAMPLES, settle=MODEL_SETTLE):
    bits, _, _ = kd1s.simulate(loop, rail, settle + samples)
    return word_rms_mv(bits[settle:])
