import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import windows_post  # noqa: E402
from postrun import run_post  # noqa: E402

UNIT = 25.7e-6
STEP = 1e-12
FRAMES = ["0101", "1010", "0000", "1111", "0101", "1010", "0000", "1111"]


def synthetic(gaps=None, width=None, edge=10e-12, frames=FRAMES):
    """Rectangular windows with exponential edges on the 5 ns grid.

    gaps[k] is the gap in front of window k and width[bit] the open time
    of a window of that bit, both in seconds.
    """
    gaps = gaps or [120e-12] * 4
    width = width or {0: 4.88e-9, 1: 4.88e-9}
    time = np.arange(0, 20e-9 * len(frames), STEP)
    currents = np.zeros((4, len(time)))
    for frame, bits in enumerate(frames):
        for path in range(4):
            bit = int(bits[path])
            start = frame * 20e-9 + path * 5e-9 + 2.5e-9 + gaps[path] / 2
            end = start + width[bit]
            sign = -1.0 if bit else 1.0
            rise = np.clip((time - start) / edge, 0, None)
            shape = np.where(time < start, 0.0, 1 - np.exp(-rise))
            fall = np.where(time < end, 1.0, np.exp(-np.clip((time - end) / edge, 0, None)))
            currents[path] += sign * UNIT * shape * fall
    columns = {f"i{path}": currents[path] for path in range(4)}
    columns["iref"] = np.full(len(time), UNIT)
    columns["time"] = time
    return columns


def write(columns, path):
    names = windows_post.COLUMNS
    table = np.column_stack([x for name in names for x in (columns["time"], columns[name])])
    np.savetxt(path, table[::4], fmt="%.9e")


def test_known_gap_and_charge():
    figures = windows_post.analyse(synthetic())
    edge_time = 10e-12 * np.log(100)
    assert figures["gap_ps"] == pytest.approx(120 - 1e12 * edge_time, abs=3)
    assert figures["gap_max_ps"] == pytest.approx(figures["gap_ps"], abs=3)
    assert figures["d_vrefn"] == pytest.approx(4.88 / 5, abs=2e-3)
    assert figures["d_vrefp"] == pytest.approx(4.88 / 5, abs=2e-3)
    assert figures["windows"] == 23


def test_least_and_largest_gap_either_order():
    tail = 1e12 * 10e-12 * np.log(100)
    narrow = {0: 4.85e-9, 1: 4.85e-9}
    first = windows_post.analyse(synthetic(gaps=[80e-12, 150e-12, 120e-12, 120e-12], width=narrow))
    second = windows_post.analyse(synthetic(gaps=[150e-12, 80e-12, 120e-12, 120e-12], width=narrow))
    assert first["gap_ps"] == pytest.approx(130 - tail, abs=3)
    assert first["gap_max_ps"] == pytest.approx(185 - tail, abs=3)
    assert second["gap_ps"] == pytest.approx(115 - tail, abs=3)
    assert second["gap_max_ps"] == pytest.approx(170 - tail, abs=3)


def test_overlap_is_negative():
    figures = windows_post.analyse(synthetic(width={0: 5.1e-9, 1: 5.1e-9}))
    assert figures["gap_ps"] == pytest.approx(-100 - 1e12 * 10e-12 * np.log(100), abs=3)


def test_bit_sign_selects_reference():
    figures = windows_post.analyse(synthetic(width={0: 4.8e-9, 1: 4.6e-9}))
    assert figures["d_vrefp"] == pytest.approx(4.8 / 5, abs=2e-3)
    assert figures["d_vrefn"] == pytest.approx(4.6 / 5, abs=2e-3)
    assert figures["charge_min_ratio"] == pytest.approx(4.6 / 5, abs=2e-3)
    assert figures["charge_max_ratio"] == pytest.approx(4.8 / 5, abs=2e-3)
    assert figures["d_mismatch_pct"] == pytest.approx(100 * 0.2 / 4.7, rel=0.02)


def test_missing_bit_pairs_fail():
    with pytest.raises(windows_post.BenchError):
        windows_post.analyse(synthetic(frames=["0101", "1010"] + ["0101"] * 6))


def test_command_prints_figures(tmp_path):
    write(synthetic(), tmp_path / "windows.txt")
    code, figures = run_post("windows_post.py", tmp_path)
    assert code == 0
    assert figures["gap_ps"] == pytest.approx(74, abs=4)


def test_missing_file_fails(tmp_path):
    assert run_post("windows_post.py", tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "windows_garbled.txt").read_text()
    (tmp_path / "windows.txt").write_text(text)
    assert run_post("windows_post.py", tmp_path)[0] != 0
