import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bitmean  # noqa: E402
import model8_bench  # noqa: E402
from wrdata import BenchError  # noqa: E402


def write_run(folder, bits, rail, vdda_mw, vdda=1.8, first_path=0):
    """A dc_track8 run folder: rows 2.5 ns apart with one comparator clock high, and the deck's log."""
    os.makedirs(folder, exist_ok=True)
    rows = []
    for n, bit in enumerate(bits):
        path = (n + first_path) % 8
        clocks = [vdda if k == path else 0.0 for k in range(8)]
        held = [0.0] * 8
        held[path] = vdda * bit
        values = clocks + held + [rail, vdda]
        time = 122.25e-9 + 2.5e-9 * n
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    with open(os.path.join(folder, "bits.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    with open(os.path.join(folder, "dc_track8.log"), "w") as handle:
        handle.write(f"vdda_mw = {vdda_mw}\n")
    return folder


def pattern(ones, length, period=8):
    return [1 if (n % period) < ones else 0 for n in range(length)]


def test_error_from_the_bits_of_eight_paths(tmp_path):
    # three ones in eight read 1.30 + 0.375 V, so a rail of 1.65 V reads 25 mV high
    run = write_run(tmp_path / "run", pattern(3, 144), rail=1.65, vdda_mw=5.0, first_path=3)
    error, rail = model8_bench.transistor_error_mv(str(run))
    assert rail == pytest.approx(1.65)
    assert error == pytest.approx(25.0, abs=0.5)


def test_worst_error_and_larger_power_in_both_orders(tmp_path):
    low = write_run(tmp_path / "low", pattern(2, 144), rail=1.50, vdda_mw=5.2)
    high = write_run(tmp_path / "high", pattern(6, 144), rail=2.10, vdda_mw=6.1)
    result, errors = model8_bench.transistor_figures({1.50: str(low), 2.10: str(high)})
    assert errors[1.50] == pytest.approx(50.0, abs=0.5)
    assert errors[2.10] == pytest.approx(-50.0, abs=0.5)
    assert result["transistor_error_mv"] == pytest.approx(50.0, abs=0.5)
    assert result["vdda_mw"] == pytest.approx(6.1)
    assert result["transistor_error_1v50_mv"] == pytest.approx(50.0, abs=0.5)
    low = write_run(tmp_path / "low2", pattern(2, 144), rail=1.55, vdda_mw=6.3)
    result, _ = model8_bench.transistor_figures({1.50: str(low), 2.10: str(high)})
    assert result["vdda_mw"] == pytest.approx(6.3)
    assert result["transistor_error_mv"] == pytest.approx(50.0, abs=0.5)


def test_two_clocks_high_fail(tmp_path):
    run = write_run(tmp_path / "run", pattern(3, 144), rail=1.65, vdda_mw=5.0)
    table = np.loadtxt(run / "bits.txt")
    table[10, 3] = 1.8
    np.savetxt(run / "bits.txt", table)
    with pytest.raises(BenchError):
        model8_bench.transistor_error_mv(str(run))


def test_four_path_table_fails(tmp_path):
    columns = len(bitmean.COLUMNS)
    np.savetxt(tmp_path / "bits.txt", np.ones((144, 2 * columns)))
    with pytest.raises(BenchError):
        model8_bench.transistor_error_mv(str(tmp_path))


def test_missing_run_fails(tmp_path):
    with pytest.raises((BenchError, OSError)):
        model8_bench.transistor_figures({1.50: str(tmp_path / "none")})


def test_error_figures_worst_middle_rail_and_delta_in_both_orders():
    errors = {1.50: 1.0, 1.65: -4.0, 1.80: 2.0, 1.95: 3.0, 2.10: -6.0}
    result = model8_bench.error_figures(errors, {1.50: 3.5, 2.10: -5.0})
    assert result["model_error_middle_mv"] == pytest.approx(4.0)
    assert result["delta_mv"] == pytest.approx(2.5)
    assert result["model_error_1v65_mv"] == pytest.approx(-4.0)
    errors = {1.50: 1.0, 1.65: 2.0, 1.80: 2.0, 1.95: -7.0, 2.10: -6.0}
    result = model8_bench.error_figures(errors, {1.50: 1.5, 2.10: -2.0})
    assert result["model_error_middle_mv"] == pytest.approx(7.0)
    assert result["delta_mv"] == pytest.approx(4.0)


def test_error_figures_need_both_span_ends():
    errors = {rail: 0.0 for rail in model8_bench.MODEL_RAILS}
    with pytest.raises(BenchError):
        model8_bench.error_figures(errors, {1.50: 0.0})


def eight_path_figures():
    sys.path.insert(0, os.path.join(ROOT, "tests"))
    from test_model import FIGURES
    figures = {name: value for name, value in FIGURES.items() if not name[-1].isdigit() and "_ns" not in name
               and not any(name.startswith(prefix) for prefix in ("charge", "rf", "lag", "start", "width", "sample",
                                                                    "open", "delay", "regeneration"))}
    figures.update({name: value for name, value in FIGURES.items() if name.startswith("amp")})
    for path in range(8):
        figures.update({f"charge{path}": 0.95 + 0.002 * path, f"rf{path}": 1.001, f"lag{path}_ns": 0.45,
                        f"start{path}_ns": (1.6 + 2.5 * path) % 20, f"width{path}_ns": 2.4,
                        f"sample{path}_ns": 0.3, f"open{path}_ns": 1.5, f"delay{path}_bit0_ns": 0.5,
                        f"delay{path}_bit1_ns": 0.45, f"regeneration{path}_ps": 60.0})
    figures.update({"rin_units": 5.875, "roff_units": 47 / 12})
    return figures


def test_eight_path_loop_from_its_figures():
    loop = model8_bench.loop(eight_path_figures())
    assert loop.paths == 8 and loop.period == pytest.approx(2.5e-9)
    assert loop.clock_high == pytest.approx(1.25e-9)
    # each path's own Rf divides its charge: 0.96 of the replica's unit charge over 1.001
    assert loop.depth[5].mean() == pytest.approx(0.96, rel=1e-3)
    assert loop.window_width[0] == pytest.approx(0.95 * 2.5e-9, rel=1e-3)
    charge = loop.depth[5, 0] * (loop.vrefp - loop.vcm) * loop.period / loop.rf(5)
    assert charge == pytest.approx(0.96 / 1.001 * 0.6 * loop.period / (7 * loop.unit), rel=1e-3)
    assert loop.rin == pytest.approx(5.875 * loop.unit) and loop.roff == pytest.approx(47 / 12 * loop.unit)
    figures = eight_path_figures()
    del figures["rin_units"]
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import blocks
    with pytest.raises(blocks.FigureError, match="rin_units"):
        model8_bench.loop(figures)


def test_eight_path_windows_outside_their_period_fail():
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import blocks
    figures = eight_path_figures()
    figures["width3_ns"] = 4.8
    with pytest.raises(blocks.FigureError, match="width3_ns"):
        model8_bench.loop(figures)
    figures = eight_path_figures()
    with pytest.raises(blocks.FigureError, match="width0_ns"):
        blocks.loop_from_figures(figures)
    del figures["charge7"]
    with pytest.raises(blocks.FigureError, match="charge7"):
        model8_bench.loop(figures)


def test_report_prints_each_figure_once_with_its_first_value(capsys):
    import model_bench
    report = model_bench.Report()
    report({"gap_ps": 170.642, "d_vrefp": 0.968433})
    report({"gap_ps": 1.0, "vdda_mw": 5.70456})
    assert capsys.readouterr().out.splitlines() == ["gap_ps = 170.642", "d_vrefp = 0.968433", "vdda_mw = 5.70456"]
    assert report.shown == {"gap_ps", "d_vrefp", "vdda_mw"}


def window_figures(charge_pct=0.1):
    windows = {name: 1.0 for name in model8_bench.WINDOW_FIGURES}
    windows["path_spread_charge_pct"] = charge_pct
    for path in range(8):
        windows[f"hold_overlap{path}_ps"] = 10.0 + path
        windows[f"hold_current{path}_ua"] = 30.0 - path
    return windows


def test_edge_part_in_ps_of_the_window():
    # 0.1 % of a 2.5 ns window is 2.5 ps
    result = model8_bench.window_report(window_figures(0.1))
    assert result["path_spread_edge_ps"] == pytest.approx(2.5)
    assert model8_bench.window_report(window_figures(0.2))["path_spread_edge_ps"] == pytest.approx(5.0)
    assert result["hold_overlap7_ps"] == 17.0
    assert result["hold_current0_ua"] == 30.0


def test_window_report_without_a_hold_figure_fails():
    windows = window_figures()
    del windows["hold_current7_ua"]
    with pytest.raises(BenchError):
        model8_bench.window_report(windows)


def test_droop_at_ratio_16_in_the_droop8_deck_time(tmp_path):
    import shutil
    import droop
    import model_bench
    os.makedirs(tmp_path / "tune")
    shutil.copy(os.path.join(ROOT, "tests", "cases", "tune_known.log"), tmp_path / "tune" / "tune.log")
    figures = {**eight_path_figures(), "frame_start_ns": 8.6}
    steps = model8_bench.DROOP_STEPS
    assert len(steps) == 40 and steps[-1] - steps[0] == pytest.approx(39e-9)
    result = model_bench.droop_figures(figures, str(tmp_path), model8_bench.loop(figures), droop.EIGHT_PATHS,
                                       steps, model8_bench.DROOP_SEEDS)
    # tuned 295.1 ns after the release is 14 clk50 edges on, so the decimator starts at sample 144
    assert np.min(np.abs(1e9 * steps - result["droop_worst_step_ns"])) < 1e-6
    assert 1500 <= result["droop_first_word_ns"] - result["droop_worst_step_ns"] < 1540
    assert result["droop_samples"] == sum(droop.simulated_samples(step - 8.6e-9, 144, timing=droop.EIGHT_PATHS)
                                          for step in steps)
    assert 0 < result["droop_worst_mv"] < 50 and result["droop_cpu_s"] > 0


def test_droop_at_ratio_16_with_the_four_path_timing_fails(tmp_path):
    import shutil
    import droop
    import model_bench
    os.makedirs(tmp_path / "tune")
    shutil.copy(os.path.join(ROOT, "tests", "cases", "tune_known.log"), tmp_path / "tune" / "tune.log")
    figures = {**eight_path_figures(), "frame_start_ns": 8.6}
    with pytest.raises(droop.DroopError):
        model_bench.droop_figures(figures, str(tmp_path), model8_bench.loop(figures))


def write_passives(folder, ohms, currents, rin=5.875 * 1658.7, roff=47 / 12 * 1658.7):
    os.makedirs(folder, exist_ok=True)
    lines = [f"rf{path}_kohm = {1e-3 * ohm:.6e}" for path, ohm in enumerate(ohms)]
    lines += [f"rin_cell_kohm = {1e-3 * rin:.6e}", f"roff_cell_kohm = {1e-3 * roff:.6e}"]
    lines += [f"pin{path}_ua = {1e6 * current:.6e}" for path, current in enumerate(currents)]
    log = os.path.join(folder, "passives8.log")
    with open(log, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return log


def test_settled_resistors_over_the_unit(tmp_path):
    # a seventh of a unit more on path 3 reads 50/49 of the seven units, the others exactly seven
    unit = 1658.7
    ohms = [7 * unit] * 8
    ohms[3] = (7 + 1 / 7) * unit
    log = write_passives(tmp_path, ohms, [0.6 / (ohm + 300) for ohm in ohms])
    result = model8_bench.settled_resistors(log, unit * 1e-3)
    assert result["rf3"] == pytest.approx(50 / 49, rel=1e-6)
    assert result["rf0"] == pytest.approx(1.0, rel=1e-6)
    assert result["rin_units"] == pytest.approx(5.875, rel=1e-6)
    assert result["roff_units"] == pytest.approx(47 / 12, rel=1e-6)
    assert sorted(result) == sorted([f"rf{path}" for path in range(8)] + ["rin_units", "roff_units"])
    # rin and roff swapped in the log read outside their ranges
    log = write_passives(tmp_path / "swapped", ohms, [0.6 / (ohm + 300) for ohm in ohms],
                         rin=47 / 12 * unit, roff=5.875 * unit)
    with pytest.raises(BenchError):
        model8_bench.settled_resistors(log, unit * 1e-3)


def test_settled_resistors_fail_on_a_closed_window_or_a_garbled_log(tmp_path):
    unit = 1658.7
    ohms = [7 * unit] * 8
    currents = [0.6 / (ohm + 300) for ohm in ohms]
    currents[5] = 1e-9
    with pytest.raises(BenchError):
        model8_bench.settled_resistors(write_passives(tmp_path / "closed", ohms, currents), unit * 1e-3)
    log = write_passives(tmp_path / "garbled", ohms, [0.6 / (ohm + 300) for ohm in ohms])
    with open(log) as handle:
        text = handle.read().replace("rf6_kohm = ", "rf6_kohm = nan")
    with open(log, "w") as handle:
        handle.write(text)
    with pytest.raises(BenchError):
        model8_bench.settled_resistors(log, unit * 1e-3)
    with open(log, "w") as handle:
        handle.write("rf0_kohm = 11.6\n")
    with pytest.raises(BenchError):
        model8_bench.settled_resistors(log, unit * 1e-3)
    with pytest.raises(BenchError):
        model8_bench.settled_resistors(str(tmp_path / "none.log"), unit * 1e-3)


def test_branch_figures_take_the_assistant_on_half_c1s_units(tmp_path, monkeypatch):
    monkeypatch.setattr(model8_bench.ota1_branches, "figures", lambda folder: {"ota1_direct_ms": 4.0})
    monkeypatch.setattr(model8_bench.model_bench, "out1_figures", lambda folder: {"zout1_gain_db": 80.0})
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt assist8 b0 out vdda vssa\n"
                       + "".join(f"xra{k} a{k} a{k + 1} vssa sky130_fd_pr__res_high_po w=5.73 l=28.0\n" for k in range(6))
                       + "xca top x sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=128 mult=128\n.ends assist8\n")
    passives = {"unit_kohm": 1.67, "c1_pf": 2.0}
    figures = model8_bench.branch_figures(str(tmp_path), str(netlist), 13, passives)
    assert figures["ota1_direct_ms"] == 4.0 and figures["zout1_gain_db"] == 80.0
    assert figures["assist_kohm"] == pytest.approx(6 * 1.67)
    # 2 x (37 + 13) units of C1 at code 13, so 128 units are 1.28 times C1
    assert figures["assist_pf"] == pytest.approx(2.56)
    netlist.write_text(".subckt ota8 inp inn out ib vdda vssa\n.ends ota8\n")
    figures = model8_bench.branch_figures(str(tmp_path), str(netlist), 13, passives)
    assert figures == {"ota1_direct_ms": 4.0}
