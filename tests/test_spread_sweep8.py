import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spread_sweep8  # noqa: E402
import windows_post  # noqa: E402


def unequal_figures():
    figures = {"noise_estimate_uv": 70.0}
    for path in range(8):
        figures[f"charge{path}"] = 0.970 + 0.001 * path
        figures[f"rf{path}"] = 1.004 - 0.0005 * path
    return figures


def delivered(figures):
    return np.array([figures[f"charge{path}"] / figures[f"rf{path}"] for path in range(8)])


def loss_curve(spreads, knee):
    # an error power in the square of the spread, equal to the floor's at the knee
    return [10 * math.log10(1 + (value / knee) ** 2) for value in spreads]


def test_pattern_is_zero_mean_unit_rms_and_fixed():
    errors = spread_sweep8.pattern(3)
    assert errors.mean() == pytest.approx(0, abs=1e-12)
    assert np.sqrt(np.mean(errors ** 2)) == pytest.approx(1, rel=1e-12)
    assert np.array_equal(errors, spread_sweep8.pattern(3))
    assert not np.allclose(errors, spread_sweep8.pattern(4))


def test_balanced_figures_have_no_spread():
    base = spread_sweep8.balanced(unequal_figures())
    assert windows_post.rms_spread_pct(delivered(unequal_figures())) > 0.1
    assert windows_post.rms_spread_pct(delivered(base)) == pytest.approx(0, abs=1e-9)
    assert base["noise_estimate_uv"] == 70.0


@pytest.mark.parametrize("value", [0.1, 0.2])
def test_spread_reads_back_as_the_windows_bench_path_spread(value):
    base = spread_sweep8.balanced(unequal_figures())
    spread = spread_sweep8.spread(base, spread_sweep8.pattern(1), value)
    assert windows_post.rms_spread_pct(delivered(spread)) == pytest.approx(value, rel=1e-9)


def test_missing_or_garbled_path_figure_fails():
    figures = unequal_figures()
    del figures["rf5"]
    with pytest.raises(spread_sweep8.SweepError):
        spread_sweep8.balanced(figures)
    figures = unequal_figures()
    figures["charge2"] = float("nan")
    with pytest.raises(spread_sweep8.SweepError):
        spread_sweep8.balanced(figures)


def test_crossing_of_a_known_curve():
    spreads = [0.025, 0.05, 0.1, 0.15, 0.2, 0.3]
    wanted = 0.2 * math.sqrt(10 ** 0.1 - 1)
    assert spread_sweep8.crossing(spreads, loss_curve(spreads, 0.2)) == pytest.approx(wanted, rel=1e-9)
    assert spread_sweep8.crossing(spreads, loss_curve(spreads, 0.1)) == pytest.approx(wanted / 2, rel=1e-9)


def test_crossing_that_is_not_reached_or_garbled_fails():
    spreads = [0.05, 0.1]
    with pytest.raises(spread_sweep8.SweepError):
        spread_sweep8.crossing(spreads, loss_curve(spreads, 1.0))
    with pytest.raises(spread_sweep8.SweepError):
        spread_sweep8.crossing(spreads, [0.5, float("nan")])
    with pytest.raises(spread_sweep8.SweepError):
        spread_sweep8.crossing([0.1, 0.05], [0.5, 2.0])
    with pytest.raises(spread_sweep8.SweepError):
        spread_sweep8.crossing(spreads, [0.5])
    with pytest.raises(spread_sweep8.SweepError):
        spread_sweep8.crossing([], [])


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"{name} is not printed")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_report_takes_the_worse_seed_in_either_order(order):
    spreads = [0.05, 0.1, 0.15, 0.2]
    curves = {1: loss_curve(spreads, 0.2), 2: loss_curve(spreads, 0.1)}
    rows = {seed: [65.0 - loss for loss in curves[seed]] for seed in order}
    text, crossed = spread_sweep8.report(65.0, rows, spreads)
    wanted = 0.1 * math.sqrt(10 ** 0.1 - 1)
    assert crossed
    assert figure(text, "spread_1db_worst_pct") == pytest.approx(wanted, rel=1e-3)
    assert figure(text, "spread_1db_worst_ps") == pytest.approx(wanted * 25, rel=1e-3)
    assert figure(text, "spread_1db_mean_pct") > wanted


def test_report_without_a_crossing_says_so():
    spreads = [0.05, 0.1]
    text, crossed = spread_sweep8.report(65.0, {1: [64.99, 64.98]}, spreads)
    assert not crossed
    assert "spread_1db_worst_pct" not in text


def test_missing_log_fails(tmp_path):
    assert spread_sweep8.main([str(tmp_path / "none.log")]) == 1
