"""Datasheet curves from the run folders of a whole signoff run.

python3 scripts/plot_datasheet.py dc SIGNOFF_FOLDER PNG
python3 scripts/plot_datasheet.py spectrum MODEL_RUN_FOLDER PNG
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bitmean  # noqa: E402
from wrdata import BenchError, read_wrdata  # noqa: E402

CORNERS = ("tt_1v80_27c", "ss_1v71_0c", "ff_1v89_100c")
RUN = re.compile(r"^(?P<corner>[a-z]{2}_\dv\d\d_\d+c)_vrail_(?P<rail>[\d.]+)$")
AGREEMENT_RUN = re.compile(r"^(?P<corner>[a-z]{2}_\dv\d\d_\d+c)/dc_track_(?P<rail>[\d.]+)$")
OSR = 64
PERIOD = 5e-9


def dc_runs(folder):
    """(corner, rail, run folder) of the dc_track bench's runs and the agreement bench's whole-modulator runs."""
    runs = []
    for run in sorted(glob.glob(os.path.join(folder, "spec", "dc_track", "*"))):
        match = RUN.match(os.path.basename(run))
        if match:
            runs.append((match["corner"], match["rail"], run))
    for run in sorted(glob.glob(os.path.join(folder, "spec", "agreement", "*", "dc_track_*"))):
        match = AGREEMENT_RUN.match(os.path.relpath(run, os.path.join(folder, "spec", "agreement")))
        if match:
            runs.append((match["corner"], match["rail"], run))
    return runs


def dc_errors(folder):
    """{corner: [(rail, signed error in mV)]} from every whole-modulator run of the folder at a DC rail."""
    found = {}
    for corner, rail, run in dc_runs(folder):
        columns = read_wrdata(os.path.join(run, "bits.txt"), bitmean.COLUMNS)
        estimate, _ = bitmean.rail_estimate(bitmean.bit_sequence(columns))
        error = 1e3 * (estimate - float(columns["vrail"].mean()))
        found.setdefault(corner, []).append((float(rail), error))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise BenchError(f"{folder} has no dc_track run at {', '.join(missing)}")
    return {corner: sorted(points) for corner, points in found.items()}


def plot_dc(folder, png):
    errors = dc_errors(folder)
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        rails, values = zip(*errors[corner])
        axes.plot(rails, values, "o-", label=corner)
    axes.set_xlabel("rail (V)")
    axes.set_ylabel("word estimate - rail (mV)")
    axes.set_title("DC error, extracted quantizer")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def plot_spectrum(folder, png):
    path = os.path.join(folder, "bits_model.txt")
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    bits = np.loadtxt(path)
    if bits.ndim != 1 or len(bits) < 4096 or not np.all((bits == 0) | (bits == 1)):
        raise BenchError(f"{path} is not a stream of model bits")
    data = bits - bits.mean()
    window = np.hanning(len(data))
    power = np.abs(np.fft.rfft(data * window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) / (len(data) * PERIOD)
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvline(1 / (2 * OSR * PERIOD) / 1e6, color="k", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB, tone at 0)")
    axes.set_ylim(-140, 5)
    axes.set_title("model bit stream, 200 mV tone at 100 kHz, typical corner")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("dc", "spectrum"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        (plot_dc if sys.argv[1] == "dc" else plot_spectrum)(sys.argv[2], sys.argv[3])
    except BenchError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
