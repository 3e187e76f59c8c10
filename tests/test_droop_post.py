import os
import subprocess
import sys

import numpy as np
import pytest

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STEP_AT = 800e-9


def decimate(bits):
    """Words of the decimator's register transfer at 16: three 16-bit integrators per sample,
    three combs and the word register every 16 samples."""
    mask = (1 << 16) - 1
    integrators = [0, 0, 0]
    combs = [0, 0, 0]
    words = []
    for sample, bit in enumerate(bits):
        integrators[0] = (integrators[0] + bit) & mask
        integrators[1] = (integrators[1] + integrators[0]) & mask
        integrators[2] = (integrators[2] + integrators[1]) & mask
        if sample % 16 == 15:
            value = integrators[2]
            for stage in range(3):
                value, combs[stage] = (value - combs[stage]) & mask, value
            words.append(value)
    return words


def write_run(folder, pattern, rails, vdda=1.8, step=-0.10, step_at=STEP_AT, corrupt=None, shift=0,
              first=116, written=None, clock_at=5e-9, corrupt_high=None):
    """clk50 rising at clock_at + 20 ns k, sampled every 1 ns, with a word every fourth edge.

    pattern(k) gives the four path bits that edge k registers; they change at the falling
    edges.  The word that edge k registers holds the bits of the edges before it.  rails are
    the rail pin while each word from edge first (2.3 us at 5 ns) is read, after a step at step_at,
    and written is the step time in the deck's step.txt, step_at unless given.  corrupt
    flips bit 0 of one of those words, corrupt_high sets that bit in every word, and shift
    makes the words from the bits that many edges later than those written.
    """
    written = step_at if written is None else written
    (folder / "step.txt").write_text(f"step_at_ns = {written * 1e9:.6e}\n")
    cycles = first + 4 * len(rails) - 2
    time = np.arange(0, clock_at + 20e-9 * cycles, 1e-9)
    edge = np.floor((time - clock_at) / 20e-9).astype(int)
    clock = np.where((time >= clock_at) & ((time - clock_at) % 20e-9 < 10e-9), vdda, 0.0)
    held = np.clip(np.floor((time - clock_at + 10e-9) / 20e-9).astype(int), 0, cycles - 1)
    path_bits = np.array([pattern(k) for k in range(cycles)])[held].T * vdda
    made = decimate([bit for k in range(cycles) for bit in pattern(k + shift)])
    valid = np.zeros_like(time)
    word_bits = np.zeros((16, len(time)))
    rail = rails[0] - step + step * np.clip((time - step_at) / 50e-9, 0, 1)
    for k in range(4, cycles, 4):
        value = made[k // 4 - 1]
        if corrupt is not None and k == first + 4 * corrupt:
            value ^= 1
        if corrupt_high is not None:
            value |= 1 << corrupt_high
        now = (edge >= k) & (edge < k + 4)
        valid[edge == k] = 1.0
        for bit in range(16):
            word_bits[15 - bit, now] = (value >> bit) & 1
        if k >= first:
            rail[now] = rails[(k - first) // 4]
    columns = [clock, valid] + list(word_bits) + [rail, np.full_like(time, vdda)] + list(path_bits)
    rows = [" ".join(f"{t:.6e} {column[i]:.6e}" for column in columns) for i, t in enumerate(time)]
    (folder / "words.txt").write_text("\n".join(rows) + "\n")


def steady(ones):
    return lambda cycle: [1 if path < ones else 0 for path in range(4)]


def random_bits(seed=3):
    generator = np.random.default_rng(seed)
    table = generator.integers(0, 2, size=(400, 4))
    return lambda cycle: list(table[cycle % 400])


def run(folder):
    return run_post("droop_post.py", folder)


def test_half_scale_reads_1v80_exactly(tmp_path):
    # two ones in four is word 2048, 1.30 V + 0.50 V
    write_run(tmp_path, steady(2), [1.80] * 4)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["words_read"] == 4
    assert figures["track_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_quarter_scale_reads_1v55(tmp_path):
    write_run(tmp_path, steady(1), [1.55] * 4)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["track_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_error_is_taken_against_the_rail_pin(tmp_path):
    # a word for 1.80 V against a rail of 1.70 V is 100 mV off, not half or twice that
    write_run(tmp_path, steady(2), [1.70] * 4)
    assert run(tmp_path)[1]["track_error_mv"] == pytest.approx(100, abs=0.05)


def test_worst_word_is_found_in_either_order(tmp_path):
    for rails in ([1.79, 1.80, 1.80, 1.80], [1.80, 1.80, 1.80, 1.79]):
        write_run(tmp_path, steady(2), rails)
        code, figures = run(tmp_path)
        assert code == 0
        assert figures["track_error_mv"] == pytest.approx(10, abs=0.05)


def test_high_rail_counts_as_much_as_low(tmp_path):
    write_run(tmp_path, steady(2), [1.80, 1.81, 1.80, 1.80])
    assert run(tmp_path)[1]["track_error_mv"] == pytest.approx(10, abs=0.05)


def test_words_before_the_start_are_ignored(tmp_path):
    # three ones in four (2.05 V) until 300 ns before the window, against a 1.80 V rail
    def pattern(cycle):
        return steady(3)(cycle) if cycle < 80 else steady(2)(cycle)
    write_run(tmp_path, pattern, [1.80] * 4)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["track_error_mv"] < 0.01


def test_varying_bits_give_the_words_that_were_written(tmp_path):
    write_run(tmp_path, random_bits(), [1.80] * 4)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["words_checked"] >= 20


def test_word_that_disagrees_with_the_bits_fails(tmp_path):
    write_run(tmp_path, random_bits(), [1.80] * 4, corrupt=1)
    assert run(tmp_path)[0] != 0


def test_word_with_a_high_bit_set_fails(tmp_path):
    # bits 13 to 15 stay 0 at 16, so a word of 2048 + 8192 disagrees with the path bits
    write_run(tmp_path, steady(2), [1.80] * 4, corrupt_high=13)
    assert run(tmp_path)[0] != 0


def test_words_one_cycle_off_the_bits_fail(tmp_path):
    # what a clk50 edge taken twice after a rejected time point would do
    write_run(tmp_path, random_bits(), [1.80] * 4, shift=1)
    assert run(tmp_path)[0] != 0


def test_words_a_cycle_later_than_the_bits_fail(tmp_path):
    # a second input register would do this, and leaving the bits unregistered gives shift=1
    write_run(tmp_path, random_bits(), [1.80] * 4, shift=-1)
    assert run(tmp_path)[0] != 0


def test_rising_step_is_read_as_well(tmp_path):
    write_run(tmp_path, steady(2), [1.80] * 4, step=0.10)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["track_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_step_away_from_the_deck_time_fails(tmp_path):
    # a deck that stepped 250 ns early, read as if at 800 ns, would give the loop 250 ns more than the row allows
    write_run(tmp_path, steady(2), [1.80] * 4, step_at=550e-9, written=800e-9)
    assert run(tmp_path)[0] != 0


def test_step_at_830_ns_is_measured_from_2330_ns(tmp_path):
    # the word read at 2315 ns lies within 1.5 us of a step at 830 ns, so its 10 mV counts only for one at 800 ns
    late = dict(first=112, clock_at=65e-9)
    write_run(tmp_path, steady(2), [1.79, 1.80, 1.80, 1.80], step_at=830e-9, **late)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_at_ns"] == pytest.approx(830)
    assert figures["words_read"] == 3
    assert figures["track_error_mv"] == pytest.approx(0.0, abs=0.01)
    write_run(tmp_path, steady(2), [1.79, 1.80, 1.80, 1.80], step_at=800e-9, **late)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["words_read"] == 4
    assert figures["track_error_mv"] == pytest.approx(10, abs=0.05)


def test_word_just_after_the_window_start_counts(tmp_path):
    # a step at 810 ns starts the window at 2310 ns, 5 ns before the first word
    write_run(tmp_path, steady(2), [1.79, 1.80, 1.80, 1.80], step_at=810e-9, first=112, clock_at=65e-9)
    assert run(tmp_path)[1]["track_error_mv"] == pytest.approx(10, abs=0.05)


@pytest.mark.parametrize("step_at, written", [(800e-9, 830e-9), (830e-9, 800e-9), (800e-9, 810e-9)])
def test_words_of_another_step_time_fail(tmp_path, step_at, written):
    write_run(tmp_path, steady(2), [1.80] * 4, step_at=step_at, written=written)
    assert run(tmp_path)[0] != 0


def test_deck_that_does_not_say_its_step_time_fails(tmp_path):
    write_run(tmp_path, steady(2), [1.80] * 4)
    (tmp_path / "step.txt").unlink()
    assert run(tmp_path)[0] != 0
    (tmp_path / "step.txt").write_text("step_at_ns = \n")
    assert run(tmp_path)[0] != 0


def test_missing_step_fails(tmp_path):
    write_run(tmp_path, steady(2), [1.80] * 4, step=0.0)
    assert run(tmp_path)[0] != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path)[0] != 0
    (tmp_path / "step.txt").write_text("step_at_ns = 800\n")
    assert run(tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "step.txt").write_text("step_at_ns = 800\n")
    (tmp_path / "words.txt").write_text(open(os.path.join(CASES, "words_garbled.txt")).read())
    assert run(tmp_path)[0] != 0


# eight paths through the retiming flops, a word every second clk50 edge
def write_run8(folder, pattern, rails, vdda=1.8, step=-0.10, step_at=STEP_AT, shift=0, first=114,
               clock_at=25e-9, swap_halves=False, strobes=True):
    """clk50 rising at clock_at + 20 ns k, retime1 5 ns and retime0 15 ns ahead of each of its edges,
    edge first (2305 ns) the first word read after the settling.

    pattern(k) gives the eight path bits that edge k takes from the retiming flops, paths 0
    to 3 held across the retime0 edge before it and 4 to 7 across the retime1 edge.  The
    word that edge k registers, every second edge, holds the bits of the edges before it.
    swap_halves makes the words from the two halves swapped, and strobes=False leaves
    the strobe columns out.
    """
    (folder / "step.txt").write_text(f"step_at_ns = {step_at * 1e9:.6e}\n")
    cycles = first + 2 * len(rails) - 1
    time = np.arange(0, clock_at + 20e-9 * cycles, 1e-9)
    phase = (time - clock_at) % 20e-9
    edge = np.floor((time - clock_at) / 20e-9).astype(int)
    clock = np.where((time >= clock_at) & (phase < 10e-9), vdda, 0.0)
    retime1 = np.where((phase >= 15e-9) & (phase < 25e-9 - 1e-12), vdda, 0.0)
    retime0 = np.where((phase >= 5e-9) & (phase < 15e-9), vdda, 0.0)
    table = np.array([pattern(k) for k in range(cycles + 2)])
    # paths 0 to 3 hold pattern(k) from 25 to 5 ns ahead of edge k, 4 to 7 from 15 ns ahead to 5 ns after
    low = np.clip(np.floor((time - clock_at + 25e-9) / 20e-9).astype(int), 0, cycles + 1)
    high = np.clip(np.floor((time - clock_at + 15e-9) / 20e-9).astype(int), 0, cycles + 1)
    path_bits = [table[low, path] * vdda for path in range(4)] + [table[high, path] * vdda for path in range(4, 8)]
    ordered = [list(table[k + shift][4:]) + list(table[k + shift][:4]) if swap_halves else list(table[k + shift])
               for k in range(cycles)]
    made = decimate([bit for bits in ordered for bit in bits])
    valid = np.zeros_like(time)
    word_bits = np.zeros((16, len(time)))
    rail = rails[0] - step + step * np.clip((time - step_at) / 50e-9, 0, 1)
    for k in range(2, cycles, 2):
        value = made[k // 2 - 1]
        now = (edge >= k) & (edge < k + 2)
        valid[edge == k] = 1.0
        for bit in range(16):
            word_bits[15 - bit, now] = (value >> bit) & 1
        if k >= first:
            rail[now] = rails[(k - first) // 2]
    columns = [clock, valid] + list(word_bits) + [rail, np.full_like(time, vdda)] + path_bits
    if strobes:
        columns += [retime0, retime1]
    rows = [" ".join(f"{t:.6e} {column[i]:.6e}" for column in columns) for i, t in enumerate(time)]
    (folder / "words.txt").write_text("\n".join(rows) + "\n")


def steady8(ones):
    return lambda cycle: [1 if path < ones else 0 for path in range(8)]


def random_bits8(seed=5):
    table = np.random.default_rng(seed).integers(0, 2, size=(400, 8))
    return lambda cycle: list(table[cycle % 400])


def run8(folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "droop_post.py"), "--paths", "8"],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_eight_paths_half_scale_reads_1v80_exactly(tmp_path):
    # four ones in eight is word 2048 at 16, 1.30 V + 0.50 V
    write_run8(tmp_path, steady8(4), [1.80] * 5)
    code, figures = run8(tmp_path)
    assert code == 0
    assert figures["words_read"] == 5
    assert figures["track_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_eight_paths_error_is_taken_against_the_rail_pin(tmp_path):
    # two ones in eight read 1.55 V against a rail of 1.45 V
    write_run8(tmp_path, steady8(2), [1.45] * 5)
    assert run8(tmp_path)[1]["track_error_mv"] == pytest.approx(100, abs=0.05)


def test_eight_paths_worst_word_is_found_in_either_order(tmp_path):
    for rails in ([1.79, 1.80, 1.80, 1.80, 1.80], [1.80, 1.80, 1.80, 1.80, 1.815]):
        write_run8(tmp_path, steady8(4), rails)
        code, figures = run8(tmp_path)
        assert code == 0
        assert figures["track_error_mv"] == pytest.approx(10 if rails[0] < 1.80 else 15, abs=0.05)


def test_eight_paths_varying_bits_give_the_words_that_were_written(tmp_path):
    write_run8(tmp_path, random_bits8(), [1.80] * 5)
    code, figures = run8(tmp_path)
    assert code == 0
    assert figures["words_checked"] >= 40


@pytest.mark.parametrize("fault", [dict(swap_halves=True), dict(shift=1), dict(shift=-1)])
def test_eight_path_words_that_disagree_with_the_retimed_bits_fail(tmp_path, fault):
    write_run8(tmp_path, random_bits8(), [1.80] * 5, **fault)
    assert run8(tmp_path)[0] != 0


def test_eight_path_run_read_as_four_paths_fails(tmp_path):
    # the four-path reading takes b0 to b3 at clk50 and finds the words of other bits
    write_run8(tmp_path, random_bits8(), [1.80] * 5)
    assert run(tmp_path)[0] != 0


def test_eight_path_run_without_its_strobes_fails(tmp_path):
    write_run8(tmp_path, random_bits8(), [1.80] * 5, strobes=False)
    assert run8(tmp_path)[0] != 0


def run8_words(folder, words):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "droop_post.py"), "--paths", "8",
                             "--words", str(words)],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    return result.returncode, {line.partition(" = ")[0]: float(line.partition(" = ")[2])
                               for line in result.stdout.splitlines()}


def test_five_words_leave_a_sixth_to_the_whole_figure(tmp_path):
    # a 15 mV sixth word counts in track_error_all_mv alone, and a 10 mV first word in both
    write_run8(tmp_path, steady8(4), [1.80, 1.80, 1.80, 1.80, 1.80, 1.815])
    code, figures = run8_words(tmp_path, 5)
    assert code == 0
    assert figures["words_read"] == 5
    assert figures["track_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["track_error_all_mv"] == pytest.approx(15, abs=0.05)
    write_run8(tmp_path, steady8(4), [1.79, 1.80, 1.80, 1.80, 1.80, 1.80])
    code, figures = run8_words(tmp_path, 5)
    assert figures["track_error_mv"] == pytest.approx(10, abs=0.05) == figures["track_error_all_mv"]


def test_fewer_words_than_counted_fail(tmp_path):
    write_run8(tmp_path, steady8(4), [1.80] * 4)
    assert run8_words(tmp_path, 5)[0] != 0
    assert run8_words(tmp_path, 0)[0] != 0
