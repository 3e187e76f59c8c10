"""OTA1's branch curves and mirror pole from the branch sweep deck."""

import math
import os

import numpy as np

from wrdata import BenchError, load_table, read_wrdata

# the model's grid of OTA1's input, mV
GRID_FROM_MV = -100
GRID_STEP_MV = 5
GRID_POINTS = 41
COLUMNS = ["input", "out", "direct", "mirror"]
# the operating point must leave each cascode this share of current, and the sweep must reach both clips
BIAS_UA = (10, 500)
CLIP_SHARE = 0.1
FIT_BAND = (1e5, 3e8)
POLE_RANGE_HZ = (1e6, 3e9)
FIT_POINTS = 160


def grid():
    """The input grid in V."""
    return 1e-3 * (GRID_FROM_MV + GRID_STEP_MV * np.arange(GRID_POINTS))


def read_sweep(path):
    """Input, current into out1 and the two branches' currents, in V and A, over the DC sweep."""
    columns = read_wrdata(path, COLUMNS, least_rows=21)
    if np.any(np.diff(columns["input"]) <= 0):
        raise BenchError(f"{path} does not rise in its input")
    for name in ("direct", "mirror"):
        if np.any(columns[name] < -1e-9):
            raise BenchError(f"{path} gives the {name} branch a negative current")
    return columns


def branch_curves(columns):
    """Each branch's change of current into out1 on the grid, with its current at zero input.

    The direct branch sources into out1 and the mirrored branch sinks from it, so the
    mirror's change is taken with its sign turned, and both rise with the input.
    """
    voltage = columns["input"]
    points = grid()
    if voltage[0] > points[0] or voltage[-1] < points[-1]:
        raise BenchError(f"the sweep spans {1e3 * voltage[0]:.1f} to {1e3 * voltage[-1]:.1f} mV, "
                         f"not the grid's {1e3 * points[0]:.0f} to {1e3 * points[-1]:.0f} mV")
    total = columns["direct"] - columns["mirror"]
    if np.max(np.abs(total - columns["out"])) > 1e-6 + 0.02 * np.max(np.abs(columns["out"])):
        raise BenchError("the branches' currents do not add up to the current into out1")
    result = {}
    for name, sign in (("direct", 1.0), ("mirror", -1.0)):
        at_zero = float(np.interp(0.0, voltage, columns[name]))
        if not BIAS_UA[0] <= 1e6 * at_zero <= BIAS_UA[1]:
            raise BenchError(f"the {name} branch carries {1e6 * at_zero:.1f} uA at zero input")
        change = sign * (np.interp(points, voltage, columns[name]) - at_zero)
        if np.any(np.diff(change) < -1e-8):
            raise BenchError(f"the {name} branch's current does not follow the input monotonically")
        # the branch must run out of current inside the sweep, where its cascode clips
        low = np.min(columns[name])
        if low > CLIP_SHARE * at_zero:
            raise BenchError(f"the {name} branch keeps {1e6 * low:.1f} uA over the whole sweep, so it never clips")
        result[name] = change
        result[f"{name}_bias"] = at_zero
    return result


def read_ac(path):
    """Frequency and short-circuit transconductance into out1 from the sweep deck's AC table."""
    table = load_table(path)
    if table.shape[1] != 3 or table.shape[0] < 40:
        raise BenchError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"not frequency, real and imaginary")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path} does not rise in frequency")
    return frequency, table[:, 1] + 1j * table[:, 2]


def mirror_pole(frequency, transconductance, direct_gm, mirror_gm, band=FIT_BAND):
    """Mirror pole and the branches' common pole (Hz) that fit the short-circuit transconductance.

    The model is (direct_gm + mirror_gm / (1 + s/mirror)) / (1 + s/common), judged by its
    worst error over band in dB and in fifths of a degree, as the amplifier fits are.
    """
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 20:
        raise BenchError(f"the AC table has {inside.sum()} points from {band[0]:.3g} to {band[1]:.3g} Hz")
    s = 2j * math.pi * frequency[inside][:, None, None]
    measured = transconductance[inside][:, None, None]
    if abs(abs(measured[0, 0, 0]) / (direct_gm + mirror_gm) - 1) > 0.1:
        raise BenchError(f"the AC transconductance at {band[0]:.3g} Hz is {1e3 * abs(measured[0, 0, 0]):.3f} mS, "
                         f"not the sweep's {1e3 * (direct_gm + mirror_gm):.3f} mS")
    poles = np.geomspace(*POLE_RANGE_HZ, FIT_POINTS)
    mirror, common = poles[None, :, None], poles[None, None, :]
    model = (direct_gm + mirror_gm / (1 + s / (2 * math.pi * mirror))) / (1 + s / (2 * math.pi * common))
    error = np.log(model / measured)
    score = np.max(np.maximum(np.abs(error.real) * 20 / math.log(10), np.abs(error.imag) * 180 / math.pi / 5), axis=0)
    score = np.where(mirror[0] < common[0], score, np.inf)
    row, column = np.unravel_index(int(np.argmin(score)), score.shape)
    if row in (0, FIT_POINTS - 1):
        raise BenchError(f"the mirror pole fits at the end of its range, {poles[row]:.3g} Hz")
    return float(poles[row]), float(poles[column]), float(score[row, column])


def figures(folder):
    """The branch figures that the model takes, from the sweep deck's tables in folder."""
    curves = branch_curves(read_sweep(os.path.join(folder, "branches.txt")))
    points = grid()
    step = points[1] - points[0]
    centre = int(np.argmin(np.abs(points)))
    direct_gm = (curves["direct"][centre + 1] - curves["direct"][centre - 1]) / (2 * step)
    mirror_gm = (curves["mirror"][centre + 1] - curves["mirror"][centre - 1]) / (2 * step)
    frequency, transconductance = read_ac(os.path.join(folder, "branches_ac.txt"))
    mirror, common, score = mirror_pole(frequency, transconductance, direct_gm, mirror_gm)
    result = {"ota1_grid_from_mv": GRID_FROM_MV, "ota1_grid_step_mv": GRID_STEP_MV,
              "ota1_direct_ms": 1e3 * direct_gm, "ota1_mirror_ms": 1e3 * mirror_gm,
              "ota1_direct_clip_ua": 1e6 * curves["direct_bias"], "ota1_mirror_clip_ua": 1e6 * curves["mirror_bias"],
              "ota1_sink_limit_ua": -1e6 * (curves["direct"][0] + curves["mirror"][0]),
              "ota1_source_limit_ua": 1e6 * (curves["direct"][-1] + curves["mirror"][-1]),
              "ota1_mirror_pole_mhz": 1e-6 * mirror, "ota1_branch_pole_mhz": 1e-6 * common,
              "ota1_pole_fit_score": score}
    for index in range(GRID_POINTS):
        result[f"ota1_direct{index}_ua"] = 1e6 * curves["direct"][index]
        result[f"ota1_mirror{index}_ua"] = 1e6 * curves["mirror"][index]
    return result
