import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import choose  # noqa: E402

CASES = ROOT / "tests" / "cases"


def corner_in(tmp_path, text):
    (tmp_path / "tune").mkdir()
    shutil.copy(CASES / "tune_known.log", tmp_path / "tune" / "tune.log")
    log = tmp_path / "command.log"
    log.write_text(text)
    return choose.Corner(str(log))


def test_lead_units_come_from_the_tuned_code(tmp_path):
    # code 13: C1 is 200 units and C2 50 units
    corner = corner_in(tmp_path, "r2_kohm = 2.27844\nclead1_pf = 0.19845\nc1_pf = 3.96896\n"
                                 "r4_kohm = 6.07702\nclead2_pf = 0.15876\nc2_pf = 0.99224\nnote = none\n")
    assert corner.unit1_pf == pytest.approx(3.96896 / 200)
    assert corner.lead_units() == (10, 8)


def test_a_variant_scales_both_resistors_and_sets_the_leads(tmp_path):
    corner = corner_in(tmp_path, "r2_kohm = 2.0\nclead1_pf = 0.2\nc1_pf = 4.0\nr4_kohm = 6.0\nclead2_pf = 0.16\n"
                                 "c2_pf = 1.0\nunit_kohm = 1.65874\n")
    figures = choose.variant(corner, 0.75, 0.5, 13, 12)
    assert figures["r2_kohm"] == pytest.approx(1.5) and figures["r4_kohm"] == pytest.approx(3.0)
    assert figures["clead1_pf"] == pytest.approx(13 * 0.02) and figures["clead2_pf"] == pytest.approx(12 * 0.02)
    assert figures["unit_kohm"] == 1.65874 and corner.figures["r2_kohm"] == 2.0


def test_record_centres_are_0_3_mv_apart_about_1_80_v():
    assert choose.centres(4) == pytest.approx([1.79955, 1.79985, 1.80015, 1.80045])
