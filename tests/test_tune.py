import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tune  # noqa: E402
from wrdata import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log_with(tmp_path, text):
    path = tmp_path / "tune.log"
    path.write_text(text)
    return str(path)


def test_code_and_time_from_a_tuned_run():
    assert tune.read_tune(str(CASES / "tune_known.log")) == (13, pytest.approx(295.1027))


def test_a_run_that_never_tuned_fails():
    with pytest.raises(BenchError, match="tuned_ns"):
        tune.read_tune(str(CASES / "tune_untuned.log"))


def test_a_garbled_code_fails():
    with pytest.raises(BenchError):
        tune.read_tune(str(CASES / "tune_garbled.log"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        tune.read_tune(str(tmp_path / "tune.log"))


@pytest.mark.parametrize("code", ["13.5", "32", "-1"])
def test_a_code_off_the_range_fails(tmp_path, code):
    with pytest.raises(BenchError, match="code"):
        tune.read_tune(log_with(tmp_path, f"code = {code}\ntuned_ns = 295.1\n"))


def test_tuned_before_the_release_fails(tmp_path):
    with pytest.raises(BenchError, match="tuned_ns"):
        tune.read_tune(log_with(tmp_path, "code = 13\ntuned_ns = -5.0\n"))


def test_residuals_known_answer():
    products = {"rin_c1": tune.TARGET_NS["rin_c1"] * 1.02, "r3_c2": tune.TARGET_NS["r3_c2"] * 0.99,
                "r4_c2": tune.TARGET_NS["r4_c2"] * 2}
    result = tune.residuals(products)
    assert result["residual_rin_c1_pct"] == pytest.approx(2.0)
    assert result["residual_r3_c2_pct"] == pytest.approx(-1.0)
    assert result["residual_r4_c2_pct"] == pytest.approx(100.0)
    assert result["residual_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("low, high", [(0.975, 1.01), (1.01, 0.975)])
def test_worst_residual_is_the_largest_magnitude_in_either_order(low, high):
    targets = {"rin_c1": 10.0, "r3_c2": 20.0, "r4_c2": 5.0}
    products = {"rin_c1": 10.0 * low, "r3_c2": 20.0 * high, "r4_c2": 5.0}
    assert tune.residuals(products, targets)["residual_pct"] == pytest.approx(2.5)


def test_a_missing_product_fails():
    with pytest.raises(BenchError, match="r4_c2"):
        tune.residuals({"rin_c1": 39.5, "r3_c2": 50.0})


@pytest.mark.parametrize("value", [0.0, -39.5, float("nan")])
def test_a_product_that_is_not_positive_fails(value):
    with pytest.raises(BenchError):
        tune.residuals({"rin_c1": value, "r3_c2": 50.0, "r4_c2": 6.1})


def test_products_from_the_printed_values():
    values = {"rin_kohm": 10.0, "r3_kohm": 50.0, "r4_kohm": 6.0, "c1_pf": 4.0, "c2_pf": 1.0}
    assert tune.products_from(values) == {"rin_c1": 40.0, "r3_c2": 50.0, "r4_c2": 6.0}


@pytest.mark.parametrize("code", [0, 13, 31])
def test_products_come_from_the_loops_cells_at_the_code(monkeypatch, tmp_path, code):
    written = {}

    def write(template, folder, name, header, netlist, **keywords):
        written.update(template=template, parameters=keywords.get("parameters"))

    monkeypatch.setattr(tune.model_bench, "write_deck", write)
    monkeypatch.setattr(tune.model_bench, "simulate", lambda folder, name: str(CASES / "tune_products_known.log"))
    products = tune.measure_products(str(tmp_path), "header.spice", "cells.spice", code)
    assert written == {"template": "passives.sp", "parameters": [f".param code = {code}"]}
    assert products == pytest.approx({"rin_c1": 40.0, "r3_c2": 50.0, "r4_c2": 6.0})


def deck_that_logs(monkeypatch, case):
    monkeypatch.setattr(tune.model_bench, "write_deck", lambda *arguments, **keywords: None)
    monkeypatch.setattr(tune.model_bench, "simulate", lambda folder, name: str(CASES / case))


def test_run_tuner_gives_the_code_and_the_time(monkeypatch, tmp_path):
    deck_that_logs(monkeypatch, "tune_known.log")
    assert tune.run_tuner(str(tmp_path), "header.spice", "cells.spice") == (13, pytest.approx(295.1027))


def test_run_tuner_fails_when_the_deck_never_tunes(monkeypatch, tmp_path):
    deck_that_logs(monkeypatch, "tune_untuned.log")
    with pytest.raises(BenchError):
        tune.run_tuner(str(tmp_path), "header.spice", "cells.spice")
