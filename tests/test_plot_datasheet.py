import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import bitmean  # noqa: E402
import plot_datasheet  # noqa: E402
from wrdata import BenchError  # noqa: E402


def bits_run(folder, rail, error_mv, rows=400, vdd=1.8):
    """A bits.txt whose paths' bits read error_mv off the rail, one row 2.5 ns after each clk200 edge."""
    folder.mkdir(parents=True)
    x = (rail + 1e-3 * error_mv - bitmean.OFFSET) / bitmean.FULL_SCALE
    bits = np.floor((np.arange(rows) + 1) * x) - np.floor(np.arange(rows) * x)
    time = np.arange(rows) * 5e-9 + 2.5e-9
    columns = {"vrail": np.full(rows, rail), "vdda": np.full(rows, vdd)}
    for lane in range(4):
        columns[f"ck{lane}"] = np.where(np.arange(rows) % 4 == lane, vdd, 0.0)
        columns[f"b{lane}"] = vdd * bits
    np.savetxt(folder / "bits.txt", np.column_stack([part for name in bitmean.COLUMNS for part in (time, columns[name])]))


def test_dc_errors_take_both_benches_runs(tmp_path):
    for corner, sign in zip(plot_datasheet.CORNERS, (1, -1, 2)):
        bits_run(tmp_path / "spec" / "dc_track" / f"{corner}_vrail_2.10", 2.10, 3.0 * sign)
        bits_run(tmp_path / "spec" / "agreement" / corner / "dc_track_1.65", 1.65, -1.0 * sign)
    found = plot_datasheet.dc_errors(str(tmp_path))
    rails = [rail for rail, _ in found["ss_1v71_0c"]]
    assert rails == [1.65, 2.10]
    assert found["ss_1v71_0c"][0][1] == pytest.approx(1.0, abs=0.1)
    assert found["ss_1v71_0c"][1][1] == pytest.approx(-3.0, abs=0.1)
    assert found["ff_1v89_100c"][1][1] == pytest.approx(6.0, abs=0.1)


def test_dc_errors_need_every_corner(tmp_path):
    bits_run(tmp_path / "spec" / "agreement" / "tt_1v80_27c" / "dc_track_1.80", 1.80, 0.5)
    with pytest.raises(BenchError, match="ss_1v71_0c"):
        plot_datasheet.dc_errors(str(tmp_path))
    (tmp_path / "spec" / "dc_track" / "ss_1v71_0c_vrail_1.50").mkdir(parents=True)
    with pytest.raises(BenchError):
        plot_datasheet.dc_errors(str(tmp_path))
