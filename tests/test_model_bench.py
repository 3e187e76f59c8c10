import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from wrdata import BenchError  # noqa: E402


def test_deck_takes_its_cells_from_the_netlist(tmp_path):
    path = model_bench.write_deck("windows.sp", tmp_path, "windows", "/run/header.spice", "/run/cells.spice",
                                  ["save v(extra)"], ["wrdata extra.txt v(extra)"])
    lines = Path(path).read_text().splitlines()
    assert lines[0].startswith("windows:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("cells/quantizer.spice" in line for line in lines)
    assert f".include {ROOT}/cells/integrator1.spice" in lines
    assert lines.index("save v(extra)") == lines.index("run") - 1
    assert lines.index("wrdata extra.txt v(extra)") == lines.index(".endc") - 1


def test_deck_without_a_run_line_fails(tmp_path):
    with pytest.raises(BenchError, match="run"):
        model_bench.write_deck("passives.sp", tmp_path, "passives", "h", "n", ["save v(extra)"])


def test_mismatch_is_switched_off_for_the_amplifier_decks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 2\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=2\n")
    nominal = Path(model_bench.without_mismatch(tmp_path, header))
    assert nominal != header
    assert nominal.read_text() == "* tt sample 2\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=2\n"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert Path(model_bench.without_mismatch(tmp_path, header)) == header
