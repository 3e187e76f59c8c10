import os
import shutil

import pytest

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(folder):
    return run_post("noise_post.py", folder)


def place(folder, case, text=None):
    target = os.path.join(folder, "noise_totals.raw")
    if text is None:
        shutil.copy(os.path.join(CASES, case), target)
    else:
        with open(target, "w") as handle:
            handle.write(text)


def case_text(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.read()


def test_groups_add_in_power(tmp_path):
    place(tmp_path, "noise_totals_small.txt")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise_ota1_input_pair_uv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["noise_rin_roff_rf_uv"] == pytest.approx(12.0, abs=1e-3)
    assert figures["noise_ota1_current_sources_uv"] == 0.0


def test_partial_sources_are_not_counted_twice(tmp_path):
    place(tmp_path, "noise_totals_small.txt")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise_ota1_flicker_uv"] == pytest.approx(2.0, abs=1e-3)
    assert sum(value ** 2 for name, value in figures.items()
               if name != "noise_ota1_flicker_uv") == pytest.approx(13.0 ** 2, rel=1e-6)


def test_input_pair_is_not_taken_for_bias(tmp_path):
    text = case_text("noise_totals_small.txt").replace("xota1.xmib.", "xota1.xmnr.")
    place(tmp_path, None, text)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise_ota1_input_pair_uv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["noise_ota1_bias_uv"] == pytest.approx(4.0, abs=1e-3)


def test_groups_that_miss_the_total_fail(tmp_path):
    text = case_text("noise_totals_small.txt").replace("1.300000000000000e-05", "2.600000000000000e-05")
    place(tmp_path, None, text)
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_file_fails(tmp_path):
    place(tmp_path, "noise_totals_garbled.txt")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_file_without_total_fails(tmp_path):
    text = case_text("noise_totals_small.txt").replace("v(inoise_total)", "v(inoise_sum)")
    place(tmp_path, None, text)
    code, _ = run(tmp_path)
    assert code != 0
