"""The eight-path variant's loop at 400 MS/s and the choice of its zeros.

    python3 model/eight_path.py [--noise-uv TT,SS,FF] [--quick] TT_LOG SS_LOG FF_LOG
    python3 model/eight_path.py --own TT_LOG SS_LOG FF_LOG

Each log is the command.log of a model bench run at one corner.  With --own the logs are
the variant's own model bench, and its zeros are swept on its own block figures, R2 and
R4 scaled by the same factors at every corner as a change of their drawn values would,
the first log's corner naming the zeros.  Without it, the study that chose the
variant's loop before its transistors existed: the four-path loop with every
capacitance of both integrators halved and both amplifiers' poles and zeros doubled.  Paths k and k + 4 take four-path
path k's charge, Rf, lag, sampling delay and comparator law.  What a clock of twice the
rate does not scale stays as measured: the comparator delays, the lag of each Rf at S,
the clock-to-sample delay, the window logic's delay and gap, and the capacitances at S,
S2 and the two mid nodes.
"""

import argparse
import itertools
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplifier  # noqa: E402
import blocks  # noqa: E402
import choose  # noqa: E402
import kd1s  # noqa: E402

PATHS = 8
PERIOD = 2.5e-9
CLOCK_HIGH = 1.25e-9
# feedback start after the sampling edge, in samples: the falling edge of clk400, or its next rising edge
STARTS = (0.5, 1.0)
OSRS = (128, 64)
# 51 % duty on a 5 ns clock, windows from both of its edges
DUTY_SHIFT = 0.05e-9
SWING_RAIL = 2.10
SWING_SAMPLES = 8000
SAMPLES = 1 << 16
SWEEP_SAMPLES = 1 << 15
FREQUENCIES = (85e3, 100e3, 115e3)
NOISE_SEEDS = (1, 2, 3)
WORKERS = 2

SWING_LIMIT = 0.35
# zeros in samples of 2.5 ns, and the R4 lead in ns (today's 0.96 ns halved)
SWEEP = {
    0.5: {"zero1": (1.6, 1.8, 2.0, 2.2, 2.4), "zero2": (1.0, 1.2, 1.4), "lead2": (0.48,)},
    1.0: {"zero1": (2.2, 2.6, 3.0), "zero2": (1.4, 1.8, 2.2), "lead2": (0.48,)},
}


def doubled(response):
    return amplifier.Response(response.gain, tuple(2 * pole for pole in response.poles),
                              tuple(2 * zero for zero in response.zeros))


def eight_path_loop(four, start, clock_high=CLOCK_HIGH):
    """The variant's loop from a four-path loop, its feedback starting start samples after the sampling edge.

    A four-path window opens on clk200's falling edge, half a period after its state's
    rising edge, and lasts the period less the gap.  The variant's window opens start x
    2.5 ns after its sampling edge with the same logic delay and lasts 2.5 ns less the
    same gap, so its charge's centroid keeps its offset from the middle of a gapless
    window.
    """
    if four.paths != 4 or four.period != kd1s.PERIOD:
        raise kd1s.ModelError(f"the variant is built from the four-path loop at 5 ns, not {four.paths} at {four.period}")
    scale = PERIOD / four.period
    width = four.window_width * scale
    offset = four.window_open + 0.5 * four.window_width - four.period
    opens = (start + 0.5) * PERIOD + offset - 0.5 * width

    def tiled(values):
        values = np.asarray(values)
        return np.tile(values, (2,) + (1,) * (values.ndim - 1))

    return four.with_values(
        paths=PATHS, period=PERIOD, clock_high=clock_high,
        c1=four.c1 * scale, c2=four.c2 * scale, clead1=four.clead1 * scale, clead2=four.clead2 * scale,
        amplifier1=doubled(four.response1()), amplifier2=doubled(four.response2()),
        sample_delay=tiled(four.sample_delay), decision_delay=tiled(four.decision_delay),
        regeneration=tiled(four.regeneration), window_open=tiled(opens), window_width=tiled(width),
        depth=tiled(four.depth), rf_error=tiled(four.rf_error), lag=tiled(four.lag),
        comparator_offset=tiled(four.comparator_offset))


def alternating(loop, shift=DUTY_SHIFT):
    """Windows from both edges of a clock whose high phase is shift longer than its low phase, over two.

    Odd samples are taken shift late.  An even sample's window opens shift late on
    the falling edge and closes on time, an odd one's opens on time and closes shift
    late, and the charge follows the width.
    """
    sign = np.where(np.arange(loop.paths) % 2, 1.0, -1.0)
    depth = loop.depth + (sign * shift / loop.period)[:, None]
    return loop.with_values(
        sample_delay=loop.sample_delay + np.where(sign > 0, shift, 0.0),
        window_open=loop.window_open + np.where(sign > 0, 0.0, shift),
        window_width=depth.mean(axis=1) * loop.period,
        depth=depth)


def variant(base, scale1, scale2, lead_scale2, lead_scale1=1.0):
    """R2 and R4 scaled with their lead time constants kept, each lead's time constant scaled apart."""
    return base.with_values(r2=base.r2 * scale1, clead1=base.clead1 * lead_scale1 / scale1, r4=base.r4 * scale2,
                            clead2=base.clead2 * lead_scale2 / scale2)


def retuned(loop, zero1, zero2, lead2):
    """R2 C1 and R4 C2 in samples and the R4 lead in ns, R2's lead time constant kept."""
    scale1 = zero1 * loop.period / (loop.r2 * loop.c1)
    scale2 = zero2 * loop.period / (loop.r4 * loop.c2)
    return variant(loop, scale1, scale2, lead2 * 1e-9 / (loop.r4 * loop.clead2))


def sqnr_db(loop, samples=SWEEP_SAMPLES, osr=OSRS[0]):
    """SQNR over the sweep's tones, averaged in power, at one OSR."""
    results = [kd1s.tone_sndr(loop, samples=samples, frequency=frequency, osr=osr)[0] for frequency in FREQUENCIES]
    return -10 * np.log10(np.mean(10 ** (-np.array(results) / 10)))


def swings(loop):
    _, out1, out2 = kd1s.simulate(loop, SWING_RAIL, SWING_SAMPLES)
    return max(map(abs, out1)), max(map(abs, out2))


def sweep_case(arguments):
    loop, zeros = arguments
    case = retuned(loop, *zeros)
    try:
        return sqnr_db(case), *swings(case)
    except kd1s.ModelError:
        return -np.inf, np.inf, np.inf


def best(rows):
    """The row of (zeros, worst SQNR, out1, out2) with the best SQNR, both outputs within the swing limit.

    With no row within the limit, the best of them all.
    """
    if not rows:
        raise kd1s.ModelError("the zero sweep has no case")
    within = [row for row in rows if row[2] <= SWING_LIMIT and row[3] <= SWING_LIMIT] or rows
    return max(within, key=lambda row: row[1])


def swept(pool, case, cases, grid, label=""):
    """The best row of the grid, each row's corners run as case on the arguments that cases gives, printed."""
    rows = []
    names = [name for name in ("zero1", "zero2", "lead1", "lead2") if name in grid]
    for zeros in itertools.product(*(grid[name] for name in names)):
        results = list(pool.map(case, cases(zeros)))
        worst = min(result[0] for result in results)
        out1 = max(result[1] for result in results)
        out2 = max(result[2] for result in results)
        rows.append((zeros, worst, out1, out2))
        print(f"  {label}" + "  ".join(f"{LABELS[name]} {value:.2f}" for name, value in zip(names, zeros)) + "  "
              + "  ".join(f"{result[0]:6.2f}" for result in results)
              + f"  worst {worst:6.2f} dB  out1 {out1:.3f} V  out2 {out2:.3f} V", flush=True)
    return best(rows)


def choose_zeros(loops, start, pool, grid=None):
    """The zeros with the best worst-corner SQNR at OSR 128 over the corners' loops."""
    return swept(pool, sweep_case, lambda zeros: [(loop, zeros) for loop in loops], grid or SWEEP[start],
                 f"start {start:.1f}  ")


def set_up_ns(loop, start, overdrive=1e-3):
    """Least time from each path's decision at overdrive to the feedback's edge and to its window's start."""
    decided = np.array([loop.sample_delay[k] + loop.decision_time(k, sign * overdrive)
                        for k in range(loop.paths) for sign in (1, -1)])
    opens = np.repeat(loop.window_open, 2)
    return 1e9 * float(np.min(start * loop.period - decided)), 1e9 * float(np.min(opens - decided))


def corner_figures(loop, noise_uv):
    """SNDR with the noise estimate (three draws in power) and SQNR at each OSR, and the swings."""
    figures = {}
    noisy = loop.with_values(noise_rms=1e-6 * noise_uv)
    noisy_bits, quiet_bits = [], []
    for seed in NOISE_SEEDS:
        kd1s.tone_sndr(noisy.with_values(noise_seed=seed), samples=SAMPLES, record=noisy_bits)
    kd1s.tone_sndr(loop, samples=SAMPLES, record=quiet_bits)
    signal_bin = round(100e3 * SAMPLES * loop.period)
    for osr in OSRS:
        band = SAMPLES // (2 * osr)
        runs = np.array([kd1s.sndr_db(bits, band, signal_bin) for bits in noisy_bits])
        figures[f"sndr_osr{osr}_db"] = -10 * np.log10(np.mean(10 ** (-runs / 10)))
        figures[f"sqnr_osr{osr}_db"] = kd1s.sndr_db(quiet_bits[0], band, signal_bin)
    figures["out1_swing_v"], figures["out2_swing_v"] = swings(loop)
    return figures


def figures_case(arguments):
    loop, noise_uv = arguments
    return corner_figures(loop, noise_uv)


def trials(fours, noise, quick=False):
    """Each feedback start with its zeros chosen, then equal against alternating windows, printed."""
    corners = ("tt", "ss", "ff")
    with ProcessPoolExecutor(WORKERS) as pool:
        chosen = {}
        for start in STARTS:
            loops = [eight_path_loop(four, start) for four in fours]
            grid = SWEEP[start]
            if quick:
                grid = {name: values[len(values) // 2:][:1] for name, values in grid.items()}
            zeros = choose_zeros(loops, start, pool, grid)[0]
            chosen[start] = [retuned(loop, *zeros) for loop in loops]
            for corner, loop in zip(corners, loops):
                edge, window = set_up_ns(loop, start)
                print(f"start {start:.1f} T  {corner}  set-up at 1 mV: {edge:.3f} ns to the edge, "
                      f"{window:.3f} ns to the window", flush=True)
            results = list(pool.map(figures_case, zip(chosen[start], noise)))
            for corner, result in zip(corners, results):
                print(f"start {start:.1f} T  zeros {zeros[0]:.2f} {zeros[1]:.2f} T  lead2 {zeros[2]:.2f} ns  {corner}  "
                      + "  ".join(f"{name} = {value:.2f}" for name, value in result.items()), flush=True)

        # windows from both edges of a 51 % clock can only open one sample after the decision
        equal = chosen[1.0]
        results = list(pool.map(figures_case, [(loop, value) for loop, value in zip(equal, noise)]
                                + [(alternating(loop), value) for loop, value in zip(equal, noise)]))
        for index, corner in enumerate(corners):
            for name, result in (("equal", results[index]), ("alternating", results[3 + index])):
                print(f"windows {name}  start 1.0 T  {corner}  "
                      + "  ".join(f"{figure} = {value:.2f}" for figure, value in result.items()), flush=True)


def own_loops(logs):
    """The variant's loops at its own block figures, from its model bench's logs, without the noise estimate."""
    loops = []
    for path in logs:
        figures = {name: float(f"{value:.6g}") for name, value in choose.read_figures(path).items()}
        loops.append(blocks.loop_from_figures(figures, noise=False, paths=PATHS, period=PERIOD,
                                              clock_high=CLOCK_HIGH))
    return loops


def scaled(loop, first, zeros):
    """R2 and R4 scaled so that the first corner's products are the zeros, with both leads in ns there."""
    zero1, zero2, lead1, lead2 = zeros
    scale1 = zero1 * PERIOD / (first.r2 * first.c1)
    scale2 = zero2 * PERIOD / (first.r4 * first.c2)
    return variant(loop, scale1, scale2, lead2 * 1e-9 / (first.r4 * first.clead2),
                   lead1 * 1e-9 / (first.r2 * first.clead1))


def own_case(arguments):
    loop, first, zeros = arguments
    try:
        case = scaled(loop, first, zeros)
        return sqnr_db(case), *swings(case)
    except kd1s.ModelError:
        return -np.inf, np.inf, np.inf


def choose_own(loops, grid, pool):
    """The zeros with the best worst-corner SQNR at OSR 128 over the variant's own corners, printed as swept."""
    return swept(pool, own_case, lambda zeros: [(loop, loops[0], zeros) for loop in loops], grid)


# the R4 lead about the 0.97 ns (16 units) that pm8_int2 needs at ss on the loop deck
OWN_GRID = {"zero1": (1.6, 1.8, 2.0, 2.2, 2.4), "zero2": (1.0, 1.2, 1.4), "lead1": (0.25,),
            "lead2": (0.73, 0.97, 1.21)}
LABELS = {"zero1": "r2c1 T", "zero2": "r4c2 T", "lead1": "lead1 ns", "lead2": "lead2 ns"}


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs=3, metavar="LOG", help="model bench command.log at tt, ss and ff")
    parser.add_argument("--own", action="store_true", help="the logs are the variant's own model bench")
    parser.add_argument("--noise-uv", default=None,
                        help="the eight-path .noise estimate at tt, ss and ff in uV, default each log's four-path one")
    parser.add_argument("--quick", action="store_true", help="the middle of each zero sweep alone")
    options = parser.parse_args(arguments)
    if options.own:
        try:
            loops = own_loops(options.logs)
            grid = OWN_GRID
            if options.quick:
                grid = {name: values[len(values) // 2:][:1] for name, values in grid.items()}
            with ProcessPoolExecutor(WORKERS) as pool:
                zeros, worst, out1, out2 = choose_own(loops, grid, pool)
        except (OSError, blocks.FigureError, kd1s.ModelError) as error:
            print(f"eight_path: {error}", file=sys.stderr)
            return 1
        print(f"chosen: r2c1 {zeros[0]:.2f} T  r4c2 {zeros[1]:.2f} T  lead1 {zeros[2]:.2f} ns  lead2 {zeros[3]:.2f} ns  "
              f"worst {worst:.2f} dB  out1 {out1:.3f} V  out2 {out2:.3f} V")
        return 0
    try:
        figures = [choose.read_figures(path) for path in options.logs]
        fours = [blocks.loop_from_figures({name: float(f"{value:.6g}") for name, value in corner.items()}, noise=False)
                 for corner in figures]
    except (OSError, blocks.FigureError, kd1s.ModelError) as error:
        print(f"eight_path: {error}", file=sys.stderr)
        return 1
    if options.noise_uv:
        try:
            noise = [float(value) for value in options.noise_uv.split(",")]
        except ValueError:
            noise = []
        if len(noise) != 3 or min(noise) < 0:
            print(f"eight_path: --noise-uv {options.noise_uv!r} is not three figures", file=sys.stderr)
            return 1
    else:
        noise = [corner["noise_estimate_uv"] for corner in figures]
    try:
        trials(fours, noise, options.quick)
    except kd1s.ModelError as error:
        print(f"eight_path: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
