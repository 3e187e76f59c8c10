import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import kd1s  # noqa: E402
import ota1_branches  # noqa: E402
from wrdata import BenchError  # noqa: E402

from test_model import FIGURES  # noqa: E402

BIAS = 80e-6
GM = 2e-3
MIRROR_HZ = 45e6
COMMON_HZ = 220e6


def pair(voltage, bias=BIAS, gm=GM):
    """A branch that clips at zero current and at twice its bias, linear between."""
    return np.clip(bias + gm * voltage, 0, 2 * bias)


def write_sweep(folder, direct_bias=BIAS, mirror_bias=BIAS, span=0.2, rows=None):
    voltage = np.linspace(-span, span, 201)
    direct = pair(voltage, direct_bias)
    mirror = pair(-voltage, mirror_bias)
    columns = [voltage, direct - mirror, direct, mirror]
    table = np.column_stack([np.column_stack([voltage, column]) for column in columns])
    np.savetxt(folder / "branches.txt", table[:rows])
    frequency = np.geomspace(1e5, 2e9, 173)
    s = 2j * math.pi * frequency
    gm = (GM + GM / (1 + s / (2 * math.pi * MIRROR_HZ))) / (1 + s / (2 * math.pi * COMMON_HZ))
    np.savetxt(folder / "branches_ac.txt", np.column_stack([frequency, gm.real, gm.imag]))


def test_branch_figures_of_a_known_pair(tmp_path):
    write_sweep(tmp_path, direct_bias=80e-6, mirror_bias=60e-6)
    figures = ota1_branches.figures(tmp_path)
    assert figures["ota1_direct_clip_ua"] == pytest.approx(80, rel=1e-3)
    assert figures["ota1_mirror_clip_ua"] == pytest.approx(60, rel=1e-3)
    assert figures["ota1_direct_ms"] == pytest.approx(2.0, rel=0.01)
    assert figures["ota1_mirror_ms"] == pytest.approx(2.0, rel=0.01)
    assert figures["ota1_direct12_ua"] == pytest.approx(-80, rel=1e-3)
    assert figures["ota1_mirror12_ua"] == pytest.approx(-60, rel=1e-3)
    # at -100 mV the direct branch has run out and the mirror sinks all it can
    assert figures["ota1_direct0_ua"] == pytest.approx(-80, rel=1e-3)
    assert figures["ota1_mirror0_ua"] == pytest.approx(-60, rel=1e-3)
    assert figures["ota1_direct40_ua"] == pytest.approx(80, rel=1e-3)
    assert figures["ota1_sink_limit_ua"] == pytest.approx(140, rel=1e-3)
    assert figures["ota1_mirror_pole_mhz"] == pytest.approx(45, rel=0.05)
    assert figures["ota1_branch_pole_mhz"] == pytest.approx(220, rel=0.05)


def test_branch_sweep_that_is_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        ota1_branches.figures(tmp_path)
    write_sweep(tmp_path, span=0.05)
    with pytest.raises(BenchError, match="spans"):
        ota1_branches.figures(tmp_path)
    write_sweep(tmp_path)
    (tmp_path / "branches_ac.txt").write_text("1e5 nan\n")
    with pytest.raises(BenchError):
        ota1_branches.figures(tmp_path)
    (tmp_path / "branches.txt").write_text("garbled\n")
    with pytest.raises(BenchError):
        ota1_branches.figures(tmp_path)


def test_branches_that_never_clip_fail(tmp_path):
    voltage = np.linspace(-0.2, 0.2, 201)
    direct, mirror = BIAS + 1e-4 * voltage, BIAS - 1e-4 * voltage
    columns = [voltage, direct - mirror, direct, mirror]
    np.savetxt(tmp_path / "branches.txt", np.column_stack([np.column_stack([voltage, c]) for c in columns]))
    with pytest.raises(BenchError, match="never clips"):
        ota1_branches.figures(tmp_path)


def branches(bias=BIAS, mirror_hz=MIRROR_HZ):
    grid = ota1_branches.grid()
    return kd1s.Branches(tuple(grid), tuple(pair(grid, bias) - bias), tuple(bias - pair(-grid, bias)),
                         2 * math.pi * mirror_hz)


def figures_with_branches(**changes):
    figures = dict(FIGURES)
    model_branches = branches(**changes)
    figures.update({"ota1_grid_from_mv": -100, "ota1_grid_step_mv": 5,
                    "ota1_mirror_pole_mhz": model_branches.mirror_pole / 2e6 / math.pi})
    for index in range(len(model_branches.inputs)):
        figures[f"ota1_direct{index}_ua"] = 1e6 * model_branches.direct[index]
        figures[f"ota1_mirror{index}_ua"] = 1e6 * model_branches.mirror[index]
    return figures


def test_branch_curves_clip_at_their_cascode_current():
    model = branches()
    assert model.gm == pytest.approx(2 * GM, rel=0.01)
    assert model.current(0, -0.5) == pytest.approx(-BIAS)
    assert model.current(1, 0.5) == pytest.approx(BIAS)
    assert model.current(0, 0.003) == pytest.approx(pair(0.003) - BIAS, rel=1e-3)
    # linear up to where the branches clip, 40 mV, to within the grid step
    assert 0.035 < model.linear_input < 0.045


def test_small_signal_model_equals_the_linear_one():
    figures = figures_with_branches()
    nonlinear = blocks.loop_from_figures(figures, noise=False)
    linear = blocks.loop_from_figures(FIGURES, noise=False)
    assert nonlinear.branches is not None and linear.branches is None
    # a far end stepped by 1 mV keeps S within the branches' linear range
    changes = [(1e-9, 1e-3), (6e-9, -1e-3)]
    _, small = kd1s.s_response(nonlinear, changes, 12e-9)
    _, reference = kd1s.s_response(linear, changes, 12e-9)
    assert np.max(np.abs(small)) < nonlinear.branches.linear_input
    assert np.max(np.abs(small - reference)) < 1e-3 * np.max(np.abs(reference))


def test_large_step_clips_at_the_direct_branch_current():
    # two bit changes of 51 uA into S (Rf of 23.3 kOhm), with cascode currents of 30 and 15 uA
    changes = [(1e-9, 0.6), (6e-9, -0.6)]
    peaks = []
    for bias in (30e-6, 15e-6, 1e-3):
        loop = blocks.loop_from_figures(figures_with_branches(bias=bias), noise=False)
        _, deviation = kd1s.s_response(loop, changes, 11e-9)
        peaks.append(np.max(np.abs(deviation)))
    linear = blocks.loop_from_figures(FIGURES, noise=False)
    _, reference = kd1s.s_response(linear, changes, 11e-9)
    # the smaller the cascode current, the larger S's excursion, and a large one is linear
    assert peaks[1] > peaks[0] * 1.2
    assert peaks[2] == pytest.approx(np.max(np.abs(reference)), rel=0.02)
    assert peaks[0] > 1.1 * peaks[2]


def test_mirrored_branch_arrives_through_its_pole():
    # the deviation input of the mirrored branch reaches the fitted response through one pole:
    # a mirror twice as fast settles twice as fast
    results = []
    for hz in (20e6, 40e6):
        loop = blocks.loop_from_figures(figures_with_branches(mirror_hz=hz), noise=False)
        system = kd1s.Equations(loop)
        row = system.a[system.index["r1"], system.index["r1"]]
        results.append(-row)
        gm, direct = loop.branches.gm, loop.branches.direct_gm
        assert -row == pytest.approx(2 * math.pi * hz * gm / direct, rel=1e-6)
    assert results[1] == pytest.approx(2 * results[0], rel=1e-6)


def test_assistant_needs_both_values_and_the_branches():
    with pytest.raises(kd1s.ModelError):
        kd1s.Equations(blocks.loop_from_figures(FIGURES, noise=False).with_values(assist_ohm=1e4, assist_farad=1e-12))
    loop = blocks.loop_from_figures(figures_with_branches(), noise=False)
    with pytest.raises(kd1s.ModelError):
        kd1s.Equations(loop.with_values(assist_ohm=1e4))


def test_assistant_takes_the_bit_change_off_s():
    changes = [(1e-9, 0.6), (6e-9, -0.6)]
    loop = blocks.loop_from_figures(figures_with_branches(), noise=False)
    _, alone = kd1s.s_response(loop, changes, 11e-9)
    _, assisted = kd1s.s_response(loop.with_values(assist_ohm=10e3, assist_farad=1.27e-12), changes, 11e-9)
    assert np.max(np.abs(assisted)) < 0.8 * np.max(np.abs(alone))


def test_garbled_branch_figure_fails():
    figures = figures_with_branches()
    figures["ota1_direct3_ua"] = "nan"
    with pytest.raises(blocks.FigureError):
        blocks.loop_from_figures(figures)
    del figures["ota1_direct3_ua"]
    with pytest.raises(blocks.FigureError):
        blocks.loop_from_figures(figures)


def test_assistant_lag_goes_with_the_square_of_its_length():
    assert kd1s.assist_lag(0.49e-9, 6e3, 7e3) == pytest.approx(0.36e-9)
    assert kd1s.assist_lag(0.49e-9, 7e3, 7e3) == pytest.approx(0.49e-9)
    with pytest.raises(kd1s.ModelError):
        kd1s.assist_lag(-0.1e-9, 6e3, 7e3)
    with pytest.raises(kd1s.ModelError):
        kd1s.assist_lag(0.49e-9, 6e3, 0.0)


IMPEDANCE = {"zout1_gain_db": 126.0, "zout1_poles": 2, "zout1_zeros": 1, "zout1_pole0_mhz": 0.05,
             "zout1_pole1_mhz": 400.0, "zout1_zero0_mhz": 20.0}


def test_loop_from_figures_takes_the_assistant_lag_and_the_fold_pole():
    figures = figures_with_branches()
    figures.update({"assist_kohm": 10.0, "assist_pf": 2.54, "ota1_branch_pole_mhz": 220.0, **IMPEDANCE})
    loop = blocks.loop_from_figures(figures, noise=False)
    rf = loop.rf_units * loop.unit * (1 + loop.rf_error.mean())
    assert loop.assist_lag == pytest.approx(loop.lag.mean() * (10e3 / rf) ** 2, rel=1e-6)
    assert loop.branch_pole == pytest.approx(2 * math.pi * 220e6)
    del figures["ota1_branch_pole_mhz"]
    assert blocks.loop_from_figures(figures, noise=False).branch_pole == np.inf


def test_out1_impedance_is_the_response_over_the_transconductance():
    loop = blocks.loop_from_figures(figures_with_branches(), noise=False).with_values(
        assist_ohm=10e3, assist_farad=2.54e-12, branch_pole=2 * math.pi * COMMON_HZ)
    system = kd1s.Equations(loop)
    response = loop.response1()
    impedance = system.out1_impedance(response, loop.branches)
    gm, direct = loop.branches.gm, loop.branches.direct_gm
    for frequency in (1e5, 30e6, 300e6):
        s = 2j * math.pi * frequency
        transconductance = (direct + (gm - direct) / (1 + s / loop.branches.mirror_pole)) / (1 + s / loop.branch_pole)
        held = response.at(frequency)
        for zero in response.zeros:
            if zero < 0:
                held = held / (1 + s / zero)
        assert impedance.at(frequency) == pytest.approx(held / transconductance, rel=1e-6)
    assert all(zero > 0 for zero in impedance.zeros) and len(impedance.zeros) < len(impedance.poles)
    # without the fold pole its zero goes too
    assert len(kd1s.Equations(loop.with_values(branch_pole=np.inf)).out1_impedance(response, loop.branches).zeros) \
        == len(impedance.zeros) - 1


def test_changes_on_named_paths_and_a_measured_x_match_the_single_path_form():
    loop = blocks.loop_from_figures(figures_with_branches(), noise=False).with_values(
        assist_ohm=10e3, assist_farad=2.54e-12, assist_lag=0.3e-9, branch_pole=2 * math.pi * COMMON_HZ)
    changes = [(1e-9, 0.6), (6e-9, -0.6)]
    _, single = kd1s.s_response(loop, changes, 11e-9)
    _, named = kd1s.s_response(loop, [(when, 0, level) for when, level in changes], 11e-9,
                               assist_changes=[(when, -level) for when, level in changes])
    assert np.max(np.abs(named - single)) < 1e-9
    # paths of equal resistance and lag are interchangeable
    equal = loop.with_values(lag=np.full(kd1s.PATHS, loop.lag[0]), rf_error=np.zeros(kd1s.PATHS))
    _, first = kd1s.s_response(equal, changes, 11e-9)
    _, other = kd1s.s_response(equal, [(when, 2, level) for when, level in changes], 11e-9,
                               assist_changes=[(when, -level) for when, level in changes])
    assert np.max(np.abs(other - first)) < 1e-6 * np.max(np.abs(first))
    with pytest.raises(kd1s.ModelError):
        kd1s.s_response(loop, [(1e-9, 4, 0.6)], 11e-9)


def test_an_assistant_that_leads_or_lags_the_path_leaves_more_of_the_step_on_s():
    # ra as rf less r2, so that the assistant's step matches the window's
    loop = blocks.loop_from_figures(figures_with_branches(), noise=False)
    loop = loop.with_values(assist_ohm=loop.rf(0) - loop.r2, assist_farad=2.54e-12, branch_pole=2 * math.pi * COMMON_HZ,
                            lag=np.full(kd1s.PATHS, 0.4e-9))
    changes = [(1e-9, 0.6), (6e-9, -0.6)]
    peaks = []
    for lag in (0.0, 0.4e-9, 1.2e-9):
        _, deviation = kd1s.s_response(loop.with_values(assist_lag=lag), changes, 11e-9)
        peaks.append(np.max(np.abs(deviation)))
    assert peaks[1] < 0.8 * peaks[0] and peaks[1] < 0.8 * peaks[2]


def test_measured_out1_impedance_replaces_the_computed_one():
    figures = figures_with_branches()
    figures.update({"assist_kohm": 10.0, "assist_pf": 2.54, "ota1_branch_pole_mhz": 220.0, **IMPEDANCE})
    loop = blocks.loop_from_figures(figures, noise=False)
    assert loop.out1_impedance.gain == pytest.approx(10 ** (126.0 / 20))
    assert loop.out1_impedance.poles == pytest.approx((2 * math.pi * 50e3, 2 * math.pi * 400e6))
    system = kd1s.Equations(loop)
    assert system.out1_impedance(loop.response1(), loop.branches) is loop.out1_impedance
    assert sum(name.startswith("z1_") for name in system.names) == 2


def test_assistant_without_out1_impedance_fails():
    figures = figures_with_branches()
    figures.update({"assist_kohm": 10.0, "assist_pf": 2.54, **IMPEDANCE})
    del figures["zout1_pole1_mhz"]
    with pytest.raises(blocks.FigureError, match="zout1_pole1_mhz"):
        blocks.loop_from_figures(figures, noise=False)
    figures.update({"zout1_pole1_mhz": 400.0, "zout1_gain_db": 200.0})
    with pytest.raises(blocks.FigureError, match="zout1_gain_db"):
        blocks.loop_from_figures(figures, noise=False)
