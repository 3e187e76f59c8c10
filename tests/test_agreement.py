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


import bitmean  # noqa: E402
import path_balance  # noqa: E402

RAILS = (1.65, 1.80, 1.95)


def model_decisions(loop, rails=RAILS, samples=200, settle=40):
    """The model's bits and out2 read ahead of each sample, as the transistor runs give them."""
    decisions = {}
    for rail in rails:
        sampled = []
        bits, _, _ = kd1s.simulate(loop, rail, settle + samples, sampled=sampled, ahead=agreement.READ_AHEAD)
        decisions[rail] = (bits[settle:], np.array(sampled[settle:settle + samples]))
    return decisions


def ramp_decisions(offsets, step=0.5e-3):
    """Every path sees out2 on a fine ramp and decides 1 above its own threshold."""
    levels = np.repeat(np.arange(-0.05, 0.05, step), kd1s.PATHS) + 0.1 * step
    thresholds = np.tile(offsets, len(levels) // kd1s.PATHS)
    return {1.80: ((levels > thresholds).astype(int), levels)}


def test_ideal_loop_at_half_scale_has_no_spread():
    loop = kd1s.Loop()
    rail = kd1s.ideal_rail(loop, 0.5)
    decisions = model_decisions(loop, rails=(rail,), settle=200)
    bits = decisions[rail][0]
    # every path decides one way, so each interval is open on one side
    assert [bits[path::4].mean() for path in range(4)] in ([0, 1, 1, 0], [1, 1, 0, 0], [1, 0, 0, 1], [0, 0, 1, 1])
    relative, misread = path_balance.thresholds(decisions)
    assert path_balance.spread(relative) == 0 and misread == [0, 0, 0, 0]


def test_pattern_by_hand_has_no_spread():
    bits = np.array([1, 1, 0, 0] * 50)
    levels = np.where(bits == 1, 0.012, -0.004) + 1e-4 * np.arange(200) % 3e-4
    relative, _ = path_balance.thresholds({1.80: (bits, levels)})
    assert np.all(relative == 0)


def test_offset_on_two_paths_fails():
    base = blocks.loop_from_figures(FIGURES, noise=False)
    for offsets in ([0, 0, 20e-3, 20e-3], [20e-3, 20e-3, 0, 0]):
        relative, _ = path_balance.thresholds(model_decisions(base.with_values(comparator_offset=np.array(offsets))))
        assert path_balance.spread(relative) == pytest.approx(10e-3, abs=1.5e-3)
        assert np.all(np.sign(relative) == np.where(np.array(offsets) > 0, 1, -1))


def test_model_without_offset_passes():
    relative, _ = path_balance.thresholds(model_decisions(blocks.loop_from_figures(FIGURES, noise=False)))
    assert path_balance.spread(relative) < 1e-3


def test_unequal_offsets_in_both_orders():
    for offsets, worst in (([0, 8e-3, 0, -4e-3], 1), ([-4e-3, 0, 8e-3, 0], 2), ([0, 4e-3, 0, -8e-3], 3)):
        relative, misread = path_balance.thresholds(ramp_decisions(offsets))
        known = np.array(offsets) - np.mean(offsets)
        assert relative == pytest.approx(known, abs=0.6e-3)
        assert path_balance.spread(relative) == pytest.approx(7e-3, abs=0.6e-3)
        assert int(np.argmax(np.abs(relative))) == worst and misread == [0, 0, 0, 0]


def test_inverted_sign_fails():
    decisions = model_decisions(blocks.loop_from_figures(FIGURES, noise=False))
    with pytest.raises(BenchError, match="inverted"):
        path_balance.thresholds({rail: (1 - bits, levels) for rail, (bits, levels) in decisions.items()})
    with pytest.raises(BenchError, match="inverted"):
        path_balance.thresholds({rail: (bits, -levels) for rail, (bits, levels) in decisions.items()})
    flipped = {}
    for rail, (bits, levels) in decisions.items():
        bits = bits.copy()
        bits[2::4] ^= 1
        flipped[rail] = (bits, levels)
    with pytest.raises(BenchError, match="path 2"):
        path_balance.thresholds(flipped)


def test_decisions_that_cannot_be_judged_fail():
    levels = np.linspace(-0.05, 0.05, 200)
    with pytest.raises(BenchError, match="sign"):
        path_balance.thresholds({1.80: (np.ones(200, dtype=int), levels)})
    with pytest.raises(BenchError, match="fewer"):
        path_balance.thresholds({1.80: ((levels[:40] > 0).astype(int), levels[:40])})
    with pytest.raises(BenchError, match="pair"):
        path_balance.thresholds({1.80: ((levels > 0).astype(int), levels[:-1])})
    with pytest.raises(BenchError, match="neither"):
        path_balance.thresholds({1.80: (2 * (levels > 0), levels)})
    with pytest.raises(BenchError, match="number"):
        path_balance.thresholds({1.80: ((levels > 0).astype(int), np.where(levels > 0.04, np.nan, levels))})
    with pytest.raises(BenchError):
        path_balance.thresholds({})


def test_bit_means_per_path_and_pooled():
    pooled, means = path_balance.bit_means({1.65: (np.array([1, 0, 0, 0] * 30), None),
                                            1.95: (np.array([1, 1, 1, 0] * 10), None)})
    assert means[1.65] == [1, 0, 0, 0] and means[1.95] == [1, 1, 1, 0]
    assert pooled == pytest.approx([1, 0.25, 0.25, 0])


# a square wave of 16 ones and 16 zeros, on the word boundaries, gives words of
# 816 + 560 = 1376 and 4096 - 1376 = 2720 in turn, so 672 / 4096 V about their mean
SQUARE = np.tile(np.repeat([1, 0], 16), 8)
SQUARE_RMS_MV = 1e3 * 672 / 4096


def test_word_rms_of_a_square_wave():
    assert path_balance.word_rms_mv(SQUARE) == pytest.approx(SQUARE_RMS_MV, rel=1e-9)
    # a period of four leaves every filled word the same
    assert path_balance.word_rms_mv(np.tile([1, 0, 0, 0], 64)) == 0


def test_word_rms_pools_the_rails_mean_squares():
    words = {rail: path_balance.word_rms_mv(bits) for rail, bits in
             zip(RAILS, (SQUARE, np.tile([1, 0, 0, 0], 64), SQUARE))}
    # the mean of the rms (109 mV) or the rms of every word about one mean (178 mV) would miss
    assert path_balance.pooled_rms(words.values()) == pytest.approx(SQUARE_RMS_MV * np.sqrt(2 / 3), rel=0.1)


def test_word_rms_of_a_short_or_garbled_run_fails():
    with pytest.raises(BenchError, match="filled words"):
        path_balance.word_rms_mv(SQUARE[:150])
    with pytest.raises(BenchError):
        path_balance.word_rms_mv(2 * SQUARE)
    with pytest.raises(BenchError):
        path_balance.pooled_rms([])
    with pytest.raises(BenchError):
        path_balance.pooled_rms([1.0, np.nan])


def test_model_word_rms_settles_over_enough_samples():
    assert path_balance.MODEL_SAMPLES >= 4000 and path_balance.MODEL_SETTLE % kd1s.PATHS == 0
    # the ideal loop's period-four pattern at half scale leaves the word still
    loop = kd1s.Loop()
    assert path_balance.model_word_rms_mv(loop, kd1s.ideal_rail(loop, 0.5), samples=400) == 0


def bits_table(path, bits, rail, vdd=1.8):
    """A dc_track bits.txt, one row 2.5 ns after each clk200 edge."""
    rows = len(bits)
    time = np.arange(rows) * kd1s.PERIOD + 2.5e-9
    columns = {"vrail": np.full(rows, rail), "vdda": np.full(rows, vdd)}
    for lane in range(4):
        columns[f"ck{lane}"] = np.where(np.arange(rows) % 4 == lane, vdd, 0.0)
        columns[f"b{lane}"] = vdd * np.asarray(bits, dtype=float)
    np.savetxt(path, np.column_stack([part for name in bitmean.COLUMNS for part in (time, columns[name])]))


def model_runs(folder, loop):
    """Run folders whose bits and out2 are the model's own, at the three rails."""
    runs = {}
    for rail, (bits, levels) in model_decisions(loop).items():
        run = folder / f"dc_track_{rail:.2f}"
        run.mkdir()
        bits_table(run / "bits.txt", bits, rail)
        instants = np.arange(len(bits)) * kd1s.PERIOD
        replay_table(run / "replay.txt", bits, lambda time: np.interp(time, instants, levels + loop.vcm), step=0.1e-9)
        runs[rail] = str(run)
    return runs


def measured_errors(runs):
    return {rail: agreement.transistor_error_mv(run) for rail, run in runs.items()}


def test_compare_prints_the_paths_and_the_words(tmp_path):
    offset = blocks.loop_from_figures(FIGURES, noise=False).with_values(comparator_offset=np.array([0, 0, 0.02, 0.02]))
    runs = model_runs(tmp_path, offset)
    measured = measured_errors(runs)
    result = agreement.compare(FIGURES, runs, measured)
    assert result["threshold_spread_mv"] == pytest.approx(10, abs=1.5)
    assert result["threshold2_mv"] > 0 and result["threshold0_mv"] < 0
    # paths 2 and 3 decide 20 mV above paths 0 and 1, and each threshold lies in its own band
    for path in range(4):
        assert result[f"band{path}_low_mv"] <= result[f"band{path}_high_mv"]
    assert result["band2_low_mv"] - result["band0_high_mv"] == pytest.approx(20, abs=3)
    assert result["bitmean0"] == pytest.approx(np.mean([result[f"bitmean0_{label}"] for label in ("1v65", "1v80", "1v95")]))
    squares = [result[f"word_rms_{label}_mv"] ** 2 for label in ("1v65", "1v80", "1v95")]
    assert result["word_rms_mv"] == pytest.approx(np.sqrt(np.mean(squares)))
    assert result["word_ratio"] == pytest.approx(result["word_rms_mv"] / result["model_word_rms_mv"])

    os.remove(os.path.join(runs[1.80], "replay.txt"))
    with pytest.raises(BenchError, match="missing"):
        agreement.compare(FIGURES, runs, measured)
    with open(os.path.join(runs[1.80], "replay.txt"), "w") as handle:
        handle.write(open(os.path.join(ROOT, "tests", "cases", "replay_garbled.txt")).read())
    with pytest.raises(BenchError, match="garbled"):
        agreement.compare(FIGURES, runs, measured)


def power_runs(folder, errors_mv, power="3.2300", s_means_mv=(0.0, 0.0, 0.0)):
    """Run folders whose bit means sit errors_mv off their rails, with the 1.80 V run's power in its log."""
    runs = {}
    for rail, error, s_mean in zip(agreement.RAILS, errors_mv, s_means_mv):
        run = folder / f"dc_track_{rail:.2f}"
        run.mkdir()
        x = (rail + 1e-3 * error - bitmean.OFFSET) / bitmean.FULL_SCALE
        count = 4000
        bits = (np.floor((np.arange(count) + 1) * x) - np.floor(np.arange(count) * x)).astype(int)
        bits_table(run / "bits.txt", bits, rail)
        (run / "dc_track.log").write_text(f"reltol 1e-3\nvdda_mw = {power}\n")
        s_table(run / "s.txt", lambda time, level=s_mean: 0.9 + 1e-3 * level + 0.01 * np.sin(2 * np.pi * time / 5e-9))
        runs[rail] = str(run)
    return runs


@pytest.mark.parametrize("errors_mv, worst", [((1.0, -6.0, 3.0), 6.0), ((-3.0, 6.0, -1.0), 6.0), ((2.0, 0.5, -0.25), 2.0)])
def test_transistor_figures_take_the_largest_magnitude(tmp_path, errors_mv, worst):
    printed, measured = agreement.transistor_figures(power_runs(tmp_path, errors_mv))
    assert printed["transistor_error_mv"] == pytest.approx(worst, abs=0.1)
    assert printed["transistor_error_1v80_mv"] == pytest.approx(errors_mv[1], abs=0.1)
    assert printed["vdda_mw"] == pytest.approx(3.23)
    assert measured[1.95][0] == pytest.approx(errors_mv[2], abs=0.1)


def test_transistor_figures_need_the_power_run(tmp_path):
    runs = power_runs(tmp_path, (0.0, 0.0, 0.0))
    os.remove(os.path.join(runs[1.80], "dc_track.log"))
    with pytest.raises((BenchError, OSError)):
        agreement.transistor_figures(runs)
    with pytest.raises(BenchError, match="1.80"):
        agreement.transistor_figures({1.65: runs[1.65], 1.95: runs[1.95]})
    (tmp_path / "dc_track_1.80" / "dc_track.log").write_text("vdda_mw = three\n")
    with pytest.raises(BenchError):
        agreement.transistor_figures(runs)


@pytest.mark.parametrize("s_means_mv, shift", [((0.30, 0.25, 0.21), 0.05), ((0.21, 0.25, 0.30), 0.05),
                                               ((-0.1, 0.1, 0.0), 0.2), ((0.2, 0.0, 0.2), 0.2)])
def test_s_shift_is_the_largest_move_from_the_middle_rail(tmp_path, s_means_mv, shift):
    printed, _ = agreement.transistor_figures(power_runs(tmp_path, (0.0, 0.0, 0.0), s_means_mv=s_means_mv))
    assert printed["s_shift_mv"] == pytest.approx(shift)
    assert printed["s_mean_1v65_mv"] == pytest.approx(s_means_mv[0])
    assert printed["s_mean_1v95_mv"] == pytest.approx(s_means_mv[2])


def s_table(path, level, start=123.5e-9, samples=200, step=50e-12):
    """A wrdata table of S and VCM over samples of 5 ns, S given as a function of time."""
    time = start + step * np.arange(int(samples * 5e-9 / step) + 1)
    rows = np.column_stack([time, level(time), time, np.full(len(time), 0.9)])
    np.savetxt(path, rows)


def test_s_mean_of_a_known_level(tmp_path):
    s_table(tmp_path / "s.txt", lambda time: 0.9 + 0.25e-3 + 0.02 * np.sign(np.sin(2 * np.pi * time / 5e-9)))
    assert agreement.s_mean_mv(str(tmp_path / "s.txt")) == pytest.approx(0.25, abs=0.01)
    s_table(tmp_path / "s.txt", lambda time: 0.9 - 0.5e-3 + 0.0 * time)
    assert agreement.s_mean_mv(str(tmp_path / "s.txt")) == pytest.approx(-0.5, abs=1e-6)


def test_s_mean_weighs_the_record_ends_least(tmp_path):
    # 2 mV over the first tenth of the record moves a plain mean by 0.2 mV and the weighted one by far less
    s_table(tmp_path / "s.txt", lambda time: 0.9 + 2e-3 * (time < 123.5e-9 + 100e-9))
    assert abs(agreement.s_mean_mv(str(tmp_path / "s.txt"))) < 0.02


def test_s_mean_of_a_missing_short_or_garbled_table_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        agreement.s_mean_mv(str(tmp_path / "s.txt"))
    s_table(tmp_path / "s.txt", lambda time: 0.9 + 0.0 * time, samples=20)
    with pytest.raises(BenchError, match="fewer"):
        agreement.s_mean_mv(str(tmp_path / "s.txt"))
    (tmp_path / "s.txt").write_text("1e-9 0.9 1e-9\n2e-9 0.9 2e-9 0.9\n")
    with pytest.raises(BenchError):
        agreement.s_mean_mv(str(tmp_path / "s.txt"))


def test_s_shift_needs_every_run_to_write_s(tmp_path):
    runs = power_runs(tmp_path, (0.0, 0.0, 0.0))
    os.remove(tmp_path / "dc_track_1.95" / "s.txt")
    with pytest.raises(BenchError, match="missing"):
        agreement.transistor_figures(runs)
    with pytest.raises(BenchError, match="beside"):
        agreement.s_mean_figures({1.80: runs[1.80]})


class FinishedRun:
    def __init__(self, folder):
        self.folder, self.name = folder, "dc_track"


def test_transistor_figures_print_when_the_model_side_fails(tmp_path, monkeypatch, capsys):
    runs = power_runs(tmp_path, (1.0, -2.0, 0.5))
    monkeypatch.setattr(agreement.decks, "signoff_files", lambda: (str(tmp_path), "header", "netlist"))
    monkeypatch.setattr(agreement.bank_code, "bench_code", lambda: 13)
    monkeypatch.setattr(agreement, "start_transistor_run", lambda folder, header, netlist, rail, parameters:
                        FinishedRun(runs[rail]))
    monkeypatch.setattr(agreement.decks, "finish_all", lambda processes: [])

    def failing(*arguments, **keywords):
        raise blocks.FigureError("the loop deck printed no pm1_deg")

    monkeypatch.setattr(agreement.model_bench, "block_simulations", failing)
    assert agreement.main() == 0
    captured = capsys.readouterr()
    assert "transistor_error_mv = 1.99" in captured.out and "vdda_mw = 3.2300" in captured.out
    assert "delta_mv" not in captured.out and "pm1_deg" in captured.err

    # a whole-modulator run that fails leaves no figure at all
    def broken(processes):
        raise BenchError("ngspice exited with 1 on dc_track.sp")

    monkeypatch.setattr(agreement.decks, "finish_all", broken)
    assert agreement.main() == 1
    assert "transistor_error_mv" not in capsys.readouterr().out


def test_mean_threshold_of_a_shifted_ramp():
    # every path 20 mV above VCM, then unequal offsets about +5 mV in both orders
    assert path_balance.mean_threshold(ramp_decisions([20e-3] * 4)) == pytest.approx(20e-3, abs=0.6e-3)
    for offsets in ([5e-3, 13e-3, 5e-3, -3e-3], [-3e-3, 5e-3, 13e-3, 5e-3]):
        assert path_balance.mean_threshold(ramp_decisions(offsets)) == pytest.approx(5e-3, abs=0.6e-3)
    assert path_balance.mean_threshold(ramp_decisions([-20e-3] * 4)) == pytest.approx(-20e-3, abs=0.6e-3)


def test_mean_threshold_needs_both_decisions_on_every_path():
    decisions = ramp_decisions([0.0] * 4)
    bits, levels = decisions[1.80]
    bits = bits.copy()
    bits[3::4] = 1
    with pytest.raises(BenchError, match="path 3"):
        path_balance.mean_threshold({1.80: (bits, levels)})
    with pytest.raises(BenchError):
        path_balance.mean_threshold({1.80: (bits[:-1], levels)})
