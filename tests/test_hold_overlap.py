import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import windows_post  # noqa: E402
from postrun import run_post  # noqa: E402
from test_windows_post import eight, synthetic, write  # noqa: E402

# the hold lets go this long after the reference gate opens, a margin of 50 ps at the close
EARLY = (-50e-12, -50e-12)
SHORT = (20e-12, -50e-12)
LONG = (60e-12, -50e-12)


def with_one_hold(paths, base, odd, path, **values):
    """Every path's hold released as base, except path's, released as odd."""
    make = eight if paths == 8 else synthetic
    columns = make(hold=base, **values)
    columns[f"hold{path}"] = make(hold=odd, **values)[f"hold{path}"]
    return columns


def analyse(columns, paths):
    return windows_post.analyse(columns, timing=windows_post.EIGHT if paths == 8 else windows_post.FOUR)


@pytest.mark.parametrize("paths", [4, 8])
def test_known_overlap(paths):
    figures = analyse(eight(hold=LONG) if paths == 8 else synthetic(hold=LONG), paths)
    assert figures["hold_overlap_ps"] == pytest.approx(60, abs=2)


def test_break_before_make_reads_zero():
    assert analyse(eight(hold=EARLY), 8)["hold_overlap_ps"] == 0


@pytest.mark.parametrize("path", [0, 3, 7])
def test_one_long_overlap_is_the_worst(path):
    figures = analyse(with_one_hold(8, SHORT, LONG, path), 8)
    assert figures["hold_overlap_ps"] == pytest.approx(60, abs=2)
    assert figures[f"hold_overlap{path}_ps"] == pytest.approx(60, abs=2)
    assert figures[f"hold_overlap{(path + 1) % 8}_ps"] == pytest.approx(20, abs=2)


@pytest.mark.parametrize("path", [0, 7])
def test_one_short_overlap_leaves_the_worst(path):
    figures = analyse(with_one_hold(8, LONG, SHORT, path), 8)
    assert figures["hold_overlap_ps"] == pytest.approx(60, abs=2)
    assert figures[f"hold_overlap{path}_ps"] == pytest.approx(20, abs=2)


def test_missing_hold_current_fails():
    columns = eight(hold=LONG)
    del columns["hold5"]
    with pytest.raises(windows_post.BenchError, match="hold5"):
        analyse(columns, 8)


def test_command_prints_the_worst_overlap(tmp_path):
    write(with_one_hold(4, SHORT, LONG, 2), tmp_path)
    code, figures = run_post("windows_post.py", tmp_path)
    assert code == 0
    # the files keep every fourth picosecond
    assert figures["hold_overlap_ps"] == pytest.approx(60, abs=5)


def test_command_without_the_gates_file_fails(tmp_path):
    write(synthetic(hold=LONG), tmp_path)
    (tmp_path / "gates.txt").unlink()
    code, figures = run_post("windows_post.py", tmp_path)
    assert code != 0
    assert "hold_overlap_ps" not in figures
