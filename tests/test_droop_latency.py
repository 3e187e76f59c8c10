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


# the eight-path variant at ratio 16: words of 16 samples of 2.5 ns, registered a frame later
# through the retiming flops
EIGHT = droop.EIGHT_PATHS
T8 = 2.5e-9


def eight_path_loop():
    return kd1s.nominal(8, T8)


def reference_words8(loop, step_at, start, rail=1.80, step=-0.10):
    """Read times and errors of the first five words from 1.5 us after the step, by the decimator's own sums."""
    samples = start + 16 * 120
    middle = (np.arange(samples + 16) + 0.5) * T8
    bits, _, _ = kd1s.simulate(loop, rail + step * np.clip((middle - step_at) / 50e-9, 0, 1), samples)
    box = np.ones(16)
    taps = np.convolve(np.convolve(box, box), box)
    times, errors = [], []
    for last in range(15, samples - start, 16):
        # clk50 at 8.75 ns into the frame after the retimed frame, the word latched a frame later, read 10 ns on
        read = (start + last + 1) * T8 + 8.75e-9 + 20e-9 + 10e-9
        if read >= step_at + 1.5e-6 and len(errors) < 5:
            recent = bits[start:][last::-1][:46]
            times.append(read)
            errors.append(1e3 * (1.30 + np.dot(taps[:len(recent)], recent) / 4096 - (rail + step)))
    return np.array(times), np.array(errors)


def test_eight_path_timing():
    assert (EIGHT.paths, EIGHT.period, EIGHT.ratio) == (8, T8, 16)
    assert EIGHT.frame == pytest.approx(20e-9)
    assert EIGHT.read_after == pytest.approx(38.75e-9)
    assert droop.FOUR_PATHS.read_after == pytest.approx(droop.READ_AFTER) == pytest.approx(27.5e-9)
    assert droop.read_time(0, 144, EIGHT) == pytest.approx((144 + 16) * T8 + 38.75e-9)


@pytest.mark.parametrize("arguments", [(6, T8), (8, 0.0), (8, T8, 12), (8, T8, 16, 2)])
def test_timing_of_no_core_fails(arguments):
    with pytest.raises(droop.DroopError):
        droop.Timing(*arguments)


def test_eight_path_words_follow_the_decimator():
    loop = eight_path_loop()
    for step_at in (781e-9, 800e-9, 819e-9):
        times, errors = droop.word_errors_mv(loop, step_at, 144, timing=EIGHT)
        expected_times, expected = reference_words8(loop, step_at, 144)
        assert times == pytest.approx(expected_times, abs=1e-15)
        assert errors == pytest.approx(expected, abs=1e-9)
        assert np.all(np.diff(times) == pytest.approx(40e-9))


def test_eight_path_loop_read_with_the_four_path_timing_fails():
    with pytest.raises(droop.DroopError, match="8 paths"):
        droop.word_errors_mv(eight_path_loop(), 800e-9, 144)
    with pytest.raises(droop.DroopError, match="4 paths"):
        droop.word_errors_mv(kd1s.Loop(), 800e-9, 72, timing=EIGHT)


def test_eight_path_words_start_at_a_frame():
    with pytest.raises(droop.DroopError):
        droop.word_errors_mv(eight_path_loop(), 800e-9, 140, timing=EIGHT)


def test_eight_path_worst_is_found_in_either_order():
    loop = eight_path_loop()
    steps = 800e-9 + 1e-9 * np.arange(-20, 20)
    seeds = list(range(1, 41))
    worst, step_at, first = droop.worst_error(loop, steps, 144, seeds, EIGHT)
    assert (worst, step_at, first) == droop.worst_error(loop, steps[::-1], 144, seeds[::-1], EIGHT)
    assert step_at in steps
    assert step_at + 1.5e-6 <= first < step_at + 1.5e-6 + 40e-9
    errors = np.concatenate([droop.word_errors_mv(loop, step, 144, timing=EIGHT)[1] for step in steps])
    assert np.abs(errors).max() == pytest.approx(worst)


@pytest.mark.parametrize("sign", [1, -1])
def test_eight_path_offset_of_5_mv_shows_as_5_mv(sign):
    loop = eight_path_loop()
    conductance = 1 / loop.rin + 1 / loop.roff + sum(1 / loop.rf(path) for path in range(8))
    offset = loop.with_values(s_offset=sign * 5e-3 / (conductance * loop.rin))
    steps = 800e-9 + 2e-9 * np.arange(-10, 10)
    clean = np.concatenate([droop.word_errors_mv(loop, step, 144, timing=EIGHT)[1] for step in steps])
    shifted = np.concatenate([droop.word_errors_mv(offset, step, 144, timing=EIGHT)[1] for step in steps])
    assert abs(shifted.mean() - clean.mean()) == pytest.approx(5.0, abs=0.5)


def test_eight_path_samples_simulated_for_one_step():
    # word 47 is read at 2318.75 ns, the first from 2.3 us, so 144 + 16 x 52 samples
    assert droop.simulated_samples(800e-9, 144, timing=EIGHT) == 144 + 16 * 52
    times, _ = droop.word_errors_mv(eight_path_loop(), 800e-9, 144, timing=EIGHT)
    assert droop.read_time(47, 144, EIGHT) == pytest.approx(times[0]) == pytest.approx(2318.75e-9)


def test_eight_path_deck_frame_counts_the_retimed_frame():
    # clk50 at 8.6 + 8.75 ns into the frame; the first edge after 100.05 ns at 117.35 ns, tuned 14 edges on
    # at 397.35 ns registers the frame that started 28.75 ns earlier, at 368.6 ns, sample 144 from 8.6 ns
    assert droop.deck_frame(8.6e-9, 100.05e-9, 14, EIGHT) == (pytest.approx(8.6e-9), 144)
    # four paths with no retiming: clk50 17.5 ns into the frame, tuned at 386.1 ns, the same frame at 5 ns
    assert droop.deck_frame(8.6e-9, 100.05e-9, 14)[1] == 72
    with pytest.raises(droop.DroopError):
        droop.deck_frame(20.5e-9, 100.05e-9, 14, EIGHT)


def ideal_latency8_ns(step_at, rail=1.80, step=-0.10):
    samples = 16 * 120
    middle = (np.arange(samples) + 0.5) * T8
    level = rail + step * np.clip((middle - step_at) / 50e-9, 0, 1) - 1.30
    box = np.ones(16)
    full = np.convolve(np.convolve(np.convolve(level, box), box), box)[15:samples:16] / 16 ** 3
    times = 16 * (np.arange(len(full)) + 1) * T8 + 38.75e-9
    after = times > step_at
    outside = np.flatnonzero(np.abs(1e3 * (1.30 + full[after] - (rail + step))) > 10)
    return 1e9 * (times[after][outside[-1] + 1] - step_at)


def test_eight_path_latency_follows_the_filter_alone():
    # twice as fast as the four-path words at 16: 40 ns words, and the filter's 115 ns span
    latency = ideal_latency8_ns(800e-9)
    assert latency < 0.6 * ideal_latency_ns(16, 800e-9)
    assert droop.latency_ns(eight_path_loop(), 16, phases=1, timing=EIGHT) == pytest.approx(latency)
