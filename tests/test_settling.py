import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "settling.py")


def write_run(folder, settled_at, settled_bits, early_bit, rail, rows=241, vdda=1.8, first=3.5e-9):
    """A bits.txt from 3.5 ns on: early_bit until settled_at, then settled_bits repeated."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for n in range(rows):
        time = first + 5e-9 * n
        bit = early_bit if time < settled_at - 1e-12 else settled_bits[n % len(settled_bits)]
        path = n % 4
        clocks = [vdda if k == path else 0.0 for k in range(4)]
        held = [0.0] * 4
        held[path] = vdda * bit
        values = clocks + held + [rail, vdda]
        lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    (folder / "bits.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)
    settled = {}
    name = None
    for line in result.stdout.splitlines():
        header = re.match(r"(\S+): \d+ samples", line)
        if header:
            name = header.group(1)
        found = re.match(r"pattern_from_ns = (\S+)", line)
        if found:
            settled[name] = float(found.group(1))
    latest = re.search(r"latest pattern_from_ns = (\S+) \((\S+)\)", result.stdout)
    return result.returncode, settled, latest, result.stdout


def rows_of(stdout):
    table = {}
    for line in stdout.splitlines():
        match = re.match(r"([0-9.]+) ([0-9.]+) (\S+) (\S+) (\S+)$", line)
        if match:
            table[float(match.group(1))] = float(match.group(2))
    return table


def test_known_settling_and_mean(tmp_path):
    folder = write_run(tmp_path / "quarter", 63.5e-9, [1, 0, 0, 0], 1, rail=1.55)
    code, settled, _, stdout = run(folder)
    assert code == 0
    assert settled["quarter"] == pytest.approx(63.5)
    table = rows_of(stdout)
    assert table[203.5] == pytest.approx(1.55, abs=1e-3)
    assert table[63.5] == pytest.approx(1.55, abs=1e-3)
    assert table[3.5] > table[203.5] + 1e-3


def test_railed_low_start_reads_low(tmp_path):
    folder = write_run(tmp_path / "low", 103.5e-9, [0, 1, 1, 1], 0, rail=2.05)
    code, settled, _, stdout = run(folder)
    assert code == 0
    assert settled["low"] == pytest.approx(103.5)
    table = rows_of(stdout)
    assert table[203.5] == pytest.approx(2.05, abs=1e-3)
    assert table[83.5] < table[203.5] - 5e-5
    assert table[43.5] < table[83.5] - 5e-4


def test_latest_settling_in_both_orders(tmp_path):
    early = write_run(tmp_path / "early", 43.5e-9, [1, 0], 1, rail=1.80)
    late = write_run(tmp_path / "late", 123.5e-9, [1, 0], 1, rail=1.80)
    for order in [(early, late), (late, early)]:
        code, settled, latest, _ = run(*order)
        assert code == 0
        assert settled == {"early": pytest.approx(43.5), "late": pytest.approx(123.5)}
        assert float(latest.group(1)) == pytest.approx(123.5)
        assert latest.group(2) == "late"


def test_200_samples_with_an_earlier_stretch(tmp_path):
    folder = write_run(tmp_path / "long", 63.5e-9, [1, 0, 0, 0], 1, rail=1.55)
    code, settled, _, stdout = run(folder, "--samples", "200", "--stretch-from", "103.5")
    assert code == 0
    assert settled["long"] == pytest.approx(63.5)
    assert max(rows_of(stdout)) == pytest.approx(203.5)


def test_record_short_of_the_reference_fails(tmp_path):
    folder = write_run(tmp_path / "short", 63.5e-9, [1, 0], 1, rail=1.80, rows=180)
    code, _, _, _ = run(folder)
    assert code == 1


def test_too_few_starts_for_a_scatter_fails(tmp_path):
    folder = write_run(tmp_path / "few", 63.5e-9, [1, 0], 1, rail=1.80)
    code, _, _, _ = run(folder, "--samples", "200")
    assert code == 1


def test_rows_off_the_frame_fail(tmp_path):
    folder = write_run(tmp_path / "shifted", 63.5e-9, [1, 0], 1, rail=1.80, first=4.5e-9)
    code, _, _, _ = run(folder)
    assert code == 1


def test_missing_row_fails(tmp_path):
    folder = write_run(tmp_path / "gap", 63.5e-9, [1, 0], 1, rail=1.80)
    lines = (folder / "bits.txt").read_text().splitlines()
    (folder / "bits.txt").write_text("\n".join(lines[:100] + lines[101:]) + "\n")
    code, _, _, _ = run(folder)
    assert code == 1


def test_missing_file_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    code, _, _, _ = run(tmp_path / "empty")
    assert code == 1


def test_garbled_file_fails(tmp_path):
    folder = write_run(tmp_path / "good", 63.5e-9, [1, 0], 1, rail=1.80)
    (tmp_path / "garbled").mkdir()
    shutil.copy(os.path.join(CASES, "bits_garbled.txt"), tmp_path / "garbled" / "bits.txt")
    code, _, _, _ = run(folder, tmp_path / "garbled")
    assert code == 1


def deck_settle(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read()
    found = re.findall(r"^\.param settle = ([0-9.]+)n$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} sets settle {len(found)} times"
    assert re.search(r"^\.tran 5n \{settle \+ \w+ \* 5n\} \{settle\}$", text, re.MULTILINE), name
    return float(found[0]) * 1e-9


def test_whole_modulator_decks_share_one_settling_on_the_frames():
    settle = deck_settle("dc_track.sp")
    assert deck_settle("tone.sp") == settle
    frames = (settle - 3.5e-9) / 20e-9
    assert frames >= 1
    assert frames == pytest.approx(round(frames), abs=1e-6)
