import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import run_times  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "run_times.py")
START = 1.8e9


def write_run(folder, seconds, files=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    for index, name in enumerate(files):
        path = folder / name
        path.write_text("x\n")
        stamp = START + (seconds if index == len(files) - 1 else 0)
        os.utime(path, (stamp, stamp))


def test_spans_and_totals(tmp_path):
    write_run(tmp_path / "core_droop" / "spec" / "dc_track" / "tt_vrail_1.65", 150)
    write_run(tmp_path / "core_droop" / "spec" / "dc_track" / "ss_vrail_1.65", 90)
    write_run(tmp_path / "core_droop" / "faults" / "comb_order" / "spec" / "logic" / "tt", 30)
    write_run(tmp_path / "quantizer" / "spec" / "windows" / "tt", 60, files=("run.sp", "post.log", "run.log"))
    found = run_times.bench_runs(str(tmp_path))
    assert sorted(span for span, _ in found[("core_droop", "dc_track", "")]) == pytest.approx([90, 150])
    assert found[("core_droop", "logic", os.path.join("faults", "comb_order"))] == [pytest.approx((30, 30))]
    text = run_times.table(found)
    assert "| dc_track | core_droop | - | 2 | 1.5 to 2.5 | 4.0 | 4.0 |" in text
    assert "| windows | quantizer | - | 1 | 1.0 to 1.0 | 1.0 | 1.0 |" in text
    assert text.splitlines()[-1] == "| all | | | 4 | | 5.5 | 5.5 |"


def test_decks_side_by_side_count_their_own_cpu(tmp_path):
    # two decks of 120 and 90 CPU seconds ran beside each other within a span of 150 s
    run = tmp_path / "core_droop" / "spec" / "agreement" / "tt"
    write_run(run, 150)
    (run / "windows.cpu").write_text("cpu_s = 120.00\n")
    (run / "dc_track_1.80").mkdir()
    (run / "dc_track_1.80" / "dc_track.cpu").write_text("cpu_s = 90.00\n")
    for path in (run / "windows.cpu", run / "dc_track_1.80" / "dc_track.cpu"):
        os.utime(path, (START + 100, START + 100))
    found = run_times.bench_runs(str(tmp_path))
    assert found[("core_droop", "agreement", "")] == [pytest.approx((150, 210))]
    assert "| agreement | core_droop | - | 1 | 2.5 to 2.5 | 2.5 | 3.5 |" in run_times.table(found)


def test_garbled_cpu_file_fails(tmp_path):
    run = tmp_path / "core_droop" / "spec" / "model" / "tt"
    write_run(run, 60)
    (run / "loop.cpu").write_text("cpu_s = fast\n")
    with pytest.raises(run_times.RunError, match="loop.cpu"):
        run_times.bench_runs(str(tmp_path))


def test_nested_file_counts(tmp_path):
    run = tmp_path / "core_droop" / "spec" / "model" / "tt"
    write_run(run, 10)
    inner = run / "dc_track_1.65" / "bits.txt"
    inner.parent.mkdir()
    inner.write_text("1\n")
    os.utime(inner, (START + 240, START + 240))
    found = run_times.bench_runs(str(tmp_path))
    assert found[("core_droop", "model", "")] == [pytest.approx((240, 240))]


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "nothing")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a folder" in result.stderr


def test_no_runs_fails(tmp_path):
    (tmp_path / "core_droop" / "drc").mkdir(parents=True)
    with pytest.raises(run_times.RunError):
        run_times.bench_runs(str(tmp_path))


def test_run_with_one_file_fails(tmp_path):
    write_run(tmp_path / "core_droop" / "spec" / "noise" / "tt", 5, files=("run.sp",))
    with pytest.raises(run_times.RunError):
        run_times.bench_runs(str(tmp_path))
