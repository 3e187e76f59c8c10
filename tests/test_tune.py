import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bank_code  # noqa: E402
import tune  # noqa: E402
from wrdata import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log_with(tmp_path, text):
    path = tmp_path / "tune.log"
    path.write_text(text)
    return str(path)


def test_code_and_time_from_a_tuned_run():
    assert bank_code.read_tune(str(CASES / "tune_known.log")) == (13, pytest.approx(295.1027))


def test_a_run_that_never_tuned_fails():
    with pytest.raises(BenchError, match="tuned_ns"):
        bank_code.read_tune(str(CASES / "tune_untuned.log"))


def test_a_garbled_code_fails():
    with pytest.raises(BenchError):
        bank_code.read_tune(str(CASES / "tune_garbled.log"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        bank_code.read_tune(str(tmp_path / "tune.log"))


@pytest.mark.parametrize("code", ["13.5", "32", "-1"])
def test_a_code_off_the_range_fails(tmp_path, code):
    with pytest.raises(BenchError, match="code"):
        bank_code.read_tune(log_with(tmp_path, f"code = {code}\ntuned_ns = 295.1\n"))


def test_tuned_before_the_release_fails(tmp_path):
    with pytest.raises(BenchError, match="tuned_ns"):
        bank_code.read_tune(log_with(tmp_path, "code = 13\ntuned_ns = -5.0\n"))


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

    monkeypatch.setattr(tune.decks, "write_deck", write)
    monkeypatch.setattr(tune.decks, "simulate", lambda folder, name: str(CASES / "tune_products_known.log"))
    products = tune.measure_products(str(tmp_path), "header.spice", "cells.spice", code)
    assert written == {"template": "passives.sp", "parameters": [f".param code = {code}"]}
    assert products == pytest.approx({"rin_c1": 40.0, "r3_c2": 50.0, "r4_c2": 6.0})


def deck_that_logs(monkeypatch, case):
    monkeypatch.setattr(tune.decks, "write_deck", lambda *arguments, **keywords: None)
    monkeypatch.setattr(tune.decks, "simulate", lambda folder, name: str(CASES / case))


def test_run_tuner_gives_the_code_and_the_time(monkeypatch, tmp_path):
    deck_that_logs(monkeypatch, "tune_known.log")
    assert bank_code.run_tuner(str(tmp_path), "header.spice", "cells.spice") == (13, pytest.approx(295.1027))


def test_run_tuner_fails_when_the_deck_never_tunes(monkeypatch, tmp_path):
    deck_that_logs(monkeypatch, "tune_untuned.log")
    with pytest.raises(BenchError):
        bank_code.run_tuner(str(tmp_path), "header.spice", "cells.spice")


def test_decision_figures_from_a_trial():
    figures = tune.read_decision(str(CASES / "tune_decision_known.log"))
    assert figures["excess_mv"] == pytest.approx(3.225861)
    assert figures["tap_mv"] == pytest.approx(0.05413)
    assert figures["drift_mv"] == pytest.approx(-2.07583)
    assert figures["swing_low_mv"] == pytest.approx(-107.332)
    assert figures["above"] == 1


def test_a_trial_with_no_decision_reads_zero():
    assert tune.read_decision(str(CASES / "tune_decision_undecided.log"))["above"] == 0


def test_a_garbled_decision_fails(tmp_path):
    with pytest.raises(BenchError, match="above"):
        tune.read_decision(log_with(tmp_path, "excess_mv = 1.0\ntap_mv = 0.1\ndrift_mv = 0.5\nresolve_ns = 0.5\n"
                                              "swing_low_mv = -1.0\nswing_high_mv = 2.0\nabove = 0.5\n"))


def test_a_trial_without_its_figures_fails(tmp_path):
    with pytest.raises(BenchError, match="swing_low_mv"):
        tune.read_decision(log_with(tmp_path, "excess_mv = 1.0\ntap_mv = 0.1\ndrift_mv = 0.5\nresolve_ns = 0.5\n"
                                              "above = 1\n"))


def comparator(threshold_mv, at_zero_lead_mv=3.4, slope_mv_per_ns=20.0):
    """A trial whose replica ends at_zero_lead_mv above the tap and which turns at threshold_mv."""
    def trial(lead_ns):
        excess = at_zero_lead_mv + slope_mv_per_ns * lead_ns
        return {"excess_mv": excess, "above": 1 if excess > threshold_mv else -1}
    return trial


@pytest.mark.parametrize("threshold", [1.7, -1.7, 0.0, 9.0, -25.0])
def test_decision_error_finds_the_threshold_on_either_side(threshold):
    error, trials = tune.decision_error(comparator(threshold), limit=40)
    assert error == pytest.approx(threshold, abs=tune.RESOLUTION_MV)
    assert trials[0][0] == 0.0


def test_decision_error_from_a_replica_below_the_tap():
    error, _ = tune.decision_error(comparator(2.2, at_zero_lead_mv=-6.0))
    assert error == pytest.approx(2.2, abs=tune.RESOLUTION_MV)


def test_a_comparison_that_never_turns_fails():
    with pytest.raises(BenchError, match="trials"):
        tune.decision_error(lambda lead: {"excess_mv": 20.0 * lead, "above": 1})


def test_a_comparison_with_no_decision_fails():
    with pytest.raises(BenchError, match="no decision"):
        tune.decision_error(lambda lead: {"excess_mv": 20.0 * lead, "above": 0})


def test_a_comparison_with_no_decision_after_the_turn_fails():
    def trial(lead):
        excess = 3.4 + 20.0 * lead
        return {"excess_mv": excess, "above": 1 if lead == 0 else 0}

    with pytest.raises(BenchError, match="no decision"):
        tune.decision_error(trial)


def test_no_decision_while_halving_is_the_threshold():
    def trial(lead):
        excess = 3.4 + 20.0 * lead
        if abs(excess - 0.7) < 0.5:
            return {"excess_mv": excess, "above": 0}
        return {"excess_mv": excess, "above": 1 if excess > 0.7 else -1}

    error, trials = tune.decision_error(trial)
    assert error == pytest.approx(0.7, abs=0.5)
    assert trials[-1][1]["above"] == 0


def test_measure_decision_gives_the_first_trials_figures(monkeypatch, tmp_path):
    leads = []

    def run(folder, header, netlist, code, lead):
        leads.append((code, lead))
        excess = 3.4 + 20.0 * lead
        return {"excess_mv": excess, "above": 1 if excess > -1.0 else -1, "tap_mv": 0.3 + lead,
                "drift_mv": 2.0 - lead, "resolve_ns": 0.5, "swing_low_mv": -100.0 - lead, "swing_high_mv": excess}

    monkeypatch.setattr(tune, "run_decision", run)
    result = tune.measure_decision(str(tmp_path), "header.spice", "cells.spice", 13)
    assert result["decision_error_mv"] == pytest.approx(-1.0, abs=tune.RESOLUTION_MV)
    assert result["tap_mv"] == 0.3
    assert result["drift_mv"] == 2.0
    assert result["swing_low_mv"] == -100.0
    assert result["decision_trials"] == len(leads)
    assert {code for code, _ in leads} == {13}


def test_run_decision_sets_the_code_and_the_lead(monkeypatch, tmp_path):
    written = {}

    def write(template, folder, name, header, netlist, **keywords):
        written.update(template=template, parameters=keywords.get("parameters"))

    monkeypatch.setattr(tune.decks, "write_deck", write)
    monkeypatch.setattr(tune.decks, "simulate", lambda folder, name: str(CASES / "tune_decision_known.log"))
    tune.run_decision(str(tmp_path), "header.spice", "cells.spice", 13, -0.125)
    assert written["template"] == "tune_decision.sp"
    assert written["parameters"] == [".param code = 13", ".param lead = -0.125000"]


@pytest.mark.parametrize("start", [-134.0, 106.0])
def test_decision_error_reaches_a_far_threshold_within_the_trials(start):
    error, trials = tune.decision_error(comparator(0.6, at_zero_lead_mv=start))
    assert error == pytest.approx(0.6, abs=tune.RESOLUTION_MV)
    assert len(trials) <= tune.DECISION_TRIALS
