import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from postrun import run_post

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import tone_post  # noqa: E402
import tone_records  # noqa: E402
from test_model import FIGURES  # noqa: E402
from wrdata import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
AMPLITUDE = 0.2


def tone(samples, phase_deg=0.0, cycles=1.0):
    n = np.arange(samples)
    return 0.5 + AMPLITUDE * np.sin(2 * np.pi * cycles * n / samples + math.radians(phase_deg))


def noise_for(sndr, samples, seed=1):
    # white noise spreads its power over samples / 2 bins, and the band holds bins 3 to samples / 128
    bins = samples // 128 - 2
    sigma = math.sqrt(AMPLITUDE ** 2 / 2 / 10 ** (sndr / 10) * samples / 2 / bins)
    return sigma * np.random.default_rng(seed).standard_normal(samples)


@pytest.mark.parametrize("phase", [0.0, 90.0, 200.0])
@pytest.mark.parametrize("sndr", [50.0, 60.0])
def test_sine_and_white_noise_give_their_sndr(phase, sndr):
    samples = 1 << 16
    assert tone_post.sndr_db(tone(samples, phase) + noise_for(sndr, samples)) == pytest.approx(sndr, abs=0.5)


@pytest.mark.parametrize("phase", [0.0, 45.0, 90.0])
def test_short_records_give_the_sndr_on_average(phase):
    # 14 noise bins a record scatter by about 1 dB, so 24 records are averaged in power
    samples = 2048
    noise = [10 ** (-tone_post.sndr_db(tone(samples, phase) + noise_for(55.0, samples, seed)) / 10)
             for seed in range(24)]
    assert -10 * math.log10(np.mean(noise)) == pytest.approx(55.0, abs=0.5)


def test_hann_window_keeps_an_out_of_band_tone_out():
    # a strong tone between bins far above the band leaks into it through a rectangular window
    samples = 1 << 16
    n = np.arange(samples)
    spur = 0.3 * np.sin(2 * np.pi * 4000.5 * n / samples)
    record = tone(samples) + noise_for(70.0, samples) + spur
    assert tone_post.sndr_db(record) == pytest.approx(70.0, abs=0.5)
    rectangular = np.abs(np.fft.rfft(record - record.mean())) ** 2
    assert 10 * math.log10(rectangular[1] / rectangular[3:samples // 128 + 1].sum()) < 64


@pytest.mark.parametrize("cycles", [2.0, 1.25, 0.5])
def test_tone_off_bin_1_fails(cycles):
    samples = 1 << 14
    with pytest.raises(BenchError, match="bin"):
        tone_post.sndr_db(tone(samples, cycles=cycles) + noise_for(60.0, samples))


def test_record_without_noise_bins_fails():
    with pytest.raises(BenchError, match="noise bin"):
        tone_post.sndr_db(tone(256) + noise_for(60.0, 512)[:256])


def write_tone(folder, samples, frequency=None, phase=0.0):
    frequency = 200e6 / samples if frequency is None else frequency
    (folder / "tone.txt").write_text(f"record_samples = {samples:e}\ntone_frequency_hz = {frequency:e}\n"
                                     f"tone_phase_deg = {phase:e}\n")


def write_bits(folder, bits, vdda=1.8):
    rows = []
    for n, bit in enumerate(bits):
        clocks = [vdda if k == n % 4 else 0.0 for k in range(4)]
        held = [0.0] * 4
        held[n % 4] = vdda * bit
        rows.append(" ".join(f"{203.5e-9 + 5e-9 * n:.6e} {value:.6e}" for value in clocks + held + [1.8, vdda]))
    (folder / "bits.txt").write_text("\n".join(rows) + "\n")


def first_order_bits(record):
    bits, state = [], 0.0
    for value in record:
        bit = 1 if state + value >= 1 else 0
        state += value - bit
        bits.append(bit)
    return np.array(bits)


def test_post_script_reads_the_bits_in_sampling_order(tmp_path):
    bits = first_order_bits(tone(2048, 30.0))
    write_tone(tmp_path, 2048, phase=30.0)
    write_bits(tmp_path, list(bits) + [0])
    code, figures = run_post("tone_post.py", tmp_path)
    assert code == 0
    assert figures["record_samples"] == 2048
    assert figures["tone_khz"] == pytest.approx(97.656, abs=1e-3)
    assert figures["sqnr_db"] == pytest.approx(tone_post.sndr_db(bits), abs=1e-3)
    assert figures["sqnr_db"] > 40
    assert figures["hd3_dbc"] == pytest.approx(tone_post.tone_figures(bits)["hd3_dbc"], abs=1e-3)


def test_post_script_with_a_tone_off_its_record_fails(tmp_path):
    # a 2048-sample tone in a 512-sample record
    write_tone(tmp_path, 512, frequency=200e6 / 2048)
    write_bits(tmp_path, first_order_bits(tone(512)))
    assert run_post("tone_post.py", tmp_path)[0] != 0


def test_post_script_takes_the_frequency_in_six_digits(tmp_path):
    bits = first_order_bits(tone(1024))
    write_tone(tmp_path, 1024, frequency=195312.0)
    write_bits(tmp_path, bits)
    code, figures = run_post("tone_post.py", tmp_path)
    assert code == 0 and figures["record_samples"] == 1024


def test_post_script_with_a_short_record_fails(tmp_path):
    write_tone(tmp_path, 2048)
    write_bits(tmp_path, first_order_bits(tone(2048))[:2000])
    assert run_post("tone_post.py", tmp_path)[0] != 0


def test_post_script_without_its_deck_figures_fails(tmp_path):
    write_bits(tmp_path, first_order_bits(tone(2048)))
    assert run_post("tone_post.py", tmp_path)[0] != 0
    (tmp_path / "tone.txt").write_text("record_samples = 2048\ntone_frequency_hz = 97656.25\n")
    assert run_post("tone_post.py", tmp_path)[0] != 0


def test_garbled_bits_fail(tmp_path):
    write_tone(tmp_path, 2048)
    (tmp_path / "bits.txt").write_text((CASES / "bits_garbled.txt").read_text())
    assert run_post("tone_post.py", tmp_path)[0] != 0
    (tmp_path / "bits.txt").unlink()
    assert run_post("tone_post.py", tmp_path)[0] != 0


def test_model_records_differ_in_phase_and_seed():
    records = tone_records.model_records(FIGURES, 2048, records=8)
    results = [tone_post.sndr_db(bits) for bits in records]
    assert len(results) == 8 and len(set(results)) == 8
    assert all(45 < result < 75 for result in results)


def test_noiseless_model_records_leave_the_noise_estimate_out():
    louder = {**FIGURES, "noise_estimate_uv": 4 * FIGURES["noise_estimate_uv"]}
    for noise, same in ((False, True), (True, False)):
        records = [tone_records.model_records(figures, 2048, records=2, noise=noise) for figures in (FIGURES, louder)]
        assert all(np.array_equal(first, second) for first, second in zip(*records)) == same


@pytest.mark.parametrize("level", [-60.0, -70.0])
def test_third_harmonic_is_read_against_the_tone(level):
    samples = 2048
    n = np.arange(samples)
    third = AMPLITUDE * 10 ** (level / 20) * np.sin(2 * np.pi * 3 * n / samples + 0.4)
    figures = tone_post.tone_figures(tone(samples) + third + noise_for(110.0, samples))
    assert figures["hd3_dbc"] == pytest.approx(level, abs=0.3)
    # a harmonic alone in the lower half leaves the upper half at the white floor, about 0.5 dB below the lower
    assert figures["noise_low_dbc"] > figures["noise_high_dbc"] + 5


def test_halves_split_the_band_at_its_middle():
    low, high = tone_post.halves(16)
    assert list(low) == list(range(3, 10)) and list(high) == list(range(10, 17))


@pytest.mark.parametrize("sqnr, noise_uv, expected", [(60.0, 0.0, 60.0), (60.0, 150.0, 57.02), (70.0, 150.0, 59.65)])
def test_noise_estimate_adds_in_power(sqnr, noise_uv, expected):
    # 150 uV over 14 of 16 band bins against 20 mV^2 of tone is 9.84e-7 of it, 60.07 dB alone
    assert tone_post.with_noise_db(sqnr, noise_uv, 2048) == pytest.approx(expected, abs=0.02)


def test_transistor_records_are_ordered_by_phase_and_of_one_length(tmp_path):
    folders = []
    for phase in (180.0, 0.0, 90.0):
        folder = tmp_path / f"phase{phase:.0f}"
        folder.mkdir()
        write_tone(folder, 2048, phase=phase)
        write_bits(folder, first_order_bits(tone(2048, phase)))
        folders.append(folder)
    records, samples = tone_records.transistor_records(folders)
    assert samples == 2048 and [phase for phase, _, _ in records] == [0.0, 90.0, 180.0]
    short = tmp_path / "short"
    short.mkdir()
    write_tone(short, 1024)
    write_bits(short, first_order_bits(tone(1024)))
    with pytest.raises(BenchError, match="one length"):
        tone_records.transistor_records(folders + [short])


def spectrum_figures(sqnr):
    return {"sndr_db": sqnr, "hd3_dbc": -70.0, "noise_low_dbc": -65.0, "noise_high_dbc": -60.0}


@pytest.mark.parametrize("quiet", [[55.0, 58.0, 61.0], [61.0, 58.0, 55.0]])
def test_table_counts_the_records_within_the_noiseless_model(quiet):
    reference = {"hd3_dbc": -80.0, "noise_low_dbc": -68.0, "noise_high_dbc": -62.0}
    transistors = [(0.0, 2048, spectrum_figures(57.0)), (90.0, 2048, spectrum_figures(54.9)),
                   (180.0, 2048, spectrum_figures(61.1))]
    text, inside = tone_records.table(transistors, quiet, [50.0, 52.0, 54.0], reference, 0.0, 2048)
    assert inside == 1
    assert "| 0 | 57.00 | yes | 57.00 | -70.0 | +3.0 | +2.0 |" in text
    assert "| 90 | 54.90 | no |" in text and "| 180 | 61.10 | no |" in text
    assert "| without the noise estimate (SQNR) | 55.00 | 58.00 | 61.00 | 3 |" in text
    assert "| with the noise estimate (SNDR) | 50.00 | 52.00 | 54.00 | 3 |" in text


def test_records_without_a_model_run_fail(tmp_path):
    write_tone(tmp_path, 2048)
    write_bits(tmp_path, first_order_bits(tone(2048)))
    assert tone_records.main([str(tmp_path), str(tmp_path / "model")]) == 1
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "command.log").write_text("model_bench: loop.sp failed\n")
    assert tone_records.main([str(tmp_path), str(tmp_path / "model")]) == 1


def write_tone8(folder, samples, frequency=None, phase=0.0):
    frequency = 400e6 / samples if frequency is None else frequency
    (folder / "tone.txt").write_text(f"record_samples = {samples:e}\ntone_frequency_hz = {frequency:e}\n"
                                     f"tone_phase_deg = {phase:e}\n")


def write_bits8(folder, bits, vdda=1.8):
    rows = []
    for n, bit in enumerate(bits):
        clocks = [vdda if k == n % 8 else 0.0 for k in range(8)]
        held = [0.0] * 8
        held[n % 8] = vdda * bit
        rows.append(" ".join(f"{103.5e-9 + 2.5e-9 * n:.6e} {value:.6e}" for value in clocks + held + [1.8, vdda]))
    (folder / "bits.txt").write_text("\n".join(rows) + "\n")


def test_eight_path_post_script_reads_eight_paths_at_osr_128(tmp_path):
    bits = first_order_bits(tone(2048, 30.0))
    write_tone8(tmp_path, 2048, phase=30.0)
    write_bits8(tmp_path, list(bits) + [0])
    code, figures = run_post("tone8_post.py", tmp_path)
    assert code == 0
    assert figures["tone_khz"] == pytest.approx(195.3125, abs=1e-3)
    # OSR 128 on 2048 samples ends the band at bin 8, half of OSR 64's
    assert figures["sqnr_db"] == pytest.approx(tone_post.sndr_db(bits, 128), abs=1e-3)
    assert figures["sqnr_db"] != pytest.approx(tone_post.sndr_db(bits), abs=0.5)


def test_eight_path_post_script_refuses_four_path_records(tmp_path):
    bits = first_order_bits(tone(2048))
    write_tone(tmp_path, 2048)
    write_bits8(tmp_path, bits)
    assert run_post("tone8_post.py", tmp_path)[0] != 0
    write_tone8(tmp_path, 2048)
    write_bits(tmp_path, bits)
    assert run_post("tone8_post.py", tmp_path)[0] != 0


def test_osr_128_band_on_2048_samples_has_six_noise_bins():
    samples = 2048
    n = np.arange(samples)
    # a bin-6 spur 50 dB under the tone is in band at OSR 128, and a bin-12 one is not
    inside = tone(samples) + AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * np.pi * 6 * n / samples)
    outside = tone(samples) + AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * np.pi * 12 * n / samples)
    assert tone_post.sndr_db(inside, 128) == pytest.approx(50.0, abs=0.3)
    assert tone_post.sndr_db(outside, 128) > 90
    assert tone_post.sndr_db(outside) == pytest.approx(50.0, abs=0.3)


def test_eight_path_transistor_records_take_the_variant_shape(tmp_path):
    folders = []
    for phase in (90.0, 0.0):
        folder = tmp_path / f"phase{phase:.0f}"
        folder.mkdir()
        write_tone8(folder, 2048, phase=phase)
        bits = first_order_bits(tone(2048, phase))
        write_bits8(folder, bits)
        folders.append(folder)
    records, samples = tone_records.transistor_records(folders, tone_records.SHAPES[8])
    assert samples == 2048 and [phase for phase, _, _ in records] == [0.0, 90.0]
    assert records[0][2]["sndr_db"] == pytest.approx(tone_post.sndr_db(first_order_bits(tone(2048, 0.0)), 128))
    with pytest.raises(BenchError):
        tone_records.transistor_records(folders)
