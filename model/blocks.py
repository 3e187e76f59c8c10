"""The model's loop from the block figures that the model bench prints for one corner or sample."""

import math

import numpy as np

import amplifier
import kd1s

PATHS = kd1s.PATHS
REFERENCE_SOURCE_OHM = 5.0

PER_PATH = ["charge{}", "rf{}", "start{}_ns", "width{}_ns", "lag{}_ns", "sample{}_ns", "open{}_ns",
            "delay{}_bit0_ns", "delay{}_bit1_ns", "regeneration{}_ps"]
SHARED = ["unit_kohm", "r2_kohm", "c1_pf", "clead1_pf", "r3_kohm", "c2_pf", "r4_kohm", "clead2_pf",
          "d_vrefp", "d_vrefn", "s_offset_mv", "noise_estimate_uv", "cs1_ff", "cs2_ff", "cmid1_ff", "cmid2_ff"]
AMPLIFIERS = ("amp1", "amp2")
NETWORK = ("unit_kohm", "r2_kohm", "c1_pf", "clead1_pf", "r3_kohm", "c2_pf", "r4_kohm", "clead2_pf",
           "cs1_ff", "cs2_ff", "cmid1_ff", "cmid2_ff", "s_offset_mv")

# bounds that any figure of a working block lies within, so that a garbled one fails
RANGES = {
    "unit_kohm": (1, 10), "r2_kohm": (0.3, 30), "c1_pf": (0.1, 20), "clead1_pf": (0, 5),
    "r3_kohm": (10, 1000), "c2_pf": (0.05, 10), "r4_kohm": (0.3, 50), "clead2_pf": (0, 5),
    "d_vrefp": (0.7, 1.2), "d_vrefn": (0.7, 1.2), "s_offset_mv": (-20, 20), "noise_estimate_uv": (0, 1000),
    "cs1_ff": (1, 5000), "cs2_ff": (1, 5000), "cmid1_ff": (1, 5000), "cmid2_ff": (1, 5000),
    "charge{}": (0.7, 1.2), "rf{}": (0.8, 1.25), "start{}_ns": (0, 20), "lag{}_ns": (-1, 3),
    "delay{}_bit0_ns": (0, 5), "delay{}_bit1_ns": (0, 5), "regeneration{}_ps": (0, 1000),
}
# a path's window and sampling times, in sample periods, the frame staying 20 ns
TIMES = {"width{}_ns": (0.5, 1.5), "sample{}_ns": (0, 0.5), "open{}_ns": (0, 1)}
GAIN_DB = (20, 120)
# out1's held impedance in dB Ohm
IMPEDANCE_DB = (60, 160)
CORNER_MHZ = (1e-3, 1e6)
MOST_POLES = 8


class FigureError(Exception):
    pass


def checked(figures, paths=PATHS, period=kd1s.PERIOD):
    """Every figure that the loop needs, as a float inside its range."""
    ranges = dict(RANGES)
    ranges.update({kind: (1e9 * period * low, 1e9 * period * high) for kind, (low, high) in TIMES.items()})
    names = [(name, name) for name in SHARED] + [(name.format(path), name) for path in range(paths) for name in PER_PATH]
    return {name: number(figures, name, *ranges[kind]) for name, kind in names}


def number(figures, name, low, high):
    if name not in figures:
        raise FigureError(f"block figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError) as error:
        raise FigureError(f"block figure {name} is {figures[name]!r}") from error
    if not (math.isfinite(value) and low <= value <= high):
        raise FigureError(f"block figure {name} = {value} is outside {low} to {high}")
    return value


def response_from_figures(figures, name, gain_db=GAIN_DB):
    """An amplifier's fitted response from {name}_gain_db, {name}_poles, {name}_pole{j}_mhz and the zeros.

    A zero's frequency is negative in the right half plane.
    """
    counts = [number(figures, f"{name}_{kind}", 0, MOST_POLES) for kind in ("poles", "zeros")]
    if any(count != int(count) for count in counts):
        raise FigureError(f"block figures {name}_poles and {name}_zeros are not whole numbers")
    if not 0 < counts[0] > counts[1]:
        raise FigureError(f"block figures {name}_poles and {name}_zeros give {counts[1]:g} zeros to {counts[0]:g} poles")
    poles = [number(figures, f"{name}_pole{j}_mhz", *CORNER_MHZ) for j in range(int(counts[0]))]
    zeros = [number(figures, f"{name}_zero{j}_mhz", -CORNER_MHZ[1], CORNER_MHZ[1]) for j in range(int(counts[1]))]
    if any(abs(zero) < CORNER_MHZ[0] for zero in zeros):
        raise FigureError(f"block figures of {name} put a zero at the origin")
    try:
        return amplifier.Response(10 ** (number(figures, f"{name}_gain_db", *gain_db) / 20),
                                  tuple(2e6 * math.pi * pole for pole in poles),
                                  tuple(2e6 * math.pi * zero for zero in zeros))
    except amplifier.FitError as error:
        raise FigureError(f"block figures of {name}: {error}") from error


def response_figures(response, name):
    """The figures that response_from_figures reads back."""
    figures = {f"{name}_gain_db": 20 * math.log10(response.gain), f"{name}_poles": len(response.poles),
               f"{name}_zeros": len(response.zeros)}
    figures.update({f"{name}_pole{j}_mhz": pole / 2e6 / math.pi for j, pole in enumerate(response.poles)})
    figures.update({f"{name}_zero{j}_mhz": zero / 2e6 / math.pi for j, zero in enumerate(response.zeros)})
    return figures


BRANCH_GRID = ("ota1_grid_from_mv", "ota1_grid_step_mv")
BRANCH_POINTS = 41
BRANCH_UA = (-1000, 1000)
MIRROR_POLE_MHZ = (1, 1000)


def has_branches(figures):
    return any(name.startswith("ota1_") for name in figures)


def branches_from_figures(figures):
    """OTA1's two branches from the branch sweep's figures: each branch's curve in uA on its grid and the mirror pole."""
    start = number(figures, BRANCH_GRID[0], -1000, 0)
    step = number(figures, BRANCH_GRID[1], 0.1, 100)
    inputs = 1e-3 * (start + step * np.arange(BRANCH_POINTS))
    curves = [[1e-6 * number(figures, f"ota1_{name}{index}_ua", *BRANCH_UA) for index in range(BRANCH_POINTS)]
              for name in ("direct", "mirror")]
    pole = number(figures, "ota1_mirror_pole_mhz", *MIRROR_POLE_MHZ)
    try:
        return kd1s.Branches(tuple(inputs), tuple(curves[0]), tuple(curves[1]), 2e6 * math.pi * pole)
    except kd1s.ModelError as error:
        raise FigureError(f"OTA1's branch figures: {error}") from error


def loop_from_figures(figures, noise=True, paths=PATHS, period=kd1s.PERIOD, clock_high=np.inf, own_rf=False):
    """The model's loop at the blocks' figures, with the .noise estimate or without it.

    The windows deck takes a window's charge as the far end's drive over the replica's Rf.
    With own_rf each path's own Rf (rf{k}, a settled reading) divides it, and otherwise the
    charge is delivered as measured whatever rf{k} says.

    A decision later than clock_high after its sample is lost, as in the eight-path
    variant, whose comparator clock falls 1.25 ns into its state.  OTA1 is carried as
    its two branches where the figures hold the branch sweep's, and as its fitted
    response alone where they hold none.
    """
    value = checked(figures, paths, period)
    path = range(paths)
    unit = 1e3 * value["unit_kohm"]
    rf = np.array([value[f"rf{k}"] for k in path])

    # a window's charge over 0.6 V x T / Rf of the replica, for each reference, about the path's mean
    skew = 0.5 * (value["d_vrefn"] - value["d_vrefp"])
    charge = np.array([[value[f"charge{k}"] - skew, value[f"charge{k}"] + skew] for k in path])
    depth = charge if own_rf else charge * rf[:, None]
    width = depth.mean(axis=1) * period

    # the rectangle sits so that, through its lag, its charge reaches S at the measured centroid
    centre = 1e-9 * np.array([value[f"open{k}_ns"] + 0.5 * value[f"width{k}_ns"] for k in path])
    measured_lag = 1e-9 * np.array([value[f"lag{k}_ns"] for k in path])
    lag = np.maximum(measured_lag, 0.0)
    opens = centre + measured_lag - lag - 0.5 * width

    regeneration = 1e-12 * np.array([value[f"regeneration{k}_ps"] for k in path])
    decision = 1e-9 * np.array([[value[f"delay{k}_bit0_ns"], value[f"delay{k}_bit1_ns"]] for k in path])

    return kd1s.Loop(
        paths=paths, period=period, clock_high=clock_high,
        vref_ohm=REFERENCE_SOURCE_OHM,
        sample_delay=1e-9 * np.array([value[f"sample{k}_ns"] for k in path]),
        decision_delay=decision,
        regeneration=regeneration,
        window_open=opens,
        window_width=width,
        depth=depth,
        rf_error=rf - 1.0,
        lag=lag,
        comparator_offset=np.zeros(paths),
        noise_rms=1e-6 * value["noise_estimate_uv"] if noise else 0.0,
        **network_values(figures, float(lag.mean()), kd1s.Loop.rf_units * unit * float(rf.mean())),
    )


def network_values(figures, lag, rf):
    """Both integrators, both amplifiers, OTA1's branches and the assistant, as the loop's keywords.

    lag is the paths' mean lag at S and rf their mean Rf in Ohm, from which the assistant's
    own lag follows.  The branches, their fold pole and the assistant are carried where the
    figures hold them.
    """
    value = {name: number(figures, name, *RANGES[name]) for name in NETWORK}
    assisted = "assist_kohm" in figures
    assist_ohm = 1e3 * number(figures, "assist_kohm", 1, 100) if assisted else 0.0
    return dict(
        unit=1e3 * value["unit_kohm"],
        c1=1e-12 * value["c1_pf"], r2=1e3 * value["r2_kohm"], clead1=1e-12 * value["clead1_pf"],
        r3=1e3 * value["r3_kohm"],
        c2=1e-12 * value["c2_pf"], r4=1e3 * value["r4_kohm"], clead2=1e-12 * value["clead2_pf"],
        cs1=1e-15 * value["cs1_ff"], cs2=1e-15 * value["cs2_ff"],
        cmid1=1e-15 * value["cmid1_ff"], cmid2=1e-15 * value["cmid2_ff"],
        amplifier1=response_from_figures(figures, "amp1"),
        amplifier2=response_from_figures(figures, "amp2"),
        s_offset=1e-3 * value["s_offset_mv"],
        branches=branches_from_figures(figures) if has_branches(figures) else None,
        assist_ohm=assist_ohm,
        assist_farad=1e-12 * number(figures, "assist_pf", 0.05, 20) if assisted else 0.0,
        assist_lag=kd1s.assist_lag(lag, assist_ohm, rf) if assisted else 0.0,
        branch_pole=2e6 * math.pi * number(figures, "ota1_branch_pole_mhz", *MIRROR_POLE_MHZ)
        if "ota1_branch_pole_mhz" in figures else np.inf,
        out1_impedance=response_from_figures(figures, "zout1", IMPEDANCE_DB) if assisted else None)


def dc_error_mv(figures, rail, samples=8192, settle=400):
    """The model's DC tracking error at a DC rail, in mV and signed (estimate less rail).

    The noise estimate is left out, as in the transistor dc_track bench.
    """
    return kd1s.dc_error_mv(loop_from_figures(figures, noise=False), rail, samples, settle)
