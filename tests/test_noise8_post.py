import os
import shutil

import pytest

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(folder):
    return run_post("noise8_post.py", folder)


def place(folder, case, text=None):
    target = os.path.join(folder, "noise8_totals.raw")
    if text is None:
        shutil.copy(os.path.join(CASES, case), target)
    else:
        with open(target, "w") as handle:
            handle.write(text)


def case_text(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.read()


def test_groups_add_in_power(tmp_path):
    place(tmp_path, "noise8_totals_small.txt")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise8_ota1_input_pair_uv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["noise8_ota1_current_sources_uv"] == pytest.approx(6.0, abs=1e-3)
    assert figures["noise8_rin_roff_rf_uv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["noise8_integrator2_uv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["noise8_total_uv"] == pytest.approx(12.728, abs=1e-3)


def test_flicker_is_ota1s_own(tmp_path):
    place(tmp_path, "noise8_totals_small.txt")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise8_ota1_flicker_uv"] == pytest.approx((2.0 ** 2 + 6.0 ** 2) ** 0.5, abs=1e-3)


def test_amplifiers_are_not_swapped(tmp_path):
    text = case_text("noise8_totals_small.txt")
    text = text.replace("xota2.xmia.", "xota9.xmia.").replace("xota1.xmsna.", "xota2.xmsna.").replace("xota9.xmia.", "xota1.xmsna.")
    place(tmp_path, None, text)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["noise8_ota1_current_sources_uv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["noise8_integrator2_uv"] == pytest.approx(6.0, abs=1e-3)


def test_a_plot_without_the_quantizer_fails(tmp_path):
    text = case_text("noise8_totals_small.txt").replace("r.xquant.", "r.xother.")
    place(tmp_path, None, text)
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}


def test_groups_that_miss_the_total_fail(tmp_path):
    text = case_text("noise8_totals_small.txt").replace("1.272792206135786e-05", "2.545584412271572e-05")
    place(tmp_path, None, text)
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}


def test_the_four_path_file_name_is_not_read(tmp_path):
    shutil.copy(os.path.join(CASES, "noise8_totals_small.txt"), os.path.join(tmp_path, "noise_totals.raw"))
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}


@pytest.mark.parametrize("case", ["noise_totals_garbled.txt", None])
def test_missing_or_garbled_plot_fails(tmp_path, case):
    if case is not None:
        place(tmp_path, case)
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
