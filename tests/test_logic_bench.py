import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

VALID = 1 << 13


def dc_stream(samples=512):
    return logic.kd1s.simulate(logic.kd1s.Loop(), 1.63, samples)[0]


def play(folder, stimulus, expected):
    plusargs = logic.write_vectors(str(folder), stimulus, expected)
    output = logic.icarus(str(folder), [logic.BENCH, logic.RTL], "decimator_tb", plusargs)
    words = sum(row >> 13 for row in expected)
    return logic.figures(output, ["checked", "words", "mismatches"]), words


def reset_count(folder, design):
    return logic.unknown_bits(logic.icarus(str(folder), [logic.RESET_BENCH, design], "reset_tb", name="reset"))


def test_figures_are_read_once_each():
    assert logic.figures("checked = 12\nother = 3\nmismatches = 0\n", ["checked", "mismatches"]) == \
        {"checked": 12, "mismatches": 0}


@pytest.mark.parametrize("text", ["checked = 12\n", "checked = 12\nmismatches = 1\nmismatches = 0\n",
                                  "checked = 12\nmismatches = x\n"])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, ["checked", "mismatches"])


def test_vectors_put_the_first_frame_on_the_last_reset_edge():
    bits = np.zeros(32, dtype=int)
    bits[0] = 1
    bits[31] = 1
    stimulus, expected = logic.vectors([bits])
    assert len(stimulus) == logic.RESET_ROWS - 1 + 8 + logic.TRAILING_ROWS
    base = logic.RESET_ROWS - 1
    assert [row >> 4 for row in stimulus[:base + 2]] == [0] * (base + 1) + [1]
    assert stimulus[base] & 15 == 1
    assert stimulus[base + 7] & 15 == 8
    valid = [index for index, row in enumerate(expected) if row & VALID]
    assert valid == [base + 4, base + 8]
    # the first sample is at lag 15 of the first word and lag 31 of the second, the last at lag 0
    assert [expected[index] & (VALID - 1) for index in valid] == [136, 120 + 1]


def test_model_stream_gives_no_mismatch(tmp_path):
    stimulus, expected = logic.vectors([dc_stream()])
    found, words = play(tmp_path, stimulus, expected)
    assert found == {"checked": len(stimulus), "words": words, "mismatches": 0}
    assert words == 32


def test_each_wrong_word_counts_once(tmp_path):
    stimulus, expected = logic.vectors([dc_stream()])
    rows = [index for index, row in enumerate(expected) if row & VALID]
    for index in (rows[3], rows[20]):
        expected[index] ^= 1
    assert play(tmp_path, stimulus, expected)[0]["mismatches"] == 2


def test_valid_a_cycle_late_counts_twice(tmp_path):
    stimulus, expected = logic.vectors([dc_stream()])
    row = [index for index, value in enumerate(expected) if value & VALID][5]
    expected[row + 1] = expected[row]
    expected[row] &= VALID - 1
    assert play(tmp_path, stimulus, expected)[0]["mismatches"] == 2


def test_bench_that_skips_rows_fails():
    with pytest.raises(logic.BenchError):
        logic.mismatches("checked = 99\nwords = 10\nmismatches = 0\n", 100, 10, "icarus")
    with pytest.raises(logic.BenchError):
        logic.mismatches("checked = 100\nwords = 9\nmismatches = 0\n", 100, 10, "icarus")


def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_count(tmp_path, logic.RTL) == 0


def test_undriven_valid_counts_one_bit_a_sample(tmp_path):
    assert reset_count(tmp_path, os.path.join(CASES, "decimator_valid_undriven.sv")) == logic.RESET_SAMPLES


def test_unreset_word_counts_thirteen_bits_a_sample(tmp_path):
    assert reset_count(tmp_path, os.path.join(CASES, "decimator_word_unreset.sv")) == 13 * logic.RESET_SAMPLES


def test_reset_test_with_the_wrong_sample_count_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_bits("reset_samples = 100\nreset_unknown = 0\n")
