import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "dc_runs.py")


def write_run(folder, name, vrail, estimate, vref_ohm=None, tolerance=None, post=None,
              log="No. of Data Rows : 9676\nvdda_mw = 2.69\n", temp=27):
    run = folder / "spec" / "dc_track" / name
    run.mkdir(parents=True)
    (run / "header.spice").write_text(f"* run at tt\n.option seed=1\n.temp {temp}\n.param vdd=1.8\n")
    lines = ["dc_track: deck", ".param vref_ohm = 5", ".param tolerance = 3e-3", ".param code = 13"]
    if tolerance is not None:
        lines.append(f".param tolerance={tolerance}")
    if vref_ohm is not None:
        lines.append(f".param vref_ohm={vref_ohm}")
    lines.append(f".param vrail={vrail}")
    if post is None:
        post = (f"vdda_mw = 4.34\nbit_mean = {estimate - 1.3:.6f}\nrail_estimate_v = {estimate:.6f}\n"
                f"error_mv = {abs(estimate - vrail) * 1e3:.4f}\ncode = 13\ncode_from_tuner = 1\n")
    (run / "dc_track.sp").write_text("\n".join(lines) + "\n")
    (run / "command.log").write_text(post)
    (run / "dc_track.log").write_text(log)


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"slope at (\S+) V, reltol (\S+), .*: (\S+) mV per ohm", line)
        if match:
            found[float(match.group(1))] = float(match.group(3))
    return result.returncode, found, result.stdout


def test_slope_of_a_known_drop(tmp_path):
    # 4.5 mV more estimate over 45 ohm is 0.1 mV per ohm
    write_run(tmp_path, "a", 1.65, 1.652000)
    write_run(tmp_path, "b", 1.65, 1.656500, vref_ohm=50)
    code, found, _ = run(tmp_path)
    assert code == 0
    assert found[1.65] == pytest.approx(0.1, abs=1e-4)


def test_slope_sign_does_not_depend_on_folder_order(tmp_path):
    # the 50 ohm run sorts first here and reads lower, so the slope is negative
    write_run(tmp_path, "a_high", 1.80, 1.796000, vref_ohm=50)
    write_run(tmp_path, "b_low", 1.80, 1.800500)
    code, found, _ = run(tmp_path)
    assert code == 0
    assert found[1.80] == pytest.approx(-0.1, abs=1e-4)


def test_each_rail_gets_its_own_slope(tmp_path):
    write_run(tmp_path, "a", 1.65, 1.650000)
    write_run(tmp_path, "b", 1.65, 1.654500, vref_ohm=50)
    write_run(tmp_path, "c", 1.80, 1.800000)
    write_run(tmp_path, "d", 1.80, 1.809000, vref_ohm=50)
    code, found, _ = run(tmp_path)
    assert code == 0
    assert found == {1.65: pytest.approx(0.1, abs=1e-4), 1.80: pytest.approx(0.2, abs=1e-4)}


def test_tolerance_runs_are_listed_without_a_slope(tmp_path):
    write_run(tmp_path, "a", 1.65, 1.652000)
    write_run(tmp_path, "b", 1.65, 1.651000, tolerance=1e-3)
    code, found, text = run(tmp_path)
    assert code == 0
    assert found == {}
    assert "| 1.65 | 27 | 5 | 0.001 | 13 | 1.651000 | 1.000 |" in text


def test_temperature_runs_are_listed_without_a_slope(tmp_path):
    # the 100 C run reads 4 mV high, and differs from the 0 C run in temperature, not in its source
    write_run(tmp_path, "a", 1.80, 1.799000, temp=0)
    write_run(tmp_path, "b", 1.80, 1.804000, temp=100)
    code, found, text = run(tmp_path)
    assert code == 0
    assert found == {}
    assert "| 1.80 | 0 | 5 | 0.003 | 13 | 1.799000 | 1.000 |" in text
    assert "| 1.80 | 100 | 5 | 0.003 | 13 | 1.804000 | 4.000 |" in text


def test_run_without_a_temperature_fails(tmp_path):
    write_run(tmp_path, "a", 1.65, 1.652000)
    (tmp_path / "spec" / "dc_track" / "a" / "header.spice").write_text("* run at tt\n.param vdd=1.8\n")
    assert run(tmp_path)[0] != 0


def test_missing_command_log_fails(tmp_path):
    write_run(tmp_path, "a", 1.65, 1.652000)
    os.remove(tmp_path / "spec" / "dc_track" / "a" / "command.log")
    assert run(tmp_path)[0] != 0


def test_garbled_command_log_fails(tmp_path):
    with open(os.path.join(CASES, "dc_post_garbled.txt")) as handle:
        write_run(tmp_path, "a", 1.65, 1.652000, post=handle.read())
    assert run(tmp_path)[0] != 0


def test_run_with_an_ngspice_error_fails(tmp_path):
    write_run(tmp_path, "a", 1.65, 1.652000)
    write_run(tmp_path, "b", 1.65, 1.656500, vref_ohm=50,
              log="Error: too few nodes: xquant\nSimulation interrupted due to error!\n")
    assert run(tmp_path)[0] != 0


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path)[0] != 0
