import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import blocks  # noqa: E402
import eight_path  # noqa: E402
import kd1s  # noqa: E402
from test_model import FIGURES, second_order_bits  # noqa: E402


def ideal(paths, period):
    """The ideal loop of the discrete-time second-order modulator, R2 C1 = 1.5 T, window on the edge."""
    base = kd1s.nominal(paths, period)
    return base.with_values(r2=1.5 * period / base.c1, r4=0.0, clead1=0.0, clead2=0.0,
                            sample_delay=np.zeros(paths), window_open=np.zeros(paths),
                            window_width=np.full(paths, period), depth=np.ones((paths, 2)))


def test_four_paths_at_5_ns_stay_the_default():
    loop = kd1s.Loop()
    assert (loop.paths, loop.period) == (4, 5e-9)
    assert (kd1s.PATHS, kd1s.PERIOD, kd1s.FRAME) == (4, 5e-9, 20e-9)
    assert blocks.loop_from_figures(FIGURES).paths == 4
    # figures of the model before it took its paths as a parameter, on the same block figures
    sndr, out1, out2 = kd1s.tone_sndr(blocks.loop_from_figures(FIGURES), samples=1 << 13)
    assert sndr == pytest.approx(54.499205553807776, rel=1e-12)
    assert out2 == pytest.approx([-0.05965362079235083, 0.07399532701601161], rel=1e-12)
    assert blocks.dc_error_mv(FIGURES, 1.65, samples=2048) == pytest.approx(-4.23627095586232, rel=1e-12)


def test_eight_paths_at_half_the_period_are_the_four_path_loop_in_half_the_time():
    # every time constant halves with the period, so each sample sees the same loop
    samples = 4096
    rail = 1.8 + 0.2 * np.sin(2 * np.pi * 37 * (np.arange(samples + 16) + 0.5) / samples)
    four, _, four_out2 = kd1s.simulate(ideal(4, 5e-9), rail, samples)
    eight, _, eight_out2 = kd1s.simulate(ideal(8, 2.5e-9), rail, samples)
    assert np.array_equal(four, eight)
    assert eight_out2 == pytest.approx(four_out2, rel=1e-6)
    # a loop of eight paths at the four-path period runs twice as slow, so its bits part
    slow, _, _ = kd1s.simulate(ideal(8, 2.5e-9).with_values(period=5e-9), rail, samples)
    assert not np.array_equal(four, slow)


def test_ideal_eight_path_loop_is_the_second_order_modulator_at_osr_128():
    loop = ideal(8, 2.5e-9)
    samples = 1 << 15
    signal_bin = round(200e3 * samples * loop.period)
    rail = 1.8 + 0.2 * np.sin(2 * np.pi * signal_bin / samples * (np.arange(samples + 16) + 0.5))
    known = kd1s.sndr_db(second_order_bits(rail, loop), samples // 256, signal_bin)
    assert known > 80
    bits = []
    at_128, _, _ = kd1s.tone_sndr(loop, samples=samples, frequency=200e3, osr=128, record=bits)
    assert at_128 == pytest.approx(known, abs=1.0)
    # the same record at OSR 64 gives the four-path loop's 67.6 dB of test_model
    assert kd1s.sndr_db(bits[0], samples // 128, signal_bin) == pytest.approx(67.6, abs=1.0)


def test_wrong_path_count_fails():
    with pytest.raises(kd1s.ModelError, match="sample_delay"):
        kd1s.Loop(paths=8)
    with pytest.raises(kd1s.ModelError, match="lag holds 4"):
        kd1s.nominal(8, 2.5e-9).with_values(lag=np.zeros(4))
    with pytest.raises(kd1s.ModelError, match="paths"):
        kd1s.nominal(4, 0.0)
    with pytest.raises(kd1s.ModelError):
        eight_path.eight_path_loop(kd1s.nominal(8, 2.5e-9), 0.5)


def test_a_decision_after_the_clock_falls_is_lost():
    loop = kd1s.nominal(8, 2.5e-9).with_values(decision_delay=np.full((8, 2), 0.6e-9))
    free, _, _ = kd1s.simulate(loop, 1.9, 2000)
    assert np.array_equal(free, kd1s.simulate(loop.with_values(clock_high=0.7e-9), 1.9, 2000)[0])
    # every decision lands after the clock falls, so the latches never leave their first bit
    lost, _, _ = kd1s.simulate(loop.with_values(clock_high=0.5e-9), 1.9, 2000)
    assert not lost.any() and free.mean() == pytest.approx(0.6, abs=0.02)


def test_variant_loop_from_four_paths():
    four = blocks.loop_from_figures(FIGURES, noise=False)
    half = eight_path.eight_path_loop(four, 0.5)
    whole = eight_path.eight_path_loop(four, 1.0)
    assert (half.paths, half.period, half.clock_high) == (8, 2.5e-9, 1.25e-9)
    assert half.c1 == pytest.approx(0.5 * four.c1) and half.clead2 == pytest.approx(0.5 * four.clead2)
    assert half.r2 == four.r2 and half.cs1 == four.cs1 and half.cmid2 == four.cmid2
    assert half.amplifier1.poles == pytest.approx([2 * pole for pole in four.amplifier1.poles])
    assert half.amplifier2.zeros == pytest.approx([2 * zero for zero in four.amplifier2.zeros])
    for k in range(4):
        for name in ("depth", "rf_error", "lag", "sample_delay", "decision_delay", "regeneration"):
            assert np.array_equal(getattr(half, name)[k], getattr(four, name)[k])
            assert np.array_equal(getattr(half, name)[k + 4], getattr(four, name)[k])
    assert half.window_width == pytest.approx(np.tile(0.5 * four.window_width, 2))
    # the charge's centre keeps its offset from a gapless window's: 3.0 + 5.74 / 2 - 5 ns in the figures
    centre = half.window_open + 0.5 * half.window_width + half.lag
    assert centre[:4] == pytest.approx(1e-9 * (1.25 + 1.25 + 0.87 + np.array(
        [FIGURES[f"lag{k}_ns"] for k in range(4)])))
    assert whole.window_open - half.window_open == pytest.approx(np.full(8, 1.25e-9))
    # the same charge a window as the four-path loop, over the period
    assert half.drive(5, 1) * half.window_width[5] == pytest.approx(0.5 * four.drive(1, 1) * four.window_width[1])


def test_alternating_windows_move_the_charge_by_two_percent():
    loop = eight_path.eight_path_loop(blocks.loop_from_figures(FIGURES, noise=False), 1.0)
    skewed = eight_path.alternating(loop)
    charge = skewed.depth / loop.depth
    assert charge[0::2] == pytest.approx(np.full((4, 2), 1 - 0.02 / loop.depth[0, 0]), rel=1e-3)
    assert charge[1::2] == pytest.approx(np.full((4, 2), 1 + 0.02 / loop.depth[0, 0]), rel=1e-3)
    assert skewed.depth.sum() == pytest.approx(loop.depth.sum())
    # odd samples come late, and even windows open late on the falling edge
    assert skewed.sample_delay - loop.sample_delay == pytest.approx(np.tile([0.0, 0.05e-9], 4))
    assert skewed.window_open - loop.window_open == pytest.approx(np.tile([0.05e-9, 0.0], 4))
    assert eight_path.alternating(loop, 0.0).depth == pytest.approx(loop.depth)


@pytest.mark.parametrize("order", [1, -1])
def test_best_zeros_within_the_swing(order):
    rows = [((1.6, 1.0, 0.48), 70.0, 0.30, 0.10), ((1.8, 1.2, 0.48), 72.5, 0.31, 0.12),
            ((2.0, 1.4, 0.48), 74.0, 0.36, 0.12), ((2.0, 1.0, 0.48), 71.0, 0.20, 0.40)][::order]
    assert eight_path.best(rows)[0] == (1.8, 1.2, 0.48)
    over = [row for row in rows if row[2] > 0.35 or row[3] > 0.35]
    assert eight_path.best(over)[0] == (2.0, 1.4, 0.48)
    with pytest.raises(kd1s.ModelError):
        eight_path.best([])


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in FIGURES.items() if name != "charge2"))
    assert eight_path.main([str(log)] * 3) == 1
    assert "charge2" in capsys.readouterr().err
    log.write_text("".join(f"{name} = {value}\n" for name, value in FIGURES.items()))
    assert eight_path.main([str(log)] * 3 + ["--noise-uv", "90,95"]) == 1
    assert eight_path.main([str(log)] * 3 + ["--noise-uv", "90,x,97"]) == 1
    assert eight_path.main([str(log), str(log), str(tmp_path / "none.log")]) == 1


def test_set_up_from_the_decision_law():
    loop = kd1s.nominal(8, 2.5e-9).with_values(sample_delay=np.full(8, 0.2e-9),
                                                decision_delay=np.tile([0.30e-9, 0.40e-9], (8, 1)),
                                                regeneration=np.full(8, 30e-12))
    loop.decision_delay[5, 1] = 0.45e-9
    edge, window = eight_path.set_up_ns(loop, 0.5)
    # the slowest is path 5's bit 1 at 1 mV: 0.2 + 0.45 + 0.03 ln 100 ns
    slowest = 0.2 + 0.45 + 0.03 * np.log(100)
    assert edge == pytest.approx(1.25 - slowest, abs=1e-6)
    assert window == pytest.approx(1e9 * loop.window_open[5] - slowest, abs=1e-6)
    assert eight_path.set_up_ns(loop, 1.0)[0] == pytest.approx(2.5 - slowest, abs=1e-6)


def test_corner_figures_at_both_osrs(monkeypatch):
    monkeypatch.setattr(eight_path, "SAMPLES", 1 << 14)
    monkeypatch.setattr(eight_path, "SWING_SAMPLES", 500)
    loop = ideal(8, 2.5e-9)
    figures = eight_path.corner_figures(loop, 80.0)
    assert figures["sqnr_osr64_db"] == pytest.approx(kd1s.tone_sndr(loop, samples=1 << 14, osr=64)[0], abs=1e-9)
    assert figures["sqnr_osr128_db"] == pytest.approx(kd1s.tone_sndr(loop, samples=1 << 14, osr=128)[0], abs=1e-9)
    assert figures["sqnr_osr128_db"] > figures["sqnr_osr64_db"] + 8
    # 80 uV in the 1.56 MHz band against the 141 mV rms tone bounds OSR 128 near 65 dB, and twice the band is 3 dB worse
    assert figures["sndr_osr128_db"] == pytest.approx(64.9, abs=1.5)
    assert figures["sndr_osr64_db"] < figures["sqnr_osr64_db"]
    _, out1, out2 = kd1s.simulate(loop, 2.10, 500)
    assert figures["out1_swing_v"] == pytest.approx(max(map(abs, out1)))
    assert figures["out2_swing_v"] == pytest.approx(max(map(abs, out2)))


def test_own_zeros_scale_every_corner_as_the_drawn_values():
    first = kd1s.nominal(8, 2.5e-9)
    other = first.with_values(c1=1.1 * first.c1, c2=0.9 * first.c2)
    chosen = eight_path.scaled(first, first, (2.0, 1.2, 0.25, 0.48))
    assert chosen.r2 * chosen.c1 == pytest.approx(2.0 * 2.5e-9)
    assert chosen.r4 * chosen.c2 == pytest.approx(1.2 * 2.5e-9)
    assert chosen.r4 * chosen.clead2 == pytest.approx(0.48e-9)
    assert chosen.r2 * chosen.clead1 == pytest.approx(0.25e-9)
    # each lead follows its own figure, not the other's
    longer = eight_path.scaled(first, first, (2.0, 1.2, 0.50, 0.48))
    assert longer.r2 * longer.clead1 == pytest.approx(0.50e-9)
    assert longer.r4 * longer.clead2 == pytest.approx(0.48e-9)
    # another corner keeps its own residual products
    moved = eight_path.scaled(other, first, (2.0, 1.2, 0.25, 0.48))
    assert moved.r2 * moved.c1 == pytest.approx(1.1 * 2.0 * 2.5e-9)
    assert moved.r4 * moved.c2 == pytest.approx(0.9 * 1.2 * 2.5e-9)
    # and the larger zero gives the larger R2 in both orders
    assert eight_path.scaled(first, first, (2.4, 1.2, 0.25, 0.48)).r2 > chosen.r2 > eight_path.scaled(
        first, first, (1.6, 1.2, 0.25, 0.48)).r2


def test_own_logs_missing_fail(tmp_path):
    assert eight_path.main(["--own", str(tmp_path / "a"), str(tmp_path / "b"), str(tmp_path / "c")]) == 1


class InOrder:
    map = staticmethod(lambda function, arguments: [function(argument) for argument in arguments])


def fake_case(arguments):
    corner, zeros = arguments
    # SQNR grows with R2 C1, but out1 passes the swing limit above 2.1 T
    return 60 + 5 * zeros[0] - corner, 0.30 + max(0.0, zeros[0] - 2.1), 0.1


@pytest.mark.parametrize("order", [(1.8, 2.0, 2.4), (2.4, 2.0, 1.8)])
def test_sweep_takes_the_worst_corner_and_the_best_row_within_the_swing(order, capsys):
    grid = {"zero1": order, "zero2": (1.2,), "lead2": (0.97,)}
    zeros, worst, out1, _ = eight_path.swept(InOrder, fake_case, lambda zeros: [(0, zeros), (1.5, zeros)], grid)
    assert zeros == (2.0, 1.2, 0.97)
    assert worst == pytest.approx(68.5)
    assert out1 == pytest.approx(0.30)
    assert capsys.readouterr().out.count("worst") == 3
