import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import droop  # noqa: E402
import kd1s  # noqa: E402
import sinc3  # noqa: E402

T = 5e-9


def ideal_latency_ns(ratio, step_at, rail=1.80, step=-0.10):
    """Latency of the decimator's own filter on the rail itself, with no loop and no quantization."""
    samples = ratio * 60
    middle = (np.arange(samples) + 0.5) * T
    level = rail + step * np.clip((middle - step_at) / 50e-9, 0, 1) - 1.30
    box = np.ones(ratio)
    full = np.convolve(np.convolve(np.convolve(level, box), box), box)[ratio - 1:samples:ratio] / ratio ** 3
    # read a frame after the edge that latches the word, half a clk50 cycle late
    times = ratio * (np.arange(len(full)) + 1) * T + 17.5e-9 + 10e-9
    after = times > step_at
    outside = np.flatnonzero(np.abs(1e3 * (1.30 + full[after] - (rail + step))) > 10)
    return 1e9 * (times[after][outside[-1] + 1] - step_at)


@pytest.mark.parametrize("ratio, latency", [(16, 267.5), (32, 507.5)])
def test_step_at_800_ns_settles_with_the_filter_alone(ratio, latency):
    # at 16 the word read at 1067.5 ns is the first within 10 mV (0.7 mV, the one before 32.6 mV)
    assert ideal_latency_ns(ratio, 800e-9) == pytest.approx(latency)
    assert droop.latency_ns(kd1s.Loop(), ratio, phases=1) == pytest.approx(latency)


def test_latency_is_the_longest_over_the_step_phases_in_either_order():
    # steps at 800, 820, 840 and 860 ns take 267.5, 247.5, 227.5 and 287.5 ns
    loop = kd1s.Loop()
    assert droop.latency_ns(loop, 16, phases=4) == pytest.approx(287.5)
    assert droop.latency_ns(loop, 16, step_at=860e-9, phases=4) == pytest.approx(287.5)
    for step_at in (800e-9, 820e-9, 840e-9, 860e-9):
        assert droop.latency_ns(loop, 16, step_at=step_at, phases=1) == pytest.approx(ideal_latency_ns(16, step_at))


def test_rising_step_settles_as_the_falling_one():
    assert droop.latency_ns(kd1s.Loop(), 16, step=0.10, rail=1.70, phases=1) == pytest.approx(
        ideal_latency_ns(16, 800e-9, rail=1.70, step=0.10))


def test_ratio_8_has_no_latency_within_10_mv():
    # the word's own noise at 8 is about 10 mV rms on the nominal loop at 1.70 V
    with pytest.raises(droop.DroopError, match="no latency at 8"):
        droop.latency_ns(kd1s.Loop(), 8)


@pytest.mark.parametrize("arguments", [dict(ratio=12), dict(ratio=16.5), dict(ratio=True), dict(ratio="16"),
                                       dict(step=0.0), dict(step=float("nan")), dict(step="x"), dict(phases=0),
                                       dict(phases=2.5), dict(tolerance_mv=0.0), dict(ratio=32, step_at=700e-9)])
def test_garbled_arguments_fail(arguments):
    with pytest.raises(droop.DroopError):
        droop.latency_ns(kd1s.Loop(), **{"ratio": 16, **arguments})


def test_settled_from_takes_the_word_after_the_last_one_outside():
    times = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert droop.settled_from(times, [50.0, 12.0, 3.0, -10.5, 2.0]) == 5.0
    assert droop.settled_from(times, [50.0, -12.0, 3.0, 10.0, 2.0]) == 3.0
    assert droop.settled_from(times, [1.0, 2.0, 3.0, 4.0, 5.0]) == 1.0


@pytest.mark.parametrize("times, errors", [([1.0, 2.0], [50.0, 11.0]), ([1.0, 2.0], [1.0]), ([], []),
                                           ([1.0, 2.0], [1.0, float("nan")]), ([2.0, 1.0], [50.0, 1.0])])
def test_settled_from_with_no_settled_end_or_garbled_words_fails(times, errors):
    with pytest.raises(droop.DroopError):
        droop.settled_from(times, errors)


def test_existing_droop_words_are_unchanged_by_the_ratio():
    assert sinc3.RATIO == 16
    assert droop.read_time(0, 72) == pytest.approx((72 + 16) * T + droop.READ_AFTER)
