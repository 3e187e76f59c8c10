"""Transistors' tone records at one corner beside model records of the same length.

Usage: python3 scripts/tone_records.py TONE_RUN [TONE_RUN ...] MODEL_RUN [--records N] [--paths 8]

Each TONE_RUN is a run folder of the tone bench (tone.txt, bits.txt), one a tone phase,
and MODEL_RUN one of the model bench at the same corner (command.log with its block
figures).  ngspice's devices are silent in a transient, so the transistors' records are
held against the model's records without the noise estimate, and their SNDR is given as
that SQNR with the estimate added.
"""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import kd1s  # noqa: E402
import tone_post  # noqa: E402
import tuned  # noqa: E402
from wrdata import BenchError  # noqa: E402

RECORDS = 8
CENTRE = 1.80
AMPLITUDE = 0.200
SETTLE = 200e-9
SPECTRUM_FIGURES = ("hd3_dbc", "noise_low_dbc", "noise_high_dbc")
# paths, sample period, comparator clock's high time and OSR of each configuration
SHAPES = {4: (kd1s.PATHS, kd1s.PERIOD, np.inf, tone_post.OSR), 8: (8, 2.5e-9, 1.25e-9, 128)}


def model_record(loop, samples, phase_deg):
    """The model's bits over one tone cycle of samples, after SETTLE with the tone already running."""
    settle = round(SETTLE / loop.period)
    frequency = 1 / (samples * loop.period)
    middle = (np.arange(settle + samples + 2 * loop.paths) + 0.5) * loop.period - SETTLE
    rail = CENTRE + AMPLITUDE * np.sin(2 * np.pi * frequency * middle + math.radians(phase_deg))
    bits, _, _ = kd1s.simulate(loop, rail, settle + samples)
    return bits[settle:]


def figures_loop(figures, noise, shape=SHAPES[4]):
    paths, period, clock_high, _ = shape
    return blocks.loop_from_figures({name: float(f"{value:.6g}") for name, value in figures.items()}, noise,
                                    paths, period, clock_high)


def model_records(figures, samples, records=RECORDS, noise=True, shape=SHAPES[4]):
    """Records whose tone phase differs, and with the .noise estimate their noise seed too."""
    if records < 1:
        raise BenchError(f"{records} model records")
    loop = figures_loop(figures, noise, shape)
    results = []
    for record in range(records):
        phase = 360.0 * record / records
        results.append(model_record(loop.with_values(noise_seed=record + 1), samples, phase))
    return results


def same_phase_figures(figures, samples, phases, shape=SHAPES[4]):
    """The noiseless model's record at each transistor record's phase, and its spectrum figures."""
    loop = figures_loop(figures, False, shape)
    return {phase: tone_post.tone_figures(model_record(loop, samples, phase), shape[3]) for phase in phases}


def mean_spectrum(records, osr=tone_post.OSR):
    """The model's spectrum figures from the records' power spectra, each over its own signal, averaged."""
    spectra = [tone_post.spectrum(bits, osr) for bits in records]
    relative = np.mean([power / tone_post.signal_power(power) for power in spectra], axis=0)
    on_bin = np.mean([power[1] / tone_post.signal_power(power) for power in spectra])
    low, high = tone_post.halves(len(relative) - 1)
    return {"hd3_dbc": float(10 * np.log10(relative[3] / on_bin)),
            "noise_low_dbc": float(10 * np.log10(relative[list(low)].sum())),
            "noise_high_dbc": float(10 * np.log10(relative[list(high)].sum()))}


def model_figures(folder):
    log = os.path.join(folder, "command.log")
    if not os.path.exists(log):
        raise BenchError(f"{log} is missing")
    figures = {name: float(value) for name, value in tuned.printed_figures(log)}
    if not figures:
        raise BenchError(f"{log} prints no figure")
    return figures


def transistor_records(folders, shape=SHAPES[4]):
    """Each tone run's phase and figures, in the order of their phases; all of one length."""
    paths, period, _, osr = shape
    results = []
    for folder in folders:
        samples, _, phase = tone_post.read_tone(folder, period, osr)
        figures = tone_post.tone_figures(tone_post.transistor_record(folder, samples, paths), osr)
        results.append((phase, samples, figures))
    lengths = {samples for _, samples, _ in results}
    if len(lengths) != 1:
        raise BenchError(f"the tone runs hold records of {sorted(lengths)} samples, not of one length")
    return sorted(results, key=lambda result: result[0]), lengths.pop()


def spread(values):
    return min(values), float(np.median(values)), max(values)


def power_mean_db(values):
    """Figures in dB averaged as powers, so that one record that scatters high does not hide the others."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"{values.tolist()} holds no figure to average")
    return float(10 * np.log10(np.mean(10 ** (values / 10))))


def averages(transistor_sqnr, model_sqnr, transistor_hd3):
    """The transistors' in-band noise over the noiseless model's, each averaged in power over its
    records, and the transistors' third harmonic averaged in power, in dB.

    Every record carries the same tone, so its noise against the signal is minus its SQNR.
    """
    noise = power_mean_db([-value for value in transistor_sqnr])
    model = power_mean_db([-value for value in model_sqnr])
    return {"noise_over_model_db": noise - model, "hd3_mean_dbc": power_mean_db(transistor_hd3)}


def table(transistors, quiet, noisy, reference, noise_uv, samples, osr=tone_post.OSR):
    """One row a transistor record, held against the noiseless model's spread and mean spectrum."""
    least, _, largest = spread(quiet)
    lines = ["| Tone phase (deg) | Transistors' SQNR (dB) | Within the noiseless model | "
             "With the noise estimate (dB) | Third harmonic (dBc) | Lower half over the model (dB) | "
             "Upper half over the model (dB) |",
             "|---|---|---|---|---|---|---|"]
    inside = 0
    for phase, _, figures in transistors:
        sqnr = figures["sndr_db"]
        within = least <= sqnr <= largest
        inside += within
        lines.append(f"| {phase:.0f} | {sqnr:.2f} | {'yes' if within else 'no'} | "
                     f"{tone_post.with_noise_db(sqnr, noise_uv, samples, osr=osr):.2f} | {figures['hd3_dbc']:.1f} | "
                     f"{figures['noise_low_dbc'] - reference['noise_low_dbc']:+.1f} | "
                     f"{figures['noise_high_dbc'] - reference['noise_high_dbc']:+.1f} |")
    lines.append("")
    lines.append("| Model, records of the same length | Least (dB) | Median (dB) | Largest (dB) | Records |")
    lines.append("|---|---|---|---|---|")
    for name, values in (("without the noise estimate (SQNR)", quiet), ("with the noise estimate (SNDR)", noisy)):
        low, median, high = spread(values)
        lines.append(f"| {name} | {low:.2f} | {median:.2f} | {high:.2f} | {len(values)} |")
    lines.append("")
    lines.append(f"noiseless model's mean spectrum: third harmonic {reference['hd3_dbc']:.1f} dBc, "
                 f"lower half {reference['noise_low_dbc']:.1f} dBc, upper half {reference['noise_high_dbc']:.1f} dBc")
    return "\n".join(lines), inside


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="tone runs, then the model run")
    parser.add_argument("--records", type=int, default=RECORDS)
    parser.add_argument("--paths", type=int, choices=sorted(SHAPES), default=kd1s.PATHS)
    options = parser.parse_args(arguments)
    shape = SHAPES[options.paths]
    osr = shape[3]
    if len(options.runs) < 2:
        parser.error("at least one tone run and the model run")
    *tone_runs, model_run = options.runs
    try:
        transistors, samples = transistor_records(tone_runs, shape)
        figures = model_figures(model_run)
        if "noise_estimate_uv" not in figures:
            raise BenchError(f"{model_run} prints no noise_estimate_uv")
        quiet_records = model_records(figures, samples, options.records, noise=False, shape=shape)
        quiet = [tone_post.sndr_db(bits, osr) for bits in quiet_records]
        noisy = [tone_post.sndr_db(bits, osr) for bits in model_records(figures, samples, options.records,
                                                                        shape=shape)]
        reference = mean_spectrum(quiet_records, osr)
        same_phase = same_phase_figures(figures, samples, [phase for phase, _, _ in transistors], shape)
    except (BenchError, blocks.FigureError, kd1s.ModelError) as error:
        print(f"tone_records: {error}", file=sys.stderr)
        return 1
    text, inside = table(transistors, quiet, noisy, reference, figures["noise_estimate_uv"], samples, osr)
    print(f"tone records of {samples} samples, {' '.join(tone_runs)} beside {model_run}")
    print(text)
    sqnr = [result["sndr_db"] for _, _, result in transistors]
    print(f"transistor_sqnr_min_db = {min(sqnr):.3f}")
    print(f"transistor_sndr_min_db = "
          f"{tone_post.with_noise_db(min(sqnr), figures['noise_estimate_uv'], samples, osr=osr):.3f}")
    print(f"hd3_worst_dbc = {max(result['hd3_dbc'] for _, _, result in transistors):.3f}")
    for name, value in averages(sqnr, quiet, [result["hd3_dbc"] for _, _, result in transistors]).items():
        print(f"{name} = {value:.3f}")
    for name, values in (("model_sqnr", quiet), ("model_sndr", noisy)):
        for word, value in zip(("min", "median", "max"), spread(values)):
            print(f"{name}_{word}_db = {value:.3f}")
    print(f"model_hd3_dbc = {reference['hd3_dbc']:.3f}")
    for phase, result in same_phase.items():
        print(f"model_hd3_at_{phase:.0f}_deg_dbc = {result['hd3_dbc']:.3f}")
        print(f"model_sqnr_at_{phase:.0f}_deg_db = {result['sndr_db']:.3f}")
    print(f"within_model = {inside} of {len(transistors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
