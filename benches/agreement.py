"""Model against transistors on DC tracking error, for the agreement bench."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import amplifier  # noqa: E402
import bank_code  # noqa: E402
import bitmean  # noqa: E402
import block_figures  # noqa: E402
import blocks  # noqa: E402
import decks  # noqa: E402
import kd1s  # noqa: E402
import model_bench  # noqa: E402
import path_balance  # noqa: E402
from wrdata import BenchError, read_wrdata  # noqa: E402

import numpy as np  # noqa: E402

RAILS = (1.65, 1.80, 1.95)
POWER_RAIL = 1.80
# the word figure needs 8 filled words, so these runs keep the deck's full 200 samples
SAMPLES = 200
# a latch reads as its sample's bit from 4.5 ns after its comparator clock rises to the next rise
BIT_AFTER = 4.5e-9
# out2 is compared ahead of each comparator clock's rise, because the clock kicks out2 for
# about half a nanosecond, which the model does not carry
READ_AHEAD = 0.3e-9
LEAST_SAMPLES = 100
SAMPLE_PERIOD = 5e-9
LEAST_S_SAMPLES = 48
RAIL_LINE = re.compile(r"^xsrc .*\brail=\{vrail\}", re.MULTILINE)
REPLAY_SAVE = ".save v(xdut.out2) v(xdut.out1)"
REPLAY_NODES = ["xdut.out2", "xdut.out1", "xdut.ck0", "xdut.ck1", "xdut.ck2", "xdut.ck3", "b0", "b1", "b2", "b3", "vdda"]
REPLAY_COLUMNS = ["out2", "out1", "ck0", "ck1", "ck2", "ck3", "b0", "b1", "b2", "b3", "vdda"]
# the transient's own time points, not the linearized plot that the bit mean reads
REPLAY_WRITE = ["setplot tran1", "wrdata replay.txt " + " ".join(f"v({node})" for node in REPLAY_NODES)]


def start_transistor_run(folder, header, netlist, rail, parameters):
    """Write the whole modulator's deck at one rail and start it; returns its running process."""
    with open(os.path.join(ROOT, "benches", "dc_track.sp")) as handle:
        if not RAIL_LINE.search(handle.read()):
            raise BenchError("dc_track.sp no longer sets its rail from {vrail}")
    run = os.path.join(folder, f"dc_track_{rail:.2f}")
    os.makedirs(run, exist_ok=True)
    decks.write_deck("dc_track.sp", run, "dc_track", header, netlist, before_end=REPLAY_WRITE,
                     parameters=[f".param vrail = {rail}", f".param samples = {SAMPLES}", REPLAY_SAVE]
                     + list(parameters))
    return decks.start(run, "dc_track")


def transistor_figures(runs):
    """Each rail's signed DC error, their largest magnitude and VDDA power at 1.80 V, from the runs' folders."""
    errors = {rail: transistor_error_mv(run) for rail, run in runs.items()}
    if POWER_RAIL not in runs:
        raise BenchError(f"no whole-modulator run at {POWER_RAIL:.2f} V for VDDA power")
    result = {}
    for rail, (error, _) in errors.items():
        result[f"transistor_error_{rail:.2f}_mv".replace(".", "v")] = error
    result["transistor_error_mv"] = max(abs(error) for error, _ in errors.values())
    log = os.path.join(runs[POWER_RAIL], "dc_track.log")
    result["vdda_mw"] = block_figures.read_printed(log, ["vdda_mw"])["vdda_mw"]
    result.update(s_mean_figures(runs))
    return result, errors


def s_mean_mv(path):
    """S's mean about VCM in mV over a run's samples, each sample's mean weighted as the bits are.

    The bits' sinc-cubed weights fall to zero at both ends of the record, so S's settling and
    its last partial frame weigh as little in this mean as in the rail estimate.
    """
    columns = read_wrdata(path, ["s", "vcm"], least_rows=LEAST_SAMPLES)
    time, error = columns["time"], columns["s"] - columns["vcm"]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path} has time points out of order")
    count = int((time[-1] - time[0]) / SAMPLE_PERIOD + 1e-6)
    if count < LEAST_S_SAMPLES:
        raise BenchError(f"{path} spans {count} samples, fewer than {LEAST_S_SAMPLES}")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (error[1:] + error[:-1]) * np.diff(time))])
    edges = time[0] + SAMPLE_PERIOD * np.arange(count + 1)
    means = np.diff(np.interp(edges, time, integral)) / SAMPLE_PERIOD
    weights = bitmean.sinc3_weights(len(means))
    return 1e3 * float(np.dot(means[:len(weights)], weights))


def s_mean_figures(runs):
    """S's mean about VCM at each rail, and the largest move of it from its mean at 1.80 V.

    C1 blocks DC, so any in-band current that reaches out1 other than through C1 is carried by
    OTA1 moving S, and every resistor at S refers that move to the rail.
    """
    means = {rail: s_mean_mv(os.path.join(run, "s.txt")) for rail, run in runs.items()}
    result = {f"s_mean_{rail:.2f}_mv".replace(".", "v"): mean for rail, mean in means.items()}
    others = [rail for rail in means if rail != POWER_RAIL]
    if not others:
        raise BenchError(f"no whole-modulator run beside {POWER_RAIL:.2f} V for S's mean")
    result["s_shift_mv"] = max(abs(means[rail] - means[POWER_RAIL]) for rail in others)
    return result


def transistor_error_mv(run):
    """Signed DC error in mV of the whole modulator from its dc_track run, and the rail it ran at."""
    return bitmean.rail_error_mv(os.path.join(run, "bits.txt"))


def read_replay(path):
    return read_wrdata(path, REPLAY_COLUMNS, least_rows=LEAST_SAMPLES)


def transistor_samples(columns, ahead=READ_AHEAD):
    """Sampling instants, bits and out2 of a whole-modulator run, in sampling order from a path 0 sample.

    Each comparator clock's rise is a sample of its path, and the paths must take
    their turns 0, 1, 2, 3 about 5 ns apart.  The bit is read BIT_AFTER the rise
    and out2 ahead of it.
    """
    time = columns["time"]
    half = 0.5 * float(np.median(columns["vdda"]))
    rises = []
    for path in range(kd1s.PATHS):
        rises += [(when, path) for when in block_figures.rising_edges(time, columns[f"ck{path}"], half)]
    rises.sort()
    if len(rises) < LEAST_SAMPLES:
        raise BenchError(f"the run has {len(rises)} comparator clock rises, too few to replay")
    instants = np.array([when for when, _ in rises])
    paths = np.array([path for _, path in rises])
    first = int(np.argmax(paths == 0))
    instants, paths = instants[first:], paths[first:]
    ends = instants + BIT_AFTER < time[-1]
    instants, paths = instants[ends], paths[ends]
    if np.any(paths != np.arange(len(paths)) % kd1s.PATHS):
        raise BenchError("the comparator clocks do not take their turns in path order")
    if np.any(np.abs(np.diff(instants) - kd1s.PERIOD) > 0.1 * kd1s.PERIOD):
        raise BenchError("the comparator clocks are not 5 ns apart")
    bits = np.array([np.interp(when + BIT_AFTER, time, columns[f"b{path}"]) > half
                     for when, path in zip(instants, paths)]).astype(int)
    return instants, bits, np.interp(instants - ahead, time, columns["out2"])


def replay_error_pct(model_out2, transistor_out2, instants):
    """rms difference of out2 against the transistors' rms swing about its mean, in %.

    The loop runs open in a replay, so a constant charge difference builds up as a
    quadratic in time, and the difference's best-fitting quadratic is removed first.
    """
    model_out2 = np.asarray(model_out2, dtype=float)
    transistor_out2 = np.asarray(transistor_out2, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if not len(model_out2) == len(transistor_out2) == len(instants) or len(instants) < LEAST_SAMPLES:
        raise BenchError(f"the replay has {len(model_out2)} model and {len(transistor_out2)} transistor samples")
    if not (np.all(np.isfinite(model_out2)) and np.all(np.isfinite(transistor_out2))):
        raise BenchError("the replay holds a value that is not a number")
    difference = model_out2 - transistor_out2
    scale = instants - instants.mean()
    residual = difference - np.polyval(np.polyfit(scale, difference, 2), scale)
    swing = np.sqrt(np.mean((transistor_out2 - transistor_out2.mean()) ** 2))
    if swing <= 0:
        raise BenchError("the transistors' out2 does not move")
    return 100 * float(np.sqrt(np.mean(residual ** 2)) / swing)


def agreement(model_errors, transistor_errors):
    """Largest magnitude of the model's error less the transistors', over the rails both have."""
    if sorted(model_errors) != sorted(transistor_errors) or not model_errors:
        raise BenchError("the model and the transistors were not run at the same rails")
    return max(abs(model_errors[rail] - transistor_errors[rail]) for rail in model_errors)


def compare(figures, runs, measured):
    """Figures of the model against the transistors' runs, one run folder for each rail.

    measured maps each rail to the transistors' signed error and the rail as the run read it.
    """
    # the transient decks carry no noise sources, so the model runs without its .noise estimate
    loop = blocks.loop_from_figures(figures, noise=False)
    result = {}
    model_errors, replays = {}, {}
    decisions, words, model_words = {}, {}, {}
    samples = {}
    for rail, run in runs.items():
        samples[rail] = transistor_samples(read_replay(os.path.join(run, "replay.txt")))
        _, bits, out2 = samples[rail]
        decisions[rail] = (bits, out2 - loop.vcm)
        words[rail] = path_balance.word_rms_mv(bits)
    for rail, (instants, bits, out2) in samples.items():
        measured_rail = measured[rail][1]
        model_errors[rail] = kd1s.dc_error_mv(loop, rail)
        replays[rail] = replay_error_pct(kd1s.replay(loop, measured_rail, bits, READ_AHEAD),
                                         out2 - loop.vcm, instants)
        model_words[rail] = path_balance.model_word_rms_mv(loop, measured_rail)
    for rail in runs:
        label = f"{rail:.2f}".replace(".", "v")
        result[f"model_error_{label}_mv"] = model_errors[rail]
        result[f"replay_error_{label}_pct"] = replays[rail]
    result["delta_mv"] = agreement(model_errors, {rail: error for rail, (error, _) in measured.items()})
    result["replay_error_pct"] = max(replays.values())
    result.update(balance_figures(decisions, words, model_words))
    return result


def balance_figures(decisions, words, model_words):
    """Thresholds and bit means of the paths, and the word rms of transistors and model, at the same rails."""
    result = {}
    relative, misread = path_balance.thresholds(decisions)
    _, bands, _ = path_balance.path_levels(decisions)
    for path in range(kd1s.PATHS):
        result[f"threshold{path}_mv"] = 1e3 * relative[path]
        result[f"misread{path}"] = misread[path]
    # each path's band of levels that misread fewest, about VCM, so the threshold row is only as fine as these
    for path, (low, high) in enumerate(bands):
        if not (np.isfinite(low) and np.isfinite(high)):
            raise BenchError(f"path {path}'s decisions all go one way, so its threshold band is open")
        result[f"band{path}_low_mv"] = 1e3 * low
        result[f"band{path}_high_mv"] = 1e3 * high
    result["threshold_spread_mv"] = 1e3 * path_balance.spread(relative)
    result["threshold_mean_mv"] = 1e3 * path_balance.mean_threshold(decisions)
    pooled, means = path_balance.bit_means(decisions)
    for path in range(kd1s.PATHS):
        result[f"bitmean{path}"] = pooled[path]
        for rail in decisions:
            result[f"bitmean{path}_{rail:.2f}".replace(".", "v")] = means[rail][path]
    for rail in words:
        label = f"{rail:.2f}".replace(".", "v")
        result[f"word_rms_{label}_mv"] = words[rail]
        result[f"model_word_rms_{label}_mv"] = model_words[rail]
    result["word_rms_mv"] = path_balance.pooled_rms(words.values())
    result["model_word_rms_mv"] = path_balance.pooled_rms(model_words.values())
    if result["model_word_rms_mv"] <= 0:
        raise BenchError("the model's words do not move")
    result["word_ratio"] = result["word_rms_mv"] / result["model_word_rms_mv"]
    return result


def main():
    try:
        folder, header, netlist = decks.signoff_files()
        parameters = bank_code.code_parameters(bank_code.bench_code())
        running = {rail: start_transistor_run(folder, header, netlist, rail, parameters) for rail in RAILS}
    except (BenchError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # the block decks run beside the whole modulator, and their failure costs only the model's figures
    model_failure = None
    try:
        figures = model_bench.block_simulations(folder, header, netlist, parameters)
    except (BenchError, blocks.FigureError, amplifier.FitError, OSError) as error:
        model_failure = error
    try:
        decks.finish_all(running.values())
        runs = {rail: process.folder for rail, process in running.items()}
        printed, measured = transistor_figures(runs)
    except (BenchError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.4f}", flush=True)

    try:
        if model_failure:
            raise model_failure
        result = compare(figures, runs, measured)
    except (BenchError, blocks.FigureError, amplifier.FitError, kd1s.ModelError, OSError) as error:
        # the transistors' figures stand, and every row of a model figure not printed fails
        print(f"agreement: model side: {error}", file=sys.stderr)
        return 0
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
