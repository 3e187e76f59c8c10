"""Path spread at which the eight-path model's SNDR at OSR 128 loses 1 dB, from per-path charge errors.

python3 scripts/spread_sweep8.py [--spreads 0.02,0.03,...] [--seeds 12] [--workers 2] TT_LOG

TT_LOG is the command.log of the variant's model bench at tt.  Its paths' charges and Rf
are set to their means for the case of no spread, and the SNDR is the bench's own.
"""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import amplifier  # noqa: E402
import blocks  # noqa: E402
import choose  # noqa: E402
import kd1s  # noqa: E402
import model8_bench  # noqa: E402

PATHS = model8_bench.PATHS
SPREADS = (0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1)
SEEDS = 12
WORKERS = 2
LOSS_DB = 1.0


class SweepError(Exception):
    pass


def balanced(figures, paths=PATHS):
    """The figures with every path's charge and Rf at the paths' mean."""
    names = [f"{kind}{path}" for kind in ("charge", "rf") for path in range(paths)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SweepError(f"the figures have no {', '.join(missing)}")
    values = np.array([figures[name] for name in names])
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise SweepError("a path's charge or Rf is not a positive number")
    result = dict(figures)
    for kind in ("charge", "rf"):
        mean = float(np.mean([figures[f"{kind}{path}"] for path in range(paths)]))
        for path in range(paths):
            result[f"{kind}{path}"] = mean
    return result


def pattern(seed, paths=PATHS):
    """Per-path errors of one seed, about their mean and scaled to an rms of exactly 1."""
    errors = np.random.default_rng(seed).standard_normal(paths)
    errors -= errors.mean()
    return errors / np.sqrt(np.mean(errors ** 2))


def spread(figures, errors, spread_pct):
    """Balanced figures with each path's charge off its mean by errors x spread_pct."""
    result = dict(figures)
    for path, error in enumerate(errors):
        result[f"charge{path}"] = figures[f"charge{path}"] * (1 + 0.01 * spread_pct * error)
    return result


def sndr_db(figures):
    return model8_bench.sndr_figures(figures)["sndr_db"]


def crossing(spreads, losses, limit=LOSS_DB):
    """The least spread at which the loss reaches limit, interpolated between the swept points.

    A charge error that repeats every frame adds in-band power in the square of the
    spread, so the excess power ratio is interpolated linearly in the squared spread
    and not the dB figure in the spread.  spreads must rise from above zero, and the
    loss at zero spread is taken as zero.
    """
    spreads = np.asarray(spreads, dtype=float)
    losses = np.asarray(losses, dtype=float)
    if len(spreads) == 0 or len(spreads) != len(losses):
        raise SweepError("the sweep has no points or unequal lists")
    if not np.all(np.isfinite(losses)) or not np.all(np.isfinite(spreads)):
        raise SweepError("a swept point is not a number")
    if spreads[0] <= 0 or np.any(np.diff(spreads) <= 0):
        raise SweepError("the spreads must rise from above zero")
    squares = np.concatenate(([0.0], spreads ** 2))
    excess = np.concatenate(([0.0], 10 ** (losses / 10) - 1))
    wanted = 10 ** (limit / 10) - 1
    above = np.nonzero(excess >= wanted)[0]
    if len(above) == 0:
        raise SweepError(f"the loss stays below {limit:g} dB up to {spreads[-1]:g} %")
    index = above[0]
    low, high = squares[index - 1], squares[index]
    below, over = excess[index - 1], excess[index]
    return float(np.sqrt(low + (wanted - below) * (high - low) / (over - below)))


def case(arguments):
    figures, errors, spread_pct = arguments
    return sndr_db(spread(figures, errors, spread_pct))


def sweep(figures, spreads=SPREADS, seeds=SEEDS, workers=WORKERS):
    """SNDR with no spread, and each seed's SNDR at each spread, as {seed: [dB, ...]}."""
    base = balanced(figures)
    patterns = {seed: pattern(seed) for seed in range(1, seeds + 1)}
    cases = [(base, np.zeros(PATHS), 0.0)]
    cases += [(base, patterns[seed], value) for seed in patterns for value in spreads]
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(case, cases))
    reference = results[0]
    rows = {seed: results[1 + index * len(spreads):1 + (index + 1) * len(spreads)]
            for index, seed in enumerate(patterns)}
    return reference, rows


def report(reference, rows, spreads, window_ps=1e12 * model8_bench.PERIOD):
    lines = [f"no spread: sndr_db = {reference:.2f}",
             f"{'seed':>6}" + "".join(f"{value:>9.3f}%" for value in spreads) + f"{'at 1 dB':>10}"]
    losses = {seed: [reference - value for value in values] for seed, values in rows.items()}
    for seed, values in rows.items():
        try:
            at = f"{crossing(spreads, losses[seed]):9.3f}%"
        except SweepError:
            at = f"{'beyond':>10}"
        lines.append(f"{seed:6d}" + "".join(f"{value:10.2f}" for value in values) + at)
    worst = np.max(list(losses.values()), axis=0)
    mean = np.mean(list(losses.values()), axis=0)
    lines.append(f"{'worst':>6}" + "".join(f"{value:10.2f}" for value in worst) + "  dB lost")
    lines.append(f"{'mean':>6}" + "".join(f"{value:10.2f}" for value in mean) + "  dB lost")
    try:
        at_worst, at_mean = crossing(spreads, worst), crossing(spreads, mean)
    except SweepError as error:
        lines.append(f"no crossing: {error}")
        return "\n".join(lines), False
    lines.append(f"spread_1db_worst_pct = {at_worst:.4f}")
    lines.append(f"spread_1db_mean_pct = {at_mean:.4f}")
    lines.append(f"spread_1db_worst_ps = {at_worst / 100 * window_ps:.3f}")
    return "\n".join(lines), True


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="command.log of the variant's model bench at tt")
    parser.add_argument("--spreads", default=",".join(f"{value:g}" for value in SPREADS),
                        help="rms path spreads in %%, rising")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args(arguments)
    try:
        spreads = [float(value) for value in options.spreads.split(",")]
        if options.seeds < 1:
            raise SweepError("at least one seed is needed")
        if not os.path.exists(options.log):
            raise SweepError(f"{options.log} is missing")
        reference, rows = sweep(choose.read_figures(options.log), spreads, options.seeds, options.workers)
        text, crossed = report(reference, rows, spreads)
        print(text)
        if not crossed:
            return 1
    except ValueError:
        print(f"spread_sweep8: --spreads {options.spreads!r} is not a list of numbers", file=sys.stderr)
        return 1
    except (SweepError, blocks.FigureError, amplifier.FitError, kd1s.ModelError) as error:
        print(f"spread_sweep8: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
