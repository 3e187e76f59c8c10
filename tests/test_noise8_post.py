import os
import shutil

import pytest

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def place(folder, held="noise8_held_small.txt", dump="noise8_dump_small.txt"):
    for scheme, case in (("held", held), ("dump", dump)):
        if case is not None:
            shutil.copy(os.path.join(CASES, case), os.path.join(folder, f"noise8_{scheme}.raw"))


def test_both_quantizers_add_in_power_for_each_scheme(tmp_path):
    place(tmp_path)
    code, figures = run_post("noise8_post.py", tmp_path)
    assert code == 0
    assert figures["noise8_held_rin_roff_rf_uv"] == pytest.approx(12.0, abs=1e-3)
    assert figures["noise8_held_ota1_input_pair_uv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["noise8_held_ota1_flicker_uv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["noise8_held_total_uv"] == pytest.approx(13.0, abs=1e-3)
    assert figures["noise8_dump_rin_roff_rf_uv"] == pytest.approx(7.2, abs=1e-3)
    assert figures["noise8_dump_ota1_input_pair_uv"] == pytest.approx(4.272, abs=1e-3)
    assert figures["noise8_dump_total_uv"] == pytest.approx(8.372, abs=1e-3)


def test_schemes_are_not_swapped(tmp_path):
    place(tmp_path, held="noise8_dump_small.txt", dump="noise8_held_small.txt")
    code, figures = run_post("noise8_post.py", tmp_path)
    assert code == 0
    assert figures["noise8_held_total_uv"] == pytest.approx(8.372, abs=1e-3)
    assert figures["noise8_dump_total_uv"] == pytest.approx(13.0, abs=1e-3)


def test_a_plot_without_the_second_quantizer_fails(tmp_path):
    place(tmp_path, held="noise_totals_small.txt")
    code, figures = run_post("noise8_post.py", tmp_path)
    assert code != 0 and figures == {}


@pytest.mark.parametrize("held, dump", [(None, "noise8_dump_small.txt"), ("noise8_held_small.txt", None),
                                        ("noise_totals_garbled.txt", "noise8_dump_small.txt")])
def test_missing_or_garbled_plot_fails(tmp_path, held, dump):
    place(tmp_path, held=held, dump=dump)
    code, figures = run_post("noise8_post.py", tmp_path)
    assert code != 0 and figures == {}
