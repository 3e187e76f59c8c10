import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bank_code  # noqa: E402
import tuned  # noqa: E402
from wrdata import BenchError  # noqa: E402


def test_parameters_come_from_the_rows_settings():
    environment = {"SIGNOFF_VRAIL": "1.65", "SIGNOFF_VREF_OHM": "50", "SIGNOFF_CORNER": "tt_1v80_27c"}
    lines = tuned.parameter_lines(["vrail", "vref_ohm", "tolerance"], environment)
    assert lines == [".param vrail = 1.65", ".param vref_ohm = 50"]


def test_a_garbled_parameter_fails():
    with pytest.raises(BenchError, match="SIGNOFF_VRAIL"):
        tuned.parameter_lines(["vrail"], {"SIGNOFF_VRAIL": "1.6.5"})


def test_printed_figures_keep_numbers_in_order(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: dc_track\nvdda_mw = 3.210e+00\nreltol 3e-3\nout1_min_v = 5.5e-01\n"
                   "pavg = -1.78e-03 from= 2.0e-07 to= 1.2e-06\nnote = none\nvdda_mw = 3.3\n")
    assert tuned.printed_figures(log) == [("vdda_mw", "3.210e+00"), ("out1_min_v", "5.5e-01"), ("vdda_mw", "3.3")]


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        tuned.printed_figures(tmp_path / "missing.log")


@pytest.mark.parametrize("text, code", [("0", 0), ("13", 13), ("31.0", 31)])
def test_a_forced_code_is_read(text, code):
    assert bank_code.forced_code(text) == code


@pytest.mark.parametrize("text", ["32", "-1", "12.5", "twelve", ""])
def test_a_forced_code_out_of_range_or_garbled_fails(text):
    with pytest.raises(BenchError, match="SIGNOFF_CODE"):
        bank_code.forced_code(text)


def test_the_tuner_runs_unless_a_code_is_forced(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert bank_code.from_tuner()
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    assert not bank_code.from_tuner()
    assert bank_code.bench_code() == 7


def test_the_tuner_needs_the_run_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bank_code.bench_code()


def test_the_code_line():
    assert bank_code.code_parameters(30) == [".param code = 30"]


def test_a_fixed_setting_becomes_a_parameter():
    assert tuned.fixed_lines(["samples=140", "vref_ohm=5"]) == [".param samples = 140", ".param vref_ohm = 5"]


@pytest.mark.parametrize("setting", ["samples", "samples=", "samples=1.4.0", "=140", "two words=1"])
def test_a_garbled_setting_fails(setting):
    with pytest.raises(BenchError):
        tuned.fixed_lines([setting])


@pytest.mark.parametrize("deck", ["dc_track.sp", "tone.sp"])
def test_whole_modulator_decks_hold_the_tuner_tuned(deck):
    # the tuner's threshold divider is off only while tuned is high, and would load the references
    idle = (ROOT / "benches" / "sources.spice").read_text()
    body = idle[idle.index(".subckt tuner_idle"):idle.index(".ends tuner_idle")]
    assert "vtuned tuned vssa {vdd}" in body
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    assert "xidle reset charge strobe tuned 0 tuner_idle" in lines
    top = next(index for index, line in enumerate(lines) if line.startswith("xdut "))
    assert "tuned" in " ".join(lines[top:top + 2]).split()
