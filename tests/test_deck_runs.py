import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
from wrdata import BenchError  # noqa: E402

DECK = """loop: a deck
.include {header}
.include {netlist}
* a comment that differs from copy to copy {tag}
vin in 0 pwl file={data}
.control
run
wrdata out.txt v(in)
write totals.raw
print x > step.txt
.endc
.end
"""


def make(folder, tag="a", model=".param a=1", data="1 2\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* header of {tag}\n{model}\n")
    (folder / "cells.spice").write_text(f"* the cells of bench {tag}\n.subckt x a b\nr1 a b 1k\n.ends\n")
    (folder / "wave.txt").write_text(data)
    (folder / "deck.sp").write_text(DECK.format(header=folder / "header.spice", netlist=folder / "cells.spice",
                                                tag=tag, data="wave.txt"))
    return decks.run_key(str(folder), "deck")


def test_copies_in_other_folders_share_a_key(tmp_path):
    assert make(tmp_path / "model", "model") == make(tmp_path / "agreement", "agreement")


def test_a_changed_model_line_or_data_file_changes_the_key(tmp_path):
    first = make(tmp_path / "one")
    assert make(tmp_path / "two", model=".param a=2") != first
    assert make(tmp_path / "three", data="1 3\n") != first


def test_outputs_are_the_written_files_and_the_log(tmp_path):
    make(tmp_path / "one")
    assert decks.outputs(str(tmp_path / "one"), "deck") == ["deck.log", "out.txt", "step.txt", "totals.raw"]


class Finished:
    def __init__(self, folder, key):
        self.folder, self.name, self.key, self.pid = str(folder), "deck", key, 1


def test_a_kept_run_reads_back_into_another_folder(tmp_path):
    runs = tmp_path / "runs"
    first, second = tmp_path / "model", tmp_path / "agreement"
    key = make(first)
    make(second)
    assert not decks.read_back(str(second), "deck", key, runs=str(runs))
    for name, text in (("deck.log", "x = 3\n"), ("out.txt", "1 2\n"), ("step.txt", "5\n"), ("totals.raw", "r\n")):
        (first / name).write_text(text)
    decks.keep(Finished(first, key), runs=str(runs))
    assert decks.read_back(str(second), "deck", key, runs=str(runs))
    assert (second / "out.txt").read_text() == "1 2\n"
    assert "read back" in (second / "deck.log").read_text()
    # the first run's own log is left as it was
    assert (first / "deck.log").read_text() == "x = 3\n"
    assert decks.finish(decks.ReadBack(str(second), "deck", key)) == str(second / "deck.log")
    assert (second / "deck.cpu").read_text() == "cpu_s = 0.00\n"


def test_a_run_missing_an_output_is_not_kept(tmp_path):
    runs = tmp_path / "runs"
    first = tmp_path / "model"
    key = make(first)
    (first / "deck.log").write_text("x = 3\n")
    decks.keep(Finished(first, key), runs=str(runs))
    assert not os.path.isdir(runs / key)
    assert not decks.read_back(str(first), "deck", key, runs=str(runs))


def test_an_error_in_a_read_back_log_fails(tmp_path):
    make(tmp_path / "one")
    (tmp_path / "one" / "deck.log").write_text("Error: no such vector\n")
    with pytest.raises(BenchError):
        decks.finish(decks.ReadBack(str(tmp_path / "one"), "deck", "0" * 64))


def test_a_claimed_key_is_left_to_its_holder_while_this_process_holds_another(tmp_path):
    runs = str(tmp_path / "runs")
    first = decks.claim("a" * 64, runs=runs)
    assert first is not None
    # a second handle on the same key, as another bench would take it, finds it held
    assert decks.claim("a" * 64, runs=runs) is None
    decks.release(first)
    assert not decks.HELD
    again = decks.claim("a" * 64, runs=runs)
    assert again is not None
    decks.release(again)


def test_a_process_holding_no_key_waits_for_another_run(tmp_path):
    import subprocess
    import time
    runs = tmp_path / "runs"
    runs.mkdir()
    holder = subprocess.Popen([sys.executable, "-c", (
        "import fcntl, sys, time\n"
        f"handle = open({str(runs / ('b' * 64 + '.lock'))!r}, 'w')\n"
        "fcntl.flock(handle, fcntl.LOCK_EX)\n"
        "print('held', flush=True)\n"
        "time.sleep(0.6)\n")], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    started = time.monotonic()
    handle = decks.claim("b" * 64, runs=str(runs))
    assert time.monotonic() - started > 0.3
    decks.release(handle)
    holder.wait()
