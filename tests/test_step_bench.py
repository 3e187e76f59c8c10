import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
import step_bench  # noqa: E402
from wrdata import BenchError  # noqa: E402


def test_step_deck_without_the_assistant_writes_its_own_table(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text("step: title\nxassist b0 low vrefp vrefn out1 vdda 0 assist\nXASSIST2 a b\n+ c assist\n"
                    "xota1 vcm s out1 ib1 vdda 0 ota\n.ic v(out1)=0.9\n.ic v(xassist.x)=0.9 v(xassist.top)=0.9\n"
                    "save v(s)\n+ v(xassist.x)\nwrdata step.txt v(s)\n+ v(xassist.x)\n.end\n")
    copy = Path(step_bench.without_assist(str(deck), "step_alone"))
    text = copy.read_text()
    assert copy.name == "step_alone.sp"
    assert "assist" not in text.lower() and "xota1" in text and "wrdata step_alone.txt" in text
    # the table keeps its columns, the assistant's filled with vcm, and the first integrator's start
    assert text.count("+ v(vcm)") == 2 and ".ic v(out1)=0.9" in text
    assert "xassist b0" in deck.read_text()


def test_bank_code_from_the_deck_parameters():
    assert model_bench.parameter_code([".param vrail = 1.8", ".param code = 13"]) == 13
    with pytest.raises(BenchError):
        model_bench.parameter_code([".param vrail = 1.8"])


def test_a_still_assistant_leaves_the_transistors_figures_and_no_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(step_bench.decks, "signoff_files", lambda: (str(tmp_path), "header", "netlist"))
    monkeypatch.setattr(step_bench.bank_code, "bench_code", lambda: 13)
    monkeypatch.setattr(step_bench.block_figures, "assist_block", lambda netlist: ".subckt assist\n.ends")
    monkeypatch.setattr(step_bench, "run_decks", lambda *arguments: None)
    moved = {"paths": [(1e-9, 0, 0.6)], "assist": [(1e-9, -0.6)]}
    still = {"paths": [(1e-9, 0, 0.6)], "assist": []}
    tables = {"step": ({"s_peak_fall_mv": -41.0, "s_peak_rise_mv": 44.0}, still, {}),
              "step_alone": ({"s_peak_fall_mv": -40.0, "s_peak_rise_mv": 45.0}, moved, {})}
    monkeypatch.setattr(step_bench.step_post, "transistor_figures", lambda folder, name, *shape: tables[name])
    monkeypatch.setattr(step_bench.step_post, "summary", lambda figures, prefix: {})
    assert step_bench.main() == 0
    captured = capsys.readouterr()
    assert "s_peak_rise_mv = 44" in captured.out and "alone_s_peak_rise_mv = 45" in captured.out
    assert "model_" not in captured.out and "never swings" in captured.err

    # with nothing printed the bench fails
    def broken(folder, name, *shape):
        raise BenchError("step.txt is missing")

    monkeypatch.setattr(step_bench.step_post, "transistor_figures", broken)
    assert step_bench.main() == 1
