import os

import numpy as np
import pytest

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def write_words(folder, values, rails, vdda=1.8, first_rise=2.105e-6, unknown_at=None):
    """clk50 at 50 MHz, one word every fourth cycle, sampled every 1 ns."""
    step = 1e-9
    cycles = 4 * len(values) + 2
    time = np.arange(first_rise - 5e-9, first_rise + 20e-9 * cycles, step)
    phase = (time - first_rise) % 20e-9
    clock = np.where(phase < 10e-9, vdda, 0.0)
    cycle_index = np.floor((time - first_rise) / 20e-9).astype(int)
    valid = np.zeros_like(time)
    word_bits = np.zeros((13, len(time)))
    rail = np.full_like(time, rails[0])
    for n, (value, level) in enumerate(zip(values, rails)):
        held = (cycle_index >= 4 * n) & (cycle_index < 4 * n + 4)
        first = cycle_index == 4 * n
        valid[first] = 1.0
        for bit in range(13):
            word_bits[12 - bit, held] = (value >> bit) & 1
        rail[held] = level
    if unknown_at is not None:
        word_bits[5, cycle_index == 4 * unknown_at] = 0.5
    columns = [clock, valid] + list(word_bits) + [rail, np.full_like(time, vdda)]
    rows = [" ".join(f"{t:.6e} {column[i]:.6e}" for column in columns) for i, t in enumerate(time)]
    (folder / "words.txt").write_text("\n".join(rows) + "\n")


def run(folder):
    return run_post("droop_post.py", folder)


def test_exact_words_give_no_error(tmp_path):
    # 1.70 V is word 1638.4, so 1638 reads 0.1 mV low
    write_words(tmp_path, [1638] * 5, [1.70] * 5)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["words_read"] == 5
    assert figures["track_error_mv"] == pytest.approx(0.098, abs=0.01)


def test_worst_word_is_found_in_either_order(tmp_path):
    # one word 41 counts high is 9.9 mV off, whether it comes first or last
    for values in ([1679, 1638, 1638, 1638], [1638, 1638, 1638, 1679]):
        write_words(tmp_path, values, [1.70] * 4)
        code, figures = run(tmp_path)
        assert code == 0
        assert figures["track_error_mv"] == pytest.approx(9.91, abs=0.05)


def test_low_word_counts_as_much_as_high(tmp_path):
    write_words(tmp_path, [1597, 1638, 1638], [1.70] * 3)
    assert run(tmp_path)[1]["track_error_mv"] == pytest.approx(10.11, abs=0.05)


def test_error_is_taken_against_the_rail_pin(tmp_path):
    # a word for 1.80 V against a rail of 1.70 V is 100 mV off, not half or twice that
    write_words(tmp_path, [2048] * 4, [1.70] * 4)
    assert run(tmp_path)[1]["track_error_mv"] == pytest.approx(100, abs=0.05)


def test_words_before_the_start_are_ignored(tmp_path):
    # the first word falls before 2.1 us and is far off
    write_words(tmp_path, [0, 1638, 1638, 1638], [1.70] * 4, first_rise=2.035e-6)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["words_read"] == 3
    assert figures["track_error_mv"] < 1


def test_unknown_bit_fails(tmp_path):
    write_words(tmp_path, [1638] * 4, [1.70] * 4, unknown_at=2)
    assert run(tmp_path)[0] != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "words.txt").write_text(open(os.path.join(CASES, "words_garbled.txt")).read())
    assert run(tmp_path)[0] != 0
