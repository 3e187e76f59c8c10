import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

VALID = 1 << 16
TUNED = 25


def dc_stream(samples=512):
    return logic.kd1s.simulate(logic.kd1s.Loop(), 1.63, samples)[0]


def play(folder, stimulus, expected, design=None):
    plusargs = logic.write_vectors(str(folder), stimulus, expected)
    output = logic.icarus(str(folder), [logic.BENCH, design or logic.RTL], "decimator_tb", plusargs)
    words = sum(row >> 16 for row in expected)
    return logic.figures(output, ["checked", "words", "mismatches"]), words


def reset_count(folder, design):
    return logic.reset_test(str(folder), logic.reset_sources(decimator=design))[0]


# one reset run at each of the three ratio codes and at the refused one
RESET_RUNS = 4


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
    assert [(row >> 4) & 1 for row in stimulus[:base + 2]] == [0] * (base + 1) + [1]
    assert stimulus[base] >> 5 == logic.RATIO_CODES[16]
    assert stimulus[base] & 15 == 1
    assert stimulus[base + 7] & 15 == 8
    valid = [index for index, row in enumerate(expected) if row & VALID]
    assert valid == [base + 4, base + 8]
    # the first sample is at lag 15 of the first word and lag 31 of the second, the last at lag 0
    assert [expected[index] & (VALID - 1) for index in valid] == [136, 120 + 1]


@pytest.mark.parametrize("ratio, per_word, words", [(8, 2, [36, 29]), (32, 8, [528, 497])])
def test_vectors_at_the_other_ratios_put_words_every_ratio_samples(ratio, per_word, words):
    # the first sample sits at lag ratio - 1 of the first word, 36 at 8 and 528 at 32
    bits = np.zeros(2 * ratio, dtype=int)
    bits[0] = 1
    bits[-1] = 1
    stimulus, expected = logic.vectors([bits], [logic.RATIO_CODES[ratio]])
    base = logic.RESET_ROWS - 1
    assert stimulus[base] >> 5 == logic.RATIO_CODES[ratio]
    valid = [index for index, row in enumerate(expected) if row & VALID]
    assert valid[:2] == [base + per_word, base + 2 * per_word]
    assert [expected[index] & (VALID - 1) for index in valid[:2]] == words


def test_refused_code_expects_no_word():
    stimulus, expected = logic.vectors([dc_stream()], [logic.REFUSED])
    assert stimulus[logic.RESET_ROWS - 1] >> 5 == logic.REFUSED
    assert set(expected) == {0}


def test_codes_after_the_reset_edge_vary():
    stimulus, _ = logic.vectors([dc_stream()])
    running = {row >> 5 for row in stimulus[logic.RESET_ROWS:]}
    assert running == {0, 1, 2, 3}


@pytest.mark.parametrize("codes", [[4], [-1], [0, 1]])
def test_unknown_or_missing_ratio_code_fails(codes):
    with pytest.raises(ValueError):
        logic.vectors([dc_stream()], codes)


def test_stream_of_part_of_a_word_at_its_ratio_fails():
    with pytest.raises(ValueError):
        logic.vectors([dc_stream(48)], [logic.RATIO_CODES[32]])


def test_every_ratio_and_the_refused_code_give_no_mismatch(tmp_path):
    streams, codes = logic.decimator_streams([dc_stream(), dc_stream(256)])
    assert codes == [1, 1, 0, 0, 2, 2, logic.REFUSED]
    stimulus, expected = logic.vectors(streams, codes)
    found, words = play(tmp_path, stimulus, expected)
    assert found == {"checked": len(stimulus), "words": words, "mismatches": 0}
    assert words == (128 + 3) // 2 + (64 + 3) // 2 + 32 + 16 + 16 + 8


@pytest.mark.parametrize("design", ["decimator_ratio_unheld.sv", "decimator_refused_as_16.sv"])
def test_decimator_that_follows_the_ratio_late_or_runs_the_refused_code_fails(tmp_path, design):
    streams, codes = logic.decimator_streams([dc_stream()])
    stimulus, expected = logic.vectors(streams, codes)
    assert play(tmp_path, stimulus, expected, os.path.join(CASES, design))[0]["mismatches"] > 0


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
    assert reset_count(tmp_path, os.path.join(CASES, "decimator_valid_undriven.sv")) == \
        RESET_RUNS * 2 * logic.RESET_SAMPLES


def test_unreset_word_counts_sixteen_bits_a_sample_in_each_decimator(tmp_path):
    assert reset_count(tmp_path, os.path.join(CASES, "decimator_word_unreset.sv")) == \
        RESET_RUNS * 2 * 16 * logic.RESET_SAMPLES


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
    return logic.reset_test(str(folder), logic.reset_sources(**designs))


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
    tuned = [row >> TUNED for row in rows]
    valid = [(row >> 16) & 1 for row in rows]
    first = tuned.index(1)
    assert first == 1 + 15
    assert valid.index(1) == first + 4
    assert all(valid[row] == (row > first and (row - first) % 4 == 0) for row in range(len(rows)))
    # ones on the even samples: the first word takes the odd lags' weights, 3 + 10 + ... + 136,
    # and the third, with all 46 taps filled, half of 4096
    words = [row & (VALID - 1) for row in rows if (row >> 16) & 1]
    assert words[0] == sum((lag + 1) * (lag + 2) // 2 for lag in range(1, 16, 2)) == 444
    assert words[2:5] == [2048, 2048, 2048]


def test_top_rows_without_a_decision_give_no_word():
    rows = logic.top_rows([0, 0] + [1] * 78, [15] * 80, 104, 0, logic.NEVER)
    assert all(row >> TUNED == 0 and row & (VALID | (VALID - 1)) == 0 for row in rows)


@pytest.mark.parametrize("ratio, per_word", [(8, 2), (32, 8)])
def test_top_rows_at_the_other_ratios_give_a_word_every_ratio_samples(ratio, per_word):
    resets = [0, 0] + [1] * 78
    rows = logic.top_rows(resets, [5] * 80, 104, codes=[logic.RATIO_CODES[ratio]] * 80)
    first = [row >> TUNED for row in rows].index(1)
    valid = [(row >> 16) & 1 for row in rows]
    assert all(valid[row] == (row > first and (row - first) % per_word == 0) for row in range(len(rows)))
    words = [row & (VALID - 1) for row in rows if (row >> 16) & 1]
    assert words[3:6] == [ratio ** 3 // 2] * 3


def test_top_rows_take_the_ratio_from_the_last_reset_row():
    resets = [0, 0] + [1] * 78
    codes = [logic.REFUSED, logic.RATIO_CODES[8]] + [3, 2, 1, 0] * 19 + [3, 2]
    assert logic.top_rows(resets, [5] * 80, 104, codes=codes) == \
        logic.top_rows(resets, [5] * 80, 104, codes=[logic.RATIO_CODES[8]] * 80)


def test_top_rows_with_the_refused_code_tune_but_give_no_word():
    rows = logic.top_rows([0, 0] + [1] * 78, [5] * 80, 104, codes=[logic.REFUSED] * 80)
    assert rows[-1] >> TUNED == 1
    assert all(row & (VALID | (VALID - 1)) == 0 for row in rows)


def test_top_cases_cover_every_ratio_and_the_refused_code():
    held = set()
    for *_, resets, _, codes in logic.top_cases(dc_stream(logic.TOP_SAMPLES)):
        held |= {code for released, code in zip(resets, codes) if not released}
    assert held == {0, 1, 2, logic.REFUSED}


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


def test_top_whose_decimator_follows_the_ratio_late_fails(tmp_path):
    bits = logic.kd1s.simulate(logic.kd1s.Loop(), 1.63, logic.TOP_SAMPLES)[0]
    cases, stimulus, expected = logic.top_vectors(bits)
    plusargs = logic.write_cases(str(tmp_path), "top", cases, stimulus, expected)
    sources = [logic.TOP_BENCH, logic.COMPARATOR, os.path.join(CASES, "decimator_ratio_unheld.sv"), logic.TUNER_RTL,
               logic.TOP_RTL]
    assert logic.case_mismatches(logic.icarus(str(tmp_path), sources, "core_logic_tb", plusargs), len(cases),
                                 len(stimulus), "icarus") > 0


def test_reset_test_needs_its_ratio(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.icarus(str(tmp_path), logic.reset_sources(), "reset_tb", name="reset")


def test_undriven_tuned_counts_in_the_tuner_and_the_top(tmp_path):
    total, parts = reset_parts(tmp_path, tuner=os.path.join(CASES, "rctune_tuned_undriven.sv"))
    assert parts == {"reset_unknown_decimator": 0, "reset_unknown_tuner": RESET_RUNS * logic.RESET_SAMPLES,
                     "reset_unknown_top": RESET_RUNS * logic.RESET_SAMPLES}
    assert total == RESET_RUNS * 2 * logic.RESET_SAMPLES


def test_unreset_top_code_counts_five_bits_a_sample(tmp_path):
    total, parts = reset_parts(tmp_path, top=os.path.join(CASES, "core_logic_code_unreset.sv"))
    assert parts == {"reset_unknown_decimator": 0, "reset_unknown_tuner": 0,
                     "reset_unknown_top": RESET_RUNS * 5 * logic.RESET_SAMPLES}
    assert total == RESET_RUNS * 5 * logic.RESET_SAMPLES


# eight paths: the variant's decimator alone and core_logic8 through its retiming

def test_eight_path_rows_carry_a_byte_of_bits_under_rst_n_and_the_ratio():
    bits = np.zeros(16, dtype=int)
    bits[0] = 1
    bits[15] = 1
    stimulus, expected = logic.vectors([bits], [logic.RATIO_CODES[8]], paths=8)
    base = logic.RESET_ROWS - 1
    assert len(stimulus) == base + 2 + logic.TRAILING_ROWS
    assert stimulus[base] >> 9 == logic.RATIO_CODES[8]
    assert [(row >> 8) & 1 for row in stimulus[base:base + 2]] == [0, 1]
    assert stimulus[base] & 255 == 1
    assert stimulus[base + 1] & 255 == 128
    valid = [index for index, row in enumerate(expected) if row & VALID]
    assert valid[:2] == [base + 1, base + 2]
    # sample 0 at lag 7 of the first word and lag 15 of the second, sample 15 at lag 0
    assert [expected[index] & (VALID - 1) for index in valid[:2]] == [36, 28 + 1]


@pytest.mark.parametrize("paths, digits", [(4, 2), (8, 3)])
def test_stimulus_rows_take_the_digits_of_their_bits(paths, digits):
    assert logic.stimulus_digits(paths) == digits


def test_eight_path_ratio_needs_whole_frames():
    with pytest.raises(ValueError):
        logic.vectors([dc_stream(16)], [logic.RATIO_CODES[8]], paths=16)


def test_eight_path_decimator_at_every_ratio_and_the_refused_code_gives_no_mismatch(tmp_path):
    streams, codes = logic.decimator_streams([dc_stream(), dc_stream(256)])
    stimulus, expected = logic.vectors(streams, codes, paths=8)
    plusargs = logic.write_vectors(str(tmp_path), stimulus, expected, 8)
    output = logic.icarus(str(tmp_path), [logic.BENCH, logic.RTL8], "decimator_tb", plusargs, parameters={"PATHS": 8})
    words = sum(row >> 16 for row in expected)
    assert logic.figures(output, ["checked", "words", "mismatches"]) == \
        {"checked": len(stimulus), "words": words, "mismatches": 0}
    # frames of 64 and 32 with three trailing ones, a word every 1, 2 and 4 of them after the first
    assert words == (64 + 2) + (32 + 2) + (64 + 2) // 2 + (32 + 2) // 2 + 16 + 8


def top8_bench(folder, design=None, decision="0.68"):
    bits = logic.kd1s.simulate(logic.kd1s.Loop(), 1.63, 2 * logic.TOP_SAMPLES)[0]
    cases, stimulus, expected = logic.top_vectors(bits, 8)
    plusargs = logic.write_cases(str(folder), "top", cases, stimulus, expected, 8)
    sources = [logic.TOP8_BENCH, logic.COMPARATOR, logic.RTL8, logic.TUNER_RTL, design or logic.TOP8_RTL]
    output = logic.icarus(str(folder), sources, "core_logic8_tb", plusargs + [f"+decision_ns={decision}"])
    return logic.case_mismatches(output, len(cases), len(stimulus), "icarus")


@pytest.mark.parametrize("decision", ["0.37", "1.2"])
def test_variant_top_through_its_retiming_gives_no_mismatch(tmp_path, decision):
    assert top8_bench(tmp_path, decision=decision) == 0


@pytest.mark.parametrize("design", ["core_logic8_halves_swapped.sv", "core_logic8_one_strobe.sv"])
def test_variant_top_with_its_halves_swapped_or_on_one_strobe_fails(tmp_path, design):
    assert top8_bench(tmp_path, os.path.join(CASES, design)) > 0


@pytest.mark.parametrize("decision", ["0", "1.25", "none"])
def test_variant_top_bench_needs_a_decision_within_the_clock_high(tmp_path, decision):
    with pytest.raises(logic.BenchError):
        top8_bench(tmp_path, decision=decision)


def test_variant_reset_leaves_no_unknown_output(tmp_path):
    assert logic.reset_test(str(tmp_path), paths=8) == \
        (0, {"reset_unknown_decimator": 0, "reset_unknown_tuner": 0, "reset_unknown_top": 0})


def test_variant_top_with_valid_undriven_counts_one_bit_a_sample(tmp_path):
    sources = logic.reset_sources(logic.RTL8, top=os.path.join(CASES, "core_logic8_valid_undriven.sv"), paths=8)
    total, parts = logic.reset_test(str(tmp_path), sources, paths=8)
    assert parts == {"reset_unknown_decimator": 0, "reset_unknown_tuner": 0,
                     "reset_unknown_top": RESET_RUNS * logic.RESET_SAMPLES}
    assert total == RESET_RUNS * logic.RESET_SAMPLES


@pytest.mark.parametrize("argv", [["--paths", "6"], ["--paths"], ["--paths", "eight"]])
def test_path_count_other_than_four_or_eight_is_refused(argv):
    with pytest.raises(SystemExit):
        logic.arguments(argv + ["folder"])


def test_logic_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["--paths", "8"]) == 1
