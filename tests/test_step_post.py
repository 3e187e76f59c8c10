import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import block_figures  # noqa: E402
import step_post  # noqa: E402
from wrdata import BenchError  # noqa: E402

STEP = 5e-12
WINDOW, GAP, EDGE = 5e-9, 0.2e-9, 100e-12
STOP = 46e-9
LEVEL = 0.59
LAG, X_DELAY = 0.4e-9, 0.1e-9


def lagged(time, values, lag):
    result = np.empty(len(values))
    result[0] = values[0]
    for index in range(1, len(values)):
        result[index] = result[index - 1] + (values[index] - result[index - 1]) * (time[index] - time[index - 1]) / lag
    return result


def ramp(time, start, before, after):
    share = np.clip((time - start) / EDGE, 0, 1)
    return np.where(time >= start, before + share * (after - before), before)


def windows(bits=(1, 0, 1, 0)):
    """Window k of every frame opens at 0.4 + 5 k ns and closes 0.2 ns before the next opens."""
    result = []
    for number in range(int(STOP / WINDOW)):
        opens = 0.4e-9 + number * WINDOW
        path = number % 4
        result.append((opens, opens + WINDOW - GAP, path, -LEVEL if bits[path] else LEVEL))
    return result


def pulse(time, start, peak, tau):
    """A peak of the given height at start + tau, area peak * tau * e."""
    t = np.clip(time - start, 0, None) / tau
    return peak * t * np.exp(1 - t)


def write_table(path, time, columns):
    table = np.column_stack([np.column_stack([time, column]) for column in columns])
    np.savetxt(path, table)


def deck_table(folder, fall_peak=-0.040, rise_peak=0.025, tau=0.4e-9, bits=(1, 0, 1, 0), assisted=True,
               rf_kohm="1.161114784e+01"):
    time = np.arange(0, STOP + STEP / 2, STEP)
    vcm = np.full(len(time), 0.9)
    far = [np.zeros(len(time)) for _ in range(4)]
    x = np.zeros(len(time))
    s = np.zeros(len(time))
    for opens, closes, path, level in windows(bits):
        far[path] += ramp(time, opens, 0, level) - ramp(time, closes, 0, level)
        x = np.where(time >= opens + X_DELAY, ramp(time, opens + X_DELAY, x[np.searchsorted(time, opens)], -level), x)
        if opens > 1e-9:
            peak = fall_peak if level < 0 else rise_peak
            s += pulse(time, opens - GAP + EDGE / 2, peak, tau)
    columns = [0.9 + s, vcm, vcm]
    columns += [0.9 + value for value in far]
    columns += [0.9 + s + (lagged(time, value, LAG) - s) / 7 for value in far]
    columns.append(0.9 + x if assisted else vcm)
    write_table(folder / "step.txt", time, columns)
    (folder / "step.log").write_text(f"noise\nrf_kohm = {rf_kohm}\n")
    return tau


@pytest.mark.parametrize("fall_peak, rise_peak", [(-0.040, 0.025), (-0.025, 0.040)])
def test_peak_and_area_of_known_edges_in_both_directions(tmp_path, fall_peak, rise_peak):
    tau = deck_table(tmp_path, fall_peak, rise_peak)
    figures, changes, edges = step_post.transistor_figures(tmp_path)
    assert figures["s_peak_fall_mv"] == pytest.approx(1e3 * fall_peak, rel=2e-3)
    assert figures["s_peak_rise_mv"] == pytest.approx(1e3 * rise_peak, rel=2e-3)
    # the pulse's area up to the next edge, 12 time constants, is all but its whole area
    for name, peak in (("fall", fall_peak), ("rise", rise_peak)):
        assert figures[f"s_area_{name}_mv_ns"] == pytest.approx(1e12 * peak * tau * np.e, rel=2e-3)
    assert figures["path_kohm"] == pytest.approx(11.611, rel=1e-3)
    assert figures["lag_ns"] == pytest.approx(1e9 * LAG, rel=0.03)
    assert figures["assist_delay_ns"] == pytest.approx(1e9 * X_DELAY, abs=0.01)
    assert step_post.summary(figures)["s_peak_mv"] == pytest.approx(1e3 * max(abs(fall_peak), rise_peak), rel=2e-3)
    # the last windows: path 3 at vrefp from 35.4 ns after path 2 at vrefn, then path 0 at vrefn from 40.4 ns;
    # each edge starts at the close 0.2 ns ahead, halfway down its ramp
    assert edges["rise"] == (pytest.approx(35.2e-9 + EDGE / 2, abs=2e-12), pytest.approx(40.2e-9 + EDGE / 2, abs=2e-12))
    assert edges["fall"] == (pytest.approx(40.2e-9 + EDGE / 2, abs=2e-12), pytest.approx(STOP, abs=1e-12))
    opening = [(path, level) for when, path, level in changes["paths"] if abs(when - 35.4e-9 - EDGE / 2) < 2e-12]
    assert opening == [(3, pytest.approx(LEVEL, abs=1e-3))]
    assert [round(level, 3) for _, level in changes["assist"][-2:]] == [-LEVEL, LEVEL]


def test_bits_swapped_swap_the_directions(tmp_path):
    deck_table(tmp_path, -0.040, 0.025, bits=(0, 1, 0, 1))
    figures, _, edges = step_post.transistor_figures(tmp_path)
    assert edges["fall"][0] == pytest.approx(35.2e-9 + EDGE / 2, abs=2e-12)
    assert figures["s_peak_fall_mv"] == pytest.approx(-40.0, rel=2e-3)


def test_a_deck_without_the_assistant_has_no_delay(tmp_path):
    deck_table(tmp_path, assisted=False)
    figures, changes, _ = step_post.transistor_figures(tmp_path)
    assert "assist_delay_ns" not in figures and changes["assist"] == []


def test_equal_bits_give_no_edge_and_fail(tmp_path):
    deck_table(tmp_path, bits=(1, 1, 1, 1))
    with pytest.raises(BenchError, match="fall or rise"):
        step_post.transistor_figures(tmp_path)


@pytest.mark.parametrize("value", ["-1.161114784e+01", "nan", "x"])
def test_a_garbled_or_negative_rf_fails(tmp_path, value):
    deck_table(tmp_path, rf_kohm=value)
    with pytest.raises((BenchError, ValueError)):
        step_post.transistor_figures(tmp_path)
    (tmp_path / "step.log").write_text("no figure\n")
    with pytest.raises(BenchError):
        step_post.transistor_figures(tmp_path)


def test_model_errors_take_the_worse_direction():
    transistors = {"s_peak_fall_mv": -40.0, "s_peak_rise_mv": 20.0, "s_area_fall_mv_ns": -40.0,
                   "s_area_rise_mv_ns": 20.0}
    model = {"s_peak_fall_mv": -44.0, "s_peak_rise_mv": 19.0, "s_area_fall_mv_ns": -39.0, "s_area_rise_mv_ns": 23.0}
    errors = step_post.errors(transistors, model)
    assert errors["peak_error_pct"] == pytest.approx(10.0)
    assert errors["area_error_pct"] == pytest.approx(15.0)
    swapped = step_post.errors(model, transistors)
    assert swapped["peak_error_fall_pct"] == pytest.approx(100 * 4 / 44)
    # a sign turned is an error of 200 %, not zero
    model["s_peak_rise_mv"] = -20.0
    assert step_post.errors(transistors, model)["peak_error_pct"] == pytest.approx(200.0)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(BenchError):
        step_post.transistor_figures(tmp_path)
    (tmp_path / "step.txt").write_text("0 0.9 0 0.9\n1e-9 nan 1e-9\n")
    with pytest.raises(BenchError):
        step_post.transistor_figures(tmp_path)


def test_post_script_prints_the_figures_and_fails_without_its_table(tmp_path, monkeypatch, capsys):
    deck_table(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_post.main() == 0
    assert "s_peak_mv = 39.99" in capsys.readouterr().out
    (tmp_path / "step.txt").unlink()
    assert step_post.main() == 1


def test_third_harmonic_of_a_known_tone():
    samples, tone = 4096, 33
    n = np.arange(samples)
    record = np.sin(2 * np.pi * tone * n / samples) + 1e-3 * np.sin(2 * np.pi * 3 * tone * n / samples + 1.0)
    assert block_figures.harmonic_dbc(record, tone) == pytest.approx(-60.0, abs=0.01)
    with pytest.raises(BenchError):
        block_figures.harmonic_dbc(record, 3 * tone)
    with pytest.raises(BenchError):
        block_figures.harmonic_dbc(np.full(samples, np.nan), tone)


def test_assistant_figures_follow_the_unit_and_the_code(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota inp inn out ib vdda vssa\n.ends ota\n")
    assert not block_figures.has_assist(netlist)
    netlist.write_text(".SUBCKT assist b0 out vdda vssa\n"
                       + "".join(f"xra{k} a{k} a{k + 1} vssa sky130_fd_pr__res_high_po w=5.73 l=28.0\n" for k in range(6))
                       + "xca top x sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=128 mult=128\n.ends assist\n"
                       + "xr9 a b vssa sky130_fd_pr__res_high_po w=1 l=92\n")
    block = block_figures.assist_block(netlist)
    assert block_figures.assist_units(block) == (6, 128)
    figures = block_figures.assist_figures({"unit_kohm": 1.66, "c1_pf": 3.97}, 13, block)
    assert figures["assist_kohm"] == pytest.approx(9.96)
    assert figures["assist_pf"] == pytest.approx(128 * 3.97 / 200)
    with pytest.raises(BenchError):
        block_figures.assist_units(block.replace("w=5.73 l=28.0", "w=2.85 l=28.0"))
    with pytest.raises(BenchError):
        block_figures.assist_units(block.replace("m=128 mult=128", "m=128 mult=64"))


def test_variant_assistant_is_found_beside_its_window_cell_and_takes_half_c1s_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    # the window cell comes first and holds a resistor of another size, which must not be counted
    netlist.write_text(".subckt assist8_window b w wb x vdda vssa\n"
                       "xr9 a b vssa sky130_fd_pr__res_high_po w=1 l=92\n.ends assist8_window\n"
                       ".subckt assist8 b0 out vdda vssa\n"
                       + "".join(f"xra{k} a{k} a{k + 1} vssa sky130_fd_pr__res_high_po w=5.73 l=28.0\n" for k in range(5))
                       + "xca top x sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64 mult=64\n.ends assist8\n")
    block = block_figures.assist_block(netlist)
    assert block.lower().startswith(".subckt assist8 ")
    assert block_figures.assist_units(block) == (5, 64)
    # at code 13 the variant's C1 is 2 x 50 units, so a unit is c1 / 100
    figures = block_figures.assist_figures({"unit_kohm": 1.66, "c1_pf": 1.99}, 13, block, 2)
    assert figures["assist_kohm"] == pytest.approx(8.30)
    assert figures["assist_pf"] == pytest.approx(64 * 1.99 / 100)
    netlist.write_text(".subckt assist8_window b w wb x vdda vssa\n.ends assist8_window\n")
    assert block_figures.assist_block(netlist) is None
