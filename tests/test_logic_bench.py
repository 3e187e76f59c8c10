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
    return logic.unknown_bits(logic.icarus(str(folder), logic.reset_sources(decimator=design), "reset_tb",
                                           name="reset"))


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


# the top holds a second decimator, so each unknown bit counts twice
def test_undriven_valid_counts_one_bit_a_sample_in_each_decimator(tmp_path):
    assert reset_count(tmp_path, os.path.join(CASES, "decimator_valid_undriven.sv")) == 2 * logic.RESET_SAMPLES


def test_unreset_word_counts_thirteen_bits_a_sample_in_each_decimator(tmp_path):
    assert reset_count(tmp_path, os.path.join(CASES, "decimator_word_unreset.sv")) == 2 * 13 * logic.RESET_SAMPLES


def test_reset_test_with_the_wrong_sample_count_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_bits("reset_samples = 100\nreset_unknown = 0\n")


def tuner_bench(folder, cases, stimulus, expected, design=None):
    plusargs = logic.write_cases(str(folder), "tuner", cases, stimulus, expected)
    output = logic.icarus(str(folder), [logic.TUNER_BENCH, logic.COMPARATOR, design or logic.TUNER_RTL], "rctune_tb",
                          plusargs)
    return logic.case_mismatches(output, len(cases), len(stimulus), "icarus")


def top_bench(folder, design=None):
    bits = logic.kd1s.simulate(logic.kd1s.Loop(), 1.63, logic.TOP_SAMPLES)[0]
    cases, stimulus, expected = logic.top_vectors(bits)
    plusargs = logic.write_cases(str(folder), "top", cases, stimulus, expected)
    sources = [logic.TOP_BENCH, logic.COMPARATOR, logic.RTL, logic.TUNER_RTL, design or logic.TOP_RTL]
    return logic.case_mismatches(logic.icarus(str(folder), sources, "core_logic_tb", plusargs), len(cases),
                                 len(stimulus), "icarus")


def reset_parts(folder, **designs):
    output = logic.icarus(str(folder), logic.reset_sources(**designs), "reset_tb", name="reset")
    return logic.unknown_bits(output), logic.figures(output, logic.RESET_PARTS)


def fields(row):
    return {"tuned": row >> 8, "code": (row >> 3) & 31, "strobe": (row >> 2) & 1, "charge": (row >> 1) & 1,
            "reset": row & 1}


@pytest.mark.parametrize("target, code", [(-16, 0), (4, 0), (5, 1), (103, 13), (104, 13), (108, 13), (109, 14),
                                          (244, 30), (245, 31), (264, 31)])
def test_search_rounds_to_the_nearest_code_and_ties_down(target, code):
    assert logic.nearest_code(target) == code
    assert logic.trials(target)[1] == code


def test_trials_from_the_top_bit_and_a_repeat_on_no_decision():
    assert logic.trials(104) == ([16, 8, 12, 14, 13], 13)
    assert logic.trials(104, 2, 1) == ([16, 8, 12, 12, 14, 13], 13)
    assert logic.trials(104, 0, logic.NEVER, limit=9) == ([16] * 9, None)


def test_tuner_rows_take_three_frames_a_trial():
    rows = [fields(row) for row in logic.tuner_rows([0, 0] + [1] * 18, 104)]
    assert [row["reset"] for row in rows[:5]] == [1, 1, 0, 0, 1]
    assert [row["charge"] for row in rows[:5]] == [0, 0, 1, 0, 0]
    assert [row["strobe"] for row in rows[:5]] == [0, 0, 0, 1, 0]
    assert [row["code"] for row in rows[1:17:3]] == [16, 8, 12, 14, 13, 13]
    # five trials of three edges from the last reset edge, row 1
    assert [row["tuned"] for row in rows].index(1) == 1 + 15
    assert rows[-1] == {"tuned": 1, "code": 13, "strobe": 0, "charge": 0, "reset": 1}


def test_tuner_rows_restart_at_each_release():
    rows = [fields(row) for row in logic.tuner_rows([0, 0] + [1] * 20 + [0] + [1] * 4, 104)]
    assert rows[21]["tuned"] == 1
    assert rows[22] == {"tuned": 0, "code": 16, "strobe": 0, "charge": 0, "reset": 1}
    assert rows[25]["code"] == 8


def test_tuner_case_must_start_in_reset():
    with pytest.raises(ValueError):
        logic.tuner_rows([1, 1, 1], 104)


def test_tuner_cases_cover_both_ends_the_boundaries_and_no_decision():
    cases = logic.tuner_cases()
    targets = {target for target, skip_at, skip_count, _ in cases if skip_count == 0}
    assert min(targets) < 0 and max(targets) > 31 * logic.EIGHTHS
    assert all(target in targets for target in range(4, 31 * logic.EIGHTHS, logic.EIGHTHS))
    assert {skip_at for _, skip_at, skip_count, _ in cases if skip_count == 1} >= set(range(logic.CODE_BITS))
    assert any(skip_count == logic.NEVER for _, _, skip_count, _ in cases)


def test_top_rows_hold_valid_low_until_tuned():
    frames = [5] * 80
    rows = logic.top_rows([0, 0] + [1] * 78, frames, 104)
    tuned = [row >> 22 for row in rows]
    valid = [(row >> 13) & 1 for row in rows]
    first = tuned.index(1)
    assert first == 1 + 15
    assert valid.index(1) == first + 4
    assert all(valid[row] == (row > first and (row - first) % 4 == 0) for row in range(len(rows)))
    # ones on the even samples: the first word takes the odd lags' weights, 3 + 10 + ... + 136,
    # and the third, with all 46 taps filled, half of 4096
    words = [row & (VALID - 1) for row in rows if (row >> 13) & 1]
    assert words[0] == sum((lag + 1) * (lag + 2) // 2 for lag in range(1, 16, 2)) == 444
    assert words[2:5] == [2048, 2048, 2048]


def test_top_rows_without_a_decision_give_no_word():
    rows = logic.top_rows([0, 0] + [1] * 78, [15] * 80, 104, 0, logic.NEVER)
    assert all(row >> 22 == 0 and row & (VALID | (VALID - 1)) == 0 for row in rows)


def test_tuner_bench_counts_each_wrong_row_once(tmp_path):
    cases, stimulus, expected = logic.tuner_vectors()
    assert tuner_bench(tmp_path, cases, stimulus, expected) == 0
    expected[40] ^= 1 << 8
    expected[1000] ^= 1 << 3
    assert tuner_bench(tmp_path, cases, stimulus, expected) == 2


def test_tuner_that_reads_no_decision_as_a_bit_fails(tmp_path):
    cases, stimulus, expected = logic.tuner_vectors()
    assert tuner_bench(tmp_path, cases, stimulus, expected, os.path.join(CASES, "rctune_no_decision_read.sv")) > 0


def test_tuner_bench_that_runs_past_its_rows_fails(tmp_path):
    cases, stimulus, expected = logic.tuner_vectors()
    cases[-1] = cases[-1][:3] + (cases[-1][3] + 1,)
    with pytest.raises(logic.BenchError):
        tuner_bench(tmp_path, cases, stimulus, expected)


def test_case_bench_that_skips_rows_or_cases_fails():
    with pytest.raises(logic.BenchError):
        logic.case_mismatches("cases = 3\nchecked = 99\nmismatches = 0\n", 3, 100, "icarus")
    with pytest.raises(logic.BenchError):
        logic.case_mismatches("cases = 2\nchecked = 100\nmismatches = 0\n", 3, 100, "icarus")


def test_logic_top_gives_no_mismatch(tmp_path):
    assert top_bench(tmp_path) == 0


def test_top_whose_decimator_ignores_tuned_fails(tmp_path):
    assert top_bench(tmp_path, os.path.join(CASES, "core_logic_ungated.sv")) > 0


def test_undriven_tuned_counts_in_the_tuner_and_the_top(tmp_path):
    total, parts = reset_parts(tmp_path, tuner=os.path.join(CASES, "rctune_tuned_undriven.sv"))
    assert parts == {"reset_unknown_decimator": 0, "reset_unknown_tuner": logic.RESET_SAMPLES,
                     "reset_unknown_top": logic.RESET_SAMPLES}
    assert total == 2 * logic.RESET_SAMPLES


def test_unreset_top_code_counts_five_bits_a_sample(tmp_path):
    total, parts = reset_parts(tmp_path, top=os.path.join(CASES, "core_logic_code_unreset.sv"))
    assert parts == {"reset_unknown_decimator": 0, "reset_unknown_tuner": 0,
                     "reset_unknown_top": 5 * logic.RESET_SAMPLES}
    assert total == 5 * logic.RESET_SAMPLES
