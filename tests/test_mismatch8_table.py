import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch8_table  # noqa: E402


def printed(spread, charge, rf, sndr, code=13, edge=None):
    edge = charge * 25 if edge is None else edge
    return (f"code = {code}\npath_spread_pct = {spread}\npath_spread_charge_pct = {charge}\n"
            f"path_spread_rf_pct = {rf}\npath_spread_edge_ps = {edge:.6g}\nsndr_db = {sndr}\n")


def folder(tmp_path, logs):
    for number, text in logs.items():
        run = tmp_path / "spec" / "model" / f"tt_1v80_27c_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return tmp_path


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_rows_and_worst_in_either_order(tmp_path, order):
    logs = {1: printed(0.15, 0.154, 0.034, 59.75, code=13), 2: printed(0.08, 0.07, 0.05, 63.1, code=12)}
    results = mismatch8_table.samples(str(folder(tmp_path, {number: logs[number] for number in order})))
    text = mismatch8_table.table(results)
    assert list(results) == [1, 2]
    assert "| 1 | 13 | 0.1500 | 0.1540 | 3.85 | 0.0340 | 59.75 |" in text
    assert "| 2 | 12 | 0.0800 | 0.0700 | 1.75 | 0.0500 | 63.10 |" in text
    assert "worst path spread 0.1500 %, largest edge part 3.85 ps, largest Rf part 0.0500 %, lowest SNDR 59.75 dB" in text


def test_edge_part_off_the_window_fails(tmp_path):
    # 0.1 % of 2.5 ns is 2.5 ps, so 5 ps is a factor of two off
    with pytest.raises(mismatch8_table.TableError):
        mismatch8_table.samples(str(folder(tmp_path, {1: printed(0.1, 0.1, 0.02, 62.0, edge=5.0)})))


def test_missing_figure_or_sample_fails(tmp_path):
    with pytest.raises(mismatch8_table.TableError):
        mismatch8_table.samples(str(folder(tmp_path / "a", {1: printed(0.1, 0.1, 0.02, 62.0).replace("sndr_db", "x")})))
    with pytest.raises(mismatch8_table.TableError):
        mismatch8_table.samples(str(tmp_path / "b"))
    run = folder(tmp_path / "c", {1: printed(0.1, 0.1, 0.02, 62.0)}) / "spec" / "model" / "tt_1v80_27c_sample_2"
    run.mkdir()
    with pytest.raises(mismatch8_table.TableError):
        mismatch8_table.samples(str(tmp_path / "c"))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(mismatch8_table.TableError):
        mismatch8_table.samples(str(folder(tmp_path / "a", {1: printed(0.1, 0.1, 0.02, "nan,")})))
    with pytest.raises(mismatch8_table.TableError):
        mismatch8_table.samples(str(folder(tmp_path / "b", {1: printed(0.1, 0.1, 0.02, "nan")})))
