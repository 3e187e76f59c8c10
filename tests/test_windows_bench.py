import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import windows_bench  # noqa: E402
import windows_post  # noqa: E402
from wrdata import BenchError  # noqa: E402


def schematic_netlist(tmp_path, top):
    """The top cell's schematic with its comparator and fbpath, as one netlist file."""
    names = ("comparator.spice", "fbpath.spice", f"{top}.spice")
    text = "\n".join((ROOT / "cells" / name).read_text() for name in names)
    path = tmp_path / f"{top}_netlist.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")))
    return path


@pytest.fixture
def captured(monkeypatch):
    """Runs the bench with ngspice and the post script replaced, keeping what they were given."""
    seen = {}
    monkeypatch.setenv("SIGNOFF_CODE", "13")
    monkeypatch.setattr(decks, "simulate", lambda folder, name: seen.setdefault("deck", name))
    monkeypatch.setattr(windows_post, "read_columns", lambda path, paths: seen.setdefault("paths", paths))
    monkeypatch.setattr(windows_post, "analyse", lambda columns, timing: {"gap_ps": 1.0, "timing": timing})
    return seen


@pytest.mark.parametrize("paths,deck,top,window", [(4, "windows", "quantizer", 5e-9),
                                                   (8, "windows8", "quantizer8", 2.5e-9)])
def test_each_path_count_runs_its_own_deck_on_every_gate(tmp_path, captured, paths, deck, top, window):
    figures = windows_bench.run(str(tmp_path), "header.spice", str(schematic_netlist(tmp_path, top)), paths=paths)
    assert captured == {"deck": deck, "paths": paths}
    assert figures["timing"].paths == paths and figures["timing"].window == window
    text = (tmp_path / f"{deck}.sp").read_text()
    assert ".param code = 13" in text
    for path in range(paths):
        for kind in ("vrefp", "vrefn", "hold"):
            assert f"gate_{kind}{path} =" in text
    assert f"gate_hold{paths} =" not in text


def test_four_path_netlist_fails_the_eight_path_bench(tmp_path, captured):
    with pytest.raises(BenchError, match="quantizer8"):
        windows_bench.run(str(tmp_path), "header.spice", str(schematic_netlist(tmp_path, "quantizer")), paths=8)


def test_unknown_path_count_fails(tmp_path):
    with pytest.raises(BenchError, match="6 paths"):
        windows_bench.run(str(tmp_path), "header.spice", "netlist.spice", paths=6)
    with pytest.raises(SystemExit):
        windows_bench.main(["--paths", "6"])


def test_missing_signoff_files_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert windows_bench.main(["--paths", "8"]) == 1
