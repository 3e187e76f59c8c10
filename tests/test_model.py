import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import kd1s  # noqa: E402

T = kd1s.PERIOD
SAMPLES = 1 << 15

# block figures of one corner, as the model bench prints them (extracted quantizer, tt_1v80_27c); the
# amplifiers are the fits to the loop deck with the holds on
FIGURES = {
    "unit_kohm": 3.33244, "r2_kohm": 3.30315, "c1_pf": 2.00345, "clead1_pf": 0.149645,
    "r3_kohm": 99.9601, "c2_pf": 0.502445, "r4_kohm": 7.00618, "clead2_pf": 0.206045,
    "d_vrefp": 0.958501, "d_vrefn": 0.972162, "s_offset_mv": 0.0059479, "noise_estimate_uv": 76.934,
    "amp1_gain_db": 46.6687, "amp1_poles": 4, "amp1_zeros": 3, "amp1_pole0_mhz": 0.832096,
    "amp1_pole1_mhz": 19.2807, "amp1_pole2_mhz": 530.685, "amp1_pole3_mhz": 530.685,
    "amp1_zero0_mhz": 8.01625, "amp1_zero1_mhz": 155.438, "amp1_zero2_mhz": -1966.43,
    "amp2_gain_db": 62.0661, "amp2_poles": 5, "amp2_zeros": 4, "amp2_pole0_mhz": 0.415691,
    "amp2_pole1_mhz": 2.92686, "amp2_pole2_mhz": 15.3936, "amp2_pole3_mhz": 528.717, "amp2_pole4_mhz": 528.707,
    "amp2_zero0_mhz": 1.12304, "amp2_zero1_mhz": 42.8108, "amp2_zero2_mhz": 236.425, "amp2_zero3_mhz": -1912.85,
}
for _path, (_charge, _rf, _lag) in enumerate([(0.965055, 1.00121, 0.490003), (0.965576, 1.0015, 0.45322),
                                              (0.965539, 1.00164, 0.443295), (0.965122, 1.00113, 0.434388)]):
    FIGURES.update({f"charge{_path}": _charge, f"rf{_path}": _rf, f"lag{_path}_ns": _lag,
                    f"start{_path}_ns": (14.2 + 5 * _path) % 20, f"width{_path}_ns": 5.74,
                    f"sample{_path}_ns": 0.3, f"open{_path}_ns": 3.0, f"delay{_path}_bit0_ns": 1.44,
                    f"delay{_path}_bit1_ns": 0.98, f"regeneration{_path}_ps": 95.0})


class SwappedFeedback(kd1s.Loop):
    def drive(self, path, bit):
        return super().drive(path, 1 - bit)


def second_order_bits(rail, loop):
    """The discrete-time loop with NTF (1 - z^-1)^2, y = L(z)(u - v), one bit."""
    u = (np.asarray(rail) - 1.8) / loop.rin * loop.rf(0) / (loop.vrefp - loop.vcm)
    bits = np.zeros(SAMPLES)
    y1 = y2 = w1 = w2 = 0.0
    for n in range(SAMPLES):
        y = 2 * y1 - y2 + 2 * w1 - w2
        v = 1.0 if y > 0 else -1.0
        bits[n] = 0.5 * (v + 1)
        y2, y1, w2, w1 = y1, y, w1, u[n] - v
    return bits


def test_ideal_loop_matches_the_second_order_modulator():
    # a continuous-time loop with NRZ feedback and L(s) = (1 + 1.5 sT)/(sT)^2 is exactly the
    # discrete-time loop with NTF (1 - z^-1)^2 (Schreier and Temes, Understanding Delta-Sigma
    # Data Converters, chapter on continuous-time modulators); with R2 C1 = 1.5 T, no R4, no
    # leads, the window on the sampling edge and one period wide, the model is that loop
    base = kd1s.Loop()
    loop = base.with_values(r2=1.5 * T / base.c1, r4=0.0, clead1=0.0, clead2=0.0,
                            sample_delay=np.zeros(4), window_open=np.zeros(4),
                            window_width=np.full(4, T), depth=np.ones((4, 2)))
    duration = SAMPLES * T
    signal_bin = round(100e3 * duration)
    rail = 1.8 + 0.2 * np.sin(2 * np.pi * signal_bin / duration * (np.arange(SAMPLES + 8) + 0.5) * T)
    known = kd1s.sndr_db(second_order_bits(rail, loop), SAMPLES // 128, signal_bin)
    assert known == pytest.approx(67.6, abs=0.1)
    sqnr, _, _ = kd1s.tone_sndr(loop, samples=SAMPLES)
    assert sqnr == pytest.approx(known, abs=1.0)


def test_nominal_loop_converts_by_its_law():
    loop = kd1s.Loop()
    for rail in (1.65, 1.95):
        assert abs(kd1s.dc_error_mv(loop, rail)) < 0.5
    assert kd1s.ideal_rail(loop, 0.5) == pytest.approx(1.80, abs=1e-6)


def test_path_error_lowers_the_sndr():
    loop = kd1s.Loop()
    clean, _, _ = kd1s.tone_sndr(loop, samples=SAMPLES)
    spread = loop.with_values(rf_error=np.array([0.004, -0.004, 0.004, -0.004]))
    worse, _, _ = kd1s.tone_sndr(spread, samples=SAMPLES)
    assert worse < clean - 3


def test_swapped_bit_polarity_fails():
    duration = SAMPLES * T
    signal_bin = round(100e3 * duration)
    wave = 0.2 * np.sin(2 * np.pi * signal_bin / duration * (np.arange(SAMPLES) + 0.5) * T)
    bits, _, _ = kd1s.simulate(kd1s.Loop(), 1.8 + wave, SAMPLES)
    assert kd1s.tone_gain(bits, wave) == pytest.approx(1.0, abs=0.02)
    assert kd1s.tone_gain(1 - bits, wave) == pytest.approx(-1.0, abs=0.02)
    with pytest.raises(kd1s.ModelError):
        kd1s.tone_sndr(SwappedFeedback(), samples=1 << 13)


def test_finite_amplifiers_approach_ideal_ones():
    loop = kd1s.Loop()
    near = loop.with_values(gain1=1e5, gbw1=1e12, gain2=1e5, gbw2=1e12)
    # the bits themselves part after a few hundred samples, as any two one-bit loops do
    _, ideal_out1, ideal_out2 = kd1s.simulate(loop, 2.0, 4000)
    _, near_out1, near_out2 = kd1s.simulate(near, 2.0, 4000)
    assert near_out1 == pytest.approx(ideal_out1, rel=0.08)
    assert near_out2 == pytest.approx(ideal_out2, rel=0.08)
    assert kd1s.dc_error_mv(near, 1.95) == pytest.approx(kd1s.dc_error_mv(loop, 1.95), abs=0.2)


def test_block_figures_give_the_corner_loop():
    loop = blocks.loop_from_figures(FIGURES)
    assert loop.r2 * loop.c1 == pytest.approx(3.30315e3 * 2.00345e-12)
    assert loop.rf(1) == pytest.approx(7 * 3332.44 * 1.0015)
    assert loop.lag[0] == pytest.approx(0.490003e-9)
    # the charge of a vrefn window of path 2, over 0.6 V x T / Rf of the replica
    charge = -loop.drive(2, 1) * loop.window_width[2] / (0.6 * T / (7 * 3332.44))
    assert charge == pytest.approx(0.965539 + 0.5 * (0.972162 - 0.958501), rel=1e-6)
    # the centroid of the window's current at S is its measured centre plus its lag
    centroid = loop.window_open[3] + 0.5 * loop.window_width[3] + loop.lag[3]
    assert centroid == pytest.approx((3.0 + 0.5 * 5.74 + 0.434388) * 1e-9)
    assert loop.noise_rms == pytest.approx(76.934e-6)
    assert blocks.loop_from_figures(FIGURES, noise=False).noise_rms == 0.0


def test_dc_error_from_block_figures_follows_the_conversion_law():
    loop = blocks.loop_from_figures(FIGURES, noise=False)
    low, high = kd1s.ideal_rail(loop, 0.0), kd1s.ideal_rail(loop, 1.0)
    for rail in (1.65, 1.80, 1.95):
        law = 1e3 * (1.30 + (rail - low) / (high - low) - rail)
        # the 5 Ohm vrefn source lifts vrefn by roff's current, about 0.4 mV at the rail
        assert blocks.dc_error_mv(FIGURES, rail, samples=4096) == pytest.approx(law, abs=0.8)


@pytest.mark.parametrize("name", ["amp2_pole4_mhz", "amp1_zeros", "charge3", "noise_estimate_uv"])
def test_missing_block_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(blocks.FigureError, match=name):
        blocks.loop_from_figures(figures)


@pytest.mark.parametrize("name, value", [("charge1", "0.9x"), ("lag2_ns", float("nan")),
                                         ("amp1_pole0_mhz", -0.83), ("amp1_poles", 2.5), ("amp2_zeros", 5),
                                         ("c1_pf", -2.0)])
def test_garbled_block_figure_fails(name, value):
    with pytest.raises(blocks.FigureError, match=name):
        blocks.loop_from_figures({**FIGURES, name: value})
