import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import amplifier  # noqa: E402
import blocks  # noqa: E402
import droop  # noqa: E402
import kd1s  # noqa: E402

T = kd1s.PERIOD
SAMPLES = 1 << 15

# block figures of one corner, as the model bench prints them (extracted quantizer, tt_1v80_27c); the
# amplifiers and summing nodes are from the loop deck with the holds on
FIGURES = {
    "unit_kohm": 3.33244, "r2_kohm": 3.30315, "c1_pf": 2.00345, "clead1_pf": 0.149645,
    "r3_kohm": 99.9601, "c2_pf": 0.502445, "r4_kohm": 7.00618, "clead2_pf": 0.206045,
    "d_vrefp": 0.958501, "d_vrefn": 0.972162, "s_offset_mv": 0.0059479, "noise_estimate_uv": 76.934,
    "cs1_ff": 451.47, "cs2_ff": 254.777, "cmid1_ff": 10.0, "cmid2_ff": 10.0,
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


def test_own_rf_divides_each_path_charge():
    # path 1 reads 1.0015 of the replica and path 0 1.00121, so with own_rf their charges fall by as much
    measured = blocks.loop_from_figures(FIGURES)
    own = blocks.loop_from_figures(FIGURES, own_rf=True)
    for path, rf in ((0, 1.00121), (1, 1.0015)):
        ratio = own.drive(path, 0) * own.window_width[path] / (measured.drive(path, 0) * measured.window_width[path])
        assert ratio == pytest.approx(1 / rf, rel=1e-9)
    assert own.rf(1) == pytest.approx(measured.rf(1))
    # a path 2 % above the replica delivers 2 % less, the other paths as they were
    figures = dict(FIGURES, rf2=1.02 * FIGURES["rf2"])
    raised = blocks.loop_from_figures(figures, own_rf=True)
    assert raised.drive(2, 1) * raised.window_width[2] == pytest.approx(own.drive(2, 1) * own.window_width[2] / 1.02)
    assert raised.drive(3, 1) * raised.window_width[3] == pytest.approx(own.drive(3, 1) * own.window_width[3])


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


def two_pole_table(path, gain=300.0, poles=(1.5e6, 120e6), stop=10e9):
    frequency = np.geomspace(1e4, stop, 1 + round(40 * np.log10(stop / 1e4)))
    known = amplifier.Response(gain, tuple(2 * np.pi * pole for pole in poles))
    values = known.at(frequency)
    columns = [frequency, values.real, values.imag]
    np.savetxt(path, np.column_stack(columns + columns))
    return known


def test_known_two_pole_response_is_fitted(tmp_path):
    known = two_pole_table(tmp_path / "amplifiers.txt")
    frequency, measured = amplifier.read_table(tmp_path / "amplifiers.txt", 1)
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(1e9)
    fitted = amplifier.fit(frequency, measured)
    gain_error, phase_error = amplifier.errors(fitted, frequency, measured)
    assert gain_error < 0.05 and phase_error < 0.3
    assert len(fitted.poles) == 2 and not fitted.zeros
    assert fitted.gain == pytest.approx(300.0, rel=0.01)
    assert sorted(fitted.poles) == pytest.approx([2 * np.pi * 1.5e6, 2 * np.pi * 120e6], rel=0.02)


@pytest.mark.parametrize("first, second", [(40, 150), (150, 40)])
def test_fit_error_is_the_worst_point(first, second):
    frequency = np.geomspace(1e4, 1e9, 201)
    known = amplifier.Response(300.0, (2 * np.pi * 1.5e6,))
    measured = known.at(frequency)
    measured[first] *= 10 ** (2.0 / 20) * np.exp(1j * np.radians(3.0))
    measured[second] *= 10 ** (-0.5 / 20) * np.exp(1j * np.radians(-7.0))
    gain_error, phase_error = amplifier.errors(known, frequency, measured)
    assert gain_error == pytest.approx(2.0) and phase_error == pytest.approx(7.0)


def test_garbled_or_short_amplifier_table_fails(tmp_path):
    with pytest.raises(amplifier.FitError, match="missing"):
        amplifier.read_table(tmp_path / "none.txt", 0)
    with pytest.raises(amplifier.FitError, match="garbled"):
        amplifier.read_table(ROOT / "tests" / "cases" / "amplifiers_garbled.txt", 0)
    two_pole_table(tmp_path / "short.txt", stop=500e6)
    with pytest.raises(amplifier.FitError, match="spans"):
        amplifier.read_table(tmp_path / "short.txt", 0)
    two_pole_table(tmp_path / "whole.txt")
    table = np.loadtxt(tmp_path / "whole.txt")
    np.savetxt(tmp_path / "columns.txt", table[:, :5])
    with pytest.raises(amplifier.FitError, match="columns"):
        amplifier.read_table(tmp_path / "columns.txt", 0)
    # an inverted response starts at 180 degrees
    table[:, 1:3] *= -1
    np.savetxt(tmp_path / "inverted.txt", table)
    frequency, measured = amplifier.read_table(tmp_path / "inverted.txt", 0)
    with pytest.raises(amplifier.FitError, match="degrees"):
        amplifier.fit(frequency, measured)


def test_realization_follows_the_response():
    response = amplifier.Response(215.0, tuple(2 * np.pi * np.array([0.83e6, 19e6, 530e6, 600e6])),
                                  tuple(2 * np.pi * np.array([8e6, 155e6, -1970e6])))
    a, b, c = response.realization()
    assert np.all(np.linalg.eigvals(a).real < 0)
    for frequency in (1e4, 3e6, 2e7, 2e8, 1e9):
        s = 2j * np.pi * frequency
        value = response.gain * c @ np.linalg.solve(s * np.eye(len(b)) - a, b)
        assert value == pytest.approx(complex(response.at(frequency)), rel=1e-9)


def test_single_pole_response_matches_the_gain_and_gbw_pole():
    loop = kd1s.Loop()
    poles = loop.with_values(gain1=200.0, gbw1=700e6, gain2=1000.0, gbw2=600e6)
    fitted = loop.with_values(amplifier1=amplifier.Response.single_pole(200.0, 700e6),
                              amplifier2=amplifier.Response.single_pole(1000.0, 600e6))
    bits, out1, out2 = kd1s.simulate(poles, 1.95, 2000)
    again, out1_again, out2_again = kd1s.simulate(fitted, 1.95, 2000)
    assert np.array_equal(bits, again)
    assert out1 == pytest.approx(out1_again) and out2 == pytest.approx(out2_again)


def test_every_rf_loads_s_whatever_window_is_open():
    # an offset at S drives current through rin, roff and all four Rf, held at VCM or at a reference
    loop = kd1s.Loop(s_offset=1e-3)
    equations = kd1s.Equations(loop)
    four = 1 / loop.rin + 1 / loop.roff + sum(1 / loop.rf(k) for k in range(4))
    assert equations.s_conductance() == pytest.approx(four)
    assert four > 1 / loop.rin + 1 / loop.roff + 1 / loop.rf(0) + 1e-5
    row = equations.index["c1"]
    assert equations.b[row, kd1s.PATHS + 1] == pytest.approx(-four * 1e-3 / loop.c1)
    # so that with every window closed c1 is charged by the offset alone
    state = np.zeros(equations.size)
    inputs = np.zeros(kd1s.PATHS + 2)
    inputs[kd1s.PATHS + 1] = 1.0
    after = kd1s.Stepper(loop).step(state, inputs, 1e-9)
    assert after[row] == pytest.approx(-four * 1e-3 * 1e-9 / loop.c1, rel=1e-6)


def test_forced_bits_replay_the_loop():
    loop = blocks.loop_from_figures(FIGURES, noise=False)
    sampled = []
    bits, _, _ = kd1s.simulate(loop, 1.72, 400, sampled=sampled)
    replayed = kd1s.replay(loop, 1.72, bits)
    assert replayed == pytest.approx(np.array(sampled), abs=1e-9)
    flipped = bits.copy()
    flipped[2::4] ^= 1
    assert np.sqrt(np.mean((kd1s.replay(loop, 1.72, flipped) - sampled) ** 2)) > 0.05
    with pytest.raises(kd1s.ModelError):
        kd1s.replay(loop, 1.72, np.where(bits, 2, 0))


def test_summing_node_capacitance_with_and_without_a_lead():
    # a lead that is next to nothing must give the loop of the node as a state of its own
    loop = blocks.loop_from_figures(FIGURES, noise=False).with_values(cs1=0.45e-12, cs2=0.25e-12, cmid1=0.0, cmid2=0.0)
    tiny = loop.with_values(clead1=1e-20, clead2=1e-20)
    bare = loop.with_values(clead1=0.0, clead2=0.0)
    assert "s1" in kd1s.Equations(bare).names and "s1" not in kd1s.Equations(tiny).names
    _, tiny_out1, tiny_out2 = kd1s.simulate(tiny, 1.9, 300)
    _, bare_out1, bare_out2 = kd1s.simulate(bare, 1.9, 300)
    assert tiny_out1 == pytest.approx(bare_out1, rel=1e-3) and tiny_out2 == pytest.approx(bare_out2, rel=1e-3)
    # and a larger node slows the first integrator's answer to a window
    sampled, heavier = [], []
    bits, _, _ = kd1s.simulate(loop, 1.9, 200, sampled=sampled)
    kd1s.simulate(loop.with_values(cs1=2e-12), 1.9, 200, forced=bits, sampled=heavier)
    assert np.sqrt(np.mean((np.array(heavier) - sampled) ** 2)) > 1e-3


def test_summing_node_capacitance_is_idle_with_ideal_amplifiers():
    loop = kd1s.Loop()
    bits, out1, out2 = kd1s.simulate(loop, 1.9, 1000)
    again, out1_again, out2_again = kd1s.simulate(loop.with_values(cs1=1e-12, cs2=1e-12), 1.9, 1000)
    assert np.array_equal(bits, again) and out2 == pytest.approx(out2_again)


def network_response(loop, frequency):
    """out1 over the current into S from the model's equations, and from nodal analysis of the same circuit."""
    system = kd1s.Equations(loop)
    s = 2j * np.pi * frequency
    state = np.linalg.solve(s * np.eye(system.size) - system.a, system.b[:, 0])
    model = system.out1[:system.size] @ state + system.out1[system.size]
    amplifier = loop.amplifier1.at(np.array([frequency]))[0]
    branch = 1 / loop.r2 + s * loop.clead1
    coupling = s * loop.c1
    ground = s * loop.cs1 + kd1s.Equations(loop).s_conductance()
    # unknowns e (s), m (mid), out = -amplifier e
    matrix = np.array([[ground + coupling, -coupling],
                       [-coupling - branch * -amplifier, coupling + branch + s * loop.cmid1]])
    e, _ = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    return model, -amplifier * e


@pytest.mark.parametrize("cmid1", [0.0, 80e-15, 0.6e-12])
def test_mid_capacitance_follows_the_circuit(cmid1):
    loop = blocks.loop_from_figures(FIGURES, noise=False).with_values(cmid1=cmid1)
    for frequency in (1e5, 30e6, 300e6):
        model, circuit = network_response(loop, frequency)
        assert model == pytest.approx(circuit, rel=1e-6)


def test_mid_capacitance_without_a_lead_fails():
    loop = blocks.loop_from_figures(FIGURES, noise=False).with_values(clead1=0.0, cmid1=50e-15)
    with pytest.raises(kd1s.ModelError, match="mid"):
        kd1s.Equations(loop)


def reference_word_errors_mv(loop, step_at, start, rail=1.80, step=-0.10):
    """Word errors after the droop step by the decimator's own arithmetic, read as droop_post reads them."""
    samples = start + 16 * 60
    middle = (np.arange(samples + 8) + 0.5) * T
    bits, _, _ = kd1s.simulate(loop, rail + step * np.clip((middle - step_at) / 50e-9, 0, 1), samples)
    box = np.ones(16)
    taps = np.convolve(np.convolve(box, box), box)
    errors = []
    for word, last in enumerate(range(15, samples - start, 16)):
        # latched at the clk50 edge a frame after its last frame's, read 10 ns later
        read = (start + last + 1) * T + 17.5e-9 + 10e-9
        if read >= step_at + 1.5e-6 and len(errors) < 5:
            recent = bits[start:][last::-1][:46]
            errors.append(1e3 * (1.30 + np.dot(taps[:len(recent)], recent) / 4096 - (rail + step)))
    return np.array(errors)


def test_droop_words_of_a_nominal_loop_follow_the_decimator():
    loop = kd1s.Loop()
    for step_at in (760e-9, 797e-9, 838e-9):
        _, errors = droop.word_errors_mv(loop, step_at, 72)
        assert errors == pytest.approx(reference_word_errors_mv(loop, step_at, 72), abs=1e-9)


def test_droop_step_on_a_nominal_loop_gives_its_word_noise():
    # the ideal amplifiers' loop at 1.70 V, about 1.2 mV rms in the word
    loop = kd1s.Loop()
    steps = 800e-9 + 2e-9 * np.arange(-20, 20)
    worst, step_at, first = droop.worst_error(loop, steps, 72, range(1, 41))
    assert worst == pytest.approx(4.541, abs=0.01)
    assert step_at in steps
    assert step_at + 1.5e-6 <= first < step_at + 1.5e-6 + 80e-9
    errors = np.concatenate([droop.word_errors_mv(loop, step, 72)[1] for step in steps])
    assert abs(errors.mean()) < 0.5
    assert np.abs(errors).max() == pytest.approx(worst)


@pytest.mark.parametrize("sign", [1, -1])
def test_droop_offset_of_5_mv_shows_as_5_mv(sign):
    # OTA1's offset at S, referred to the rail through the conductances at S
    loop = kd1s.Loop()
    conductance = 1 / loop.rin + 1 / loop.roff + sum(1 / loop.rf(path) for path in range(4))
    offset = loop.with_values(s_offset=sign * 5e-3 / (conductance * loop.rin))
    steps = 800e-9 + 4e-9 * np.arange(-10, 10)
    clean = np.concatenate([droop.word_errors_mv(loop, step, 72)[1] for step in steps])
    shifted = np.concatenate([droop.word_errors_mv(offset, step, 72)[1] for step in steps])
    assert abs(shifted.mean() - clean.mean()) == pytest.approx(5.0, abs=0.4)
    worst, _, _ = droop.worst_error(offset, steps, 72, range(1, 21))
    assert worst > 5.5


def test_droop_words_start_at_a_frame():
    with pytest.raises(droop.DroopError):
        droop.word_errors_mv(kd1s.Loop(), 800e-9, 70)


def test_droop_deck_frame_from_the_clock_and_the_tuner():
    # path 0's state at 11.1 ns, so clk50 at 8.6 ns in 20: first edge after 100.05 ns at 108.6, tuned 14 edges on
    origin, start = droop.deck_frame(11.1e-9, 100.05e-9, 14)
    assert origin == pytest.approx(11.1e-9)
    assert start == 72
    # a state a period later moves the first edge past the release by 5 ns
    assert droop.deck_frame(16.1e-9, 100.05e-9, 14) == (pytest.approx(16.1e-9), 72)
    # clk50 at 101.1 ns comes just after the release, at 99.1 ns just before it
    assert droop.deck_frame(3.6e-9, 100.05e-9, 14)[1] == 72
    assert droop.deck_frame(1.6e-9, 100.05e-9, 14)[1] == 76
    with pytest.raises(droop.DroopError):
        droop.deck_frame(21e-9, 100.05e-9, 14)


@pytest.mark.parametrize("tuned_ns, cycles", [(295.1, 14), (315.1, 15)])
def test_tuner_cycles_from_the_tuner_deck(tuned_ns, cycles):
    assert droop.tuner_cycles(tuned_ns) == cycles


@pytest.mark.parametrize("tuned_ns", [280.5, 299.9, 0.0])
def test_tuner_edge_beside_the_release_fails(tuned_ns):
    with pytest.raises(droop.DroopError):
        droop.tuner_cycles(tuned_ns)


def test_pole_driven_off_the_table_is_held_within_reach():
    # as many zeros as poles: a fit of one pole more sends that pole off, which is held at FARTHEST
    frequency = np.logspace(4, 9, 101)
    s = 2j * np.pi * frequency
    measured = 200 * (1 + s / (2e6 * np.pi * 50)) * (1 + s / (2e6 * np.pi * 300)) / (
        (1 + s / (2e6 * np.pi * 1)) * (1 + s / (2e6 * np.pi * 100)))
    response = amplifier.fit(frequency, measured)
    assert max(response.poles) <= 2 * np.pi * amplifier.FARTHEST * (1 + 1e-9)
    gain_error, phase_error = amplifier.errors(response, frequency, measured)
    assert gain_error < 0.1 and phase_error < 1.0
    assert sorted(pole / (2e6 * np.pi) for pole in response.poles)[:2] == pytest.approx([1, 100], rel=1e-3)
