"""Transistors' tone record beside model records of the same length, at one corner.

Usage: python3 scripts/tone_records.py TONE_RUN MODEL_RUN [--records N]

TONE_RUN is a run folder of the tone bench (tone.txt, bits.txt), MODEL_RUN one of the
model bench at the same corner (command.log with its block figures).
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


def model_record(loop, samples, phase_deg):
    """The model's bits over one tone cycle of samples, after SETTLE with the tone already running."""
    settle = round(SETTLE / kd1s.PERIOD)
    frequency = 1 / (samples * kd1s.PERIOD)
    middle = (np.arange(settle + samples + 2 * kd1s.PATHS) + 0.5) * kd1s.PERIOD - SETTLE
    rail = CENTRE + AMPLITUDE * np.sin(2 * np.pi * frequency * middle + math.radians(phase_deg))
    bits, _, _ = kd1s.simulate(loop, rail, settle + samples)
    return bits[settle:]


def model_records(figures, samples, records=RECORDS):
    """SNDR of records whose tone phase and noise seed both differ, with the .noise estimate."""
    if records < 1:
        raise BenchError(f"{records} model records")
    loop = blocks.loop_from_figures({name: float(f"{value:.6g}") for name, value in figures.items()})
    results = []
    for record in range(records):
        phase = 360.0 * record / records
        bits = model_record(loop.with_values(noise_seed=record + 1), samples, phase)
        results.append(tone_post.sndr_db(bits))
    return results


def model_figures(folder):
    log = os.path.join(folder, "command.log")
    if not os.path.exists(log):
        raise BenchError(f"{log} is missing")
    figures = {name: float(value) for name, value in tuned.printed_figures(log)}
    if not figures:
        raise BenchError(f"{log} prints no figure")
    return figures


def table(transistors, model):
    least, median, largest = min(model), float(np.median(model)), max(model)
    inside = least <= transistors <= largest
    lines = ["| Transistors (dB) | Model least (dB) | Model median (dB) | Model largest (dB) | Records | Within |",
             "|---|---|---|---|---|---|",
             f"| {transistors:.2f} | {least:.2f} | {median:.2f} | {largest:.2f} | {len(model)} | "
             f"{'yes' if inside else 'no'} |"]
    return "\n".join(lines), inside


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("tone_run")
    parser.add_argument("model_run")
    parser.add_argument("--records", type=int, default=RECORDS)
    options = parser.parse_args(arguments)
    try:
        samples, _, phase = tone_post.read_tone(options.tone_run)
        transistors = tone_post.sndr_db(tone_post.transistor_record(options.tone_run, samples))
        model = model_records(model_figures(options.model_run), samples, options.records)
    except (BenchError, blocks.FigureError, kd1s.ModelError) as error:
        print(f"tone_records: {error}", file=sys.stderr)
        return 1
    text, inside = table(transistors, model)
    print(f"tone record of {samples} samples, transistors' tone at {phase:.1f} deg, "
          f"{options.tone_run} beside {options.model_run}")
    print(text)
    print(f"transistor_sndr_db = {transistors:.3f}")
    print(f"model_sndr_min_db = {min(model):.3f}")
    print(f"model_sndr_median_db = {float(np.median(model)):.3f}")
    print(f"model_sndr_max_db = {max(model):.3f}")
    print(f"within_model = {int(inside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
