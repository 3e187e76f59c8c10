import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import agreement  # noqa: E402
from wrdata import BenchError  # noqa: E402


def test_largest_difference_over_the_rails():
    model = {1.65: -4.0, 1.80: -3.0, 1.95: -2.0}
    transistors = {1.65: -1.0, 1.80: -3.5, 1.95: -2.0}
    assert agreement.agreement(model, transistors) == pytest.approx(3.0)


def test_worst_in_either_order():
    model = {1.65: 1.0, 1.80: 0.0, 1.95: -1.0}
    transistors = {1.65: 1.5, 1.80: 0.0, 1.95: 1.0}
    assert agreement.agreement(model, transistors) == pytest.approx(2.0)
    assert agreement.agreement(transistors, model) == pytest.approx(2.0)


def test_errors_of_opposite_sign_add():
    assert agreement.agreement({1.80: 2.0}, {1.80: -2.0}) == pytest.approx(4.0)


def test_rails_must_match():
    with pytest.raises(BenchError):
        agreement.agreement({1.65: 0.0, 1.80: 0.0}, {1.65: 0.0})
    with pytest.raises(BenchError):
        agreement.agreement({}, {})


def test_deck_sets_its_rail_from_the_parameter():
    deck = open(os.path.join(os.path.dirname(agreement.__file__), "dc_track.sp")).read()
    assert agreement.RAIL_LINE.search(deck)


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import numpy as np  # noqa: E402

import kd1s  # noqa: E402
from test_model import FIGURES  # noqa: E402

import blocks  # noqa: E402


def replay_table(path, bits, out2, rotate=0, vdd=1.8, step=20e-12):
    """A wrdata table of a run whose comparator clocks rise 0.3 ns after each 5 ns edge."""
    count = len(bits)
    time = np.arange(0, (count + 1) * kd1s.PERIOD, step)
    columns = {"out2": out2(time), "out1": np.full(len(time), 0.9), "vdda": np.full(len(time), vdd)}
    for lane in range(4):
        columns[f"ck{lane}"] = np.zeros(len(time))
        columns[f"b{lane}"] = np.zeros(len(time))
    for n in range(count):
        lane = (n + rotate) % 4
        rise = n * kd1s.PERIOD + 0.3e-9
        high = (time >= rise) & (time < rise + 4.7e-9)
        columns[f"ck{lane}"][high] = vdd
        if n < len(bits):
            # the latch changes 1 ns after the clock and holds until the path's next decision
            columns[f"b{lane}"][time >= rise + 1e-9] = vdd * bits[n]
    values = [columns[name] for name in agreement.REPLAY_COLUMNS]
    np.savetxt(path, np.column_stack([part for value in values for part in (time, value)]))


def test_transistor_samples_follow_the_clocks(tmp_path):
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1] * 20)
    replay_table(tmp_path / "replay.txt", bits, lambda time: 0.9 + 1e6 * time, rotate=1)
    instants, read, out2 = agreement.transistor_samples(agreement.read_replay(str(tmp_path / "replay.txt")))
    # path 0 first rises in the fourth slot when the clocks start at path 1
    assert instants[0] == pytest.approx(3 * kd1s.PERIOD + 0.3e-9, abs=25e-12)
    assert np.array_equal(read, bits[3:])
    assert out2 == pytest.approx(0.9 + 1e6 * (instants - agreement.READ_AHEAD), abs=1e-6)


def test_missing_or_garbled_replay_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        agreement.read_replay(str(tmp_path / "replay.txt"))
    with pytest.raises(BenchError, match="garbled"):
        agreement.read_replay(os.path.join(ROOT, "tests", "cases", "replay_garbled.txt"))
    replay_table(tmp_path / "replay.txt", np.ones(120, dtype=int), lambda time: 0.9 + 0 * time)
    columns = agreement.read_replay(str(tmp_path / "replay.txt"))
    columns["ck1"], columns["ck2"] = columns["ck2"], columns["ck1"]
    with pytest.raises(BenchError, match="order"):
        agreement.transistor_samples(columns)
    with pytest.raises(BenchError, match="samples"):
        agreement.replay_error_pct(np.zeros(150), np.zeros(149), np.arange(150) * kd1s.PERIOD)
    with pytest.raises(BenchError, match="number"):
        agreement.replay_error_pct(np.full(150, np.nan), np.zeros(150), np.arange(150) * kd1s.PERIOD)


def test_replay_error_is_the_rms_after_the_drift():
    instants = np.arange(400) * kd1s.PERIOD
    transistors = 0.03 * np.sin(2 * np.pi * instants / 37e-9)
    difference = 0.004 * np.sin(2 * np.pi * instants / 23e-9)
    drift = 0.2 + 3e5 * instants - 4e11 * instants ** 2
    error = agreement.replay_error_pct(transistors + difference + drift, transistors, instants)
    assert error == pytest.approx(100 * 0.004 / 0.03, rel=0.03)
    assert agreement.replay_error_pct(transistors + drift, transistors, instants) < 1e-6


def test_replay_with_an_inverted_path_is_worse():
    # the model's own run stands in for the transistors, so the true bits replay it exactly
    loop = blocks.loop_from_figures(FIGURES, noise=False)
    sampled = []
    bits, _, _ = kd1s.simulate(loop, 1.80, 240, sampled=sampled, ahead=agreement.READ_AHEAD)
    instants = np.arange(240) * kd1s.PERIOD
    true = agreement.replay_error_pct(kd1s.replay(loop, 1.80, bits, agreement.READ_AHEAD), sampled, instants)
    flipped = bits.copy()
    flipped[1::4] ^= 1
    wrong = agreement.replay_error_pct(kd1s.replay(loop, 1.80, flipped, agreement.READ_AHEAD), sampled, instants)
    assert true < 1e-6 and wrong > 20
