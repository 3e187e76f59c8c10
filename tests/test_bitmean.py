import os

import numpy as np
import pytest

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def write_bits(folder, bits, rail, vdda=1.8, first_path=0, extra_clock=None):
    rows = []
    for n, bit in enumerate(bits):
        path = (n + first_path) % 4
        clocks = [vdda if k == path else 0.0 for k in range(4)]
        if extra_clock is not None and n == extra_clock:
            clocks[(path + 1) % 4] = vdda
        held = [0.0] * 4
        held[path] = vdda * bit
        values = clocks + held + [rail, vdda]
        time = 203.5e-9 + 5e-9 * n
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    with open(os.path.join(folder, "bits.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")


def run(folder):
    return run_post("bitmean.py", folder)


def pattern(ones, length, period=4):
    return [1 if (n % period) < ones else 0 for n in range(length)]


def test_half_scale_reads_centre(tmp_path):
    write_bits(tmp_path, pattern(2, 200), rail=1.80)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["bit_mean"] == pytest.approx(0.5, abs=2e-3)
    assert figures["error_mv"] < 2.0


def test_three_quarters_reads_2v05(tmp_path):
    write_bits(tmp_path, pattern(3, 200), rail=2.05)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["rail_estimate_v"] == pytest.approx(2.05, abs=2e-3)


def test_error_has_size_and_no_sign(tmp_path):
    # 3/4 ones against a 1.80 V rail is 250 mV high; 1/4 ones is 250 mV low
    write_bits(tmp_path, pattern(3, 200), rail=1.80)
    high = run(tmp_path)[1]["error_mv"]
    write_bits(tmp_path, pattern(1, 200), rail=1.80)
    low = run(tmp_path)[1]["error_mv"]
    assert high == pytest.approx(250, abs=2)
    assert low == pytest.approx(250, abs=2)


def test_bit_is_taken_from_the_path_whose_clock_is_high(tmp_path):
    # path 2 is the first sample; bits follow the clocks, not the column order
    write_bits(tmp_path, pattern(1, 200), rail=1.55, first_path=2)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["bit_mean"] == pytest.approx(0.25, abs=2e-3)


def test_two_clocks_high_fails(tmp_path):
    write_bits(tmp_path, pattern(2, 200), rail=1.80, extra_clock=37)
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "bits_garbled.txt")) as source:
        text = source.read()
    (tmp_path / "bits.txt").write_text(text)
    code, _ = run(tmp_path)
    assert code != 0


def test_too_few_samples_fail(tmp_path):
    write_bits(tmp_path, pattern(2, 20), rail=1.80)
    code, _ = run(tmp_path)
    assert code != 0
