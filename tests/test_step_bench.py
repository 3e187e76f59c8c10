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
