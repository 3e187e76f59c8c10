import os

import numpy as np

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CYCLE = [0b0000, 0b1000, 0b1100, 0b1110, 0b1111, 0b0111, 0b0011, 0b0001]
PERIOD = 2.5e-9
FIRST_EDGE = 1.05e-9
CLOCKS = 17


def corrected(state):
    q1, q2, q3, q4 = ((state >> (3 - stage)) & 1 for stage in range(4))
    return ((1 - q4) << 3) | (q1 << 2) | ((q2 & (q1 | q3)) << 1) | q3


def plain(state):
    q1, q2, q3, q4 = ((state >> (3 - stage)) & 1 for stage in range(4))
    return ((1 - q4) << 3) | (q1 << 2) | (q2 << 1) | q3


def run_of(step, start, clocks=CLOCKS):
    states = [start]
    for _ in range(clocks - 1):
        states.append(step(states[-1]))
    return states


def write_counter(folder, runs, vdda=1.8, clocks=CLOCKS, levels=None):
    """One run after another, as the deck appends them; runs[start] is the state held before
    each rising edge, and each state changes 0.2 ns after the edge. levels maps (start, clock)
    to a voltage that replaces q2 there."""
    time = np.arange(0, FIRST_EDGE + PERIOD * clocks + 1e-9, 25e-12)
    phase = (time - FIRST_EDGE) % PERIOD
    clock = np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), vdda, 0.0)
    count = np.clip(np.floor((time - FIRST_EDGE - 0.2e-9) / PERIOD).astype(int) + 1, 0, None)
    rows = []
    for start, states in enumerate(runs):
        held = np.array(states)[np.clip(count, 0, len(states) - 1)]
        columns = [clock, np.full_like(time, vdda)]
        for stage in range(4):
            value = vdda * ((held >> (3 - stage)) & 1).astype(float)
            if levels and stage == 1:
                for (where, at), level in levels.items():
                    if where == start:
                        value[count == at] = level
            columns.append(value)
        rows += [" ".join(f"{t:.6e} {column[i]:.6e}" for column in columns) for i, t in enumerate(time)]
    (folder / "counter.txt").write_text("\n".join(rows) + "\n")


def run(folder):
    return run_post("startup8_post.py", folder)


def test_corrected_counter_reaches_the_cycle_from_every_start(tmp_path):
    write_counter(tmp_path, [run_of(corrected, start) for start in range(16)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["stuck_states"] == 0
    assert figures["entry_clocks"] == 5


def test_plain_johnson_counter_leaves_the_eight_illegal_states_stuck(tmp_path):
    write_counter(tmp_path, [run_of(plain, start) for start in range(16)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["stuck_states"] == 8
    assert figures["entry_clocks"] == 0


def late_entry(start, clocks):
    """Illegal states for the first clocks, then the cycle from state 0."""
    illegal = [0b0010, 0b1001, 0b0100, 0b1010, 0b1101, 0b0110, 0b1011, 0b0101]
    states = [start] + [illegal[n % 8] for n in range(1, clocks)]
    return states + [CYCLE[n % 8] for n in range(CLOCKS - clocks)]


def test_entry_on_the_eighth_clock_counts_and_on_the_ninth_does_not(tmp_path):
    runs = [run_of(corrected, start) for start in range(16)]
    runs[0b0010] = late_entry(0b0010, 8)
    runs[0b0100] = late_entry(0b0100, 9)
    write_counter(tmp_path, runs)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["stuck_states"] == 1
    assert figures["entry_clocks"] == 8


def test_latest_entry_is_found_in_either_order(tmp_path):
    for first, second in ((3, 7), (7, 3)):
        runs = [run_of(corrected, start) for start in range(16)]
        runs[0b1001] = late_entry(0b1001, first)
        runs[0b1010] = late_entry(0b1010, second)
        write_counter(tmp_path, runs)
        code, figures = run(tmp_path)
        assert code == 0
        assert figures["entry_clocks"] == 7


def test_legal_states_in_the_wrong_order_are_not_the_cycle(tmp_path):
    runs = [run_of(corrected, start) for start in range(16)]
    # backwards through the cycle, and one counter that stops in state 3
    runs[0b0000] = [CYCLE[-n % 8] for n in range(CLOCKS)]
    runs[0b1110] = [0b1110] * CLOCKS
    write_counter(tmp_path, runs)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["stuck_states"] == 2


def test_a_node_between_levels_is_not_a_state(tmp_path):
    runs = [run_of(corrected, start) for start in range(16)]
    write_counter(tmp_path, runs, levels={(0b0111, 12): 0.9})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["stuck_states"] == 1


def test_levels_follow_the_supply(tmp_path):
    # 1.4 V is a one at 1.71 V but would be neither level against a fixed 1.89 V
    runs = [run_of(corrected, start) for start in range(16)]
    write_counter(tmp_path, runs, vdda=1.71, levels={(0b0011, 12): 1.4})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["stuck_states"] == 0


def test_a_start_that_the_ic_did_not_set_fails(tmp_path):
    runs = [run_of(corrected, start) for start in range(16)]
    runs[5] = run_of(corrected, 6)
    write_counter(tmp_path, runs)
    assert run(tmp_path)[0] != 0


def test_a_missing_run_fails(tmp_path):
    write_counter(tmp_path, [run_of(corrected, start) for start in range(15)])
    assert run(tmp_path)[0] != 0


def test_too_short_a_run_fails(tmp_path):
    write_counter(tmp_path, [run_of(corrected, start) for start in range(16)], clocks=12)
    assert run(tmp_path)[0] != 0


def test_missing_counter_fails(tmp_path):
    assert run(tmp_path)[0] != 0


def test_garbled_counter_fails(tmp_path):
    (tmp_path / "counter.txt").write_text(open(os.path.join(CASES, "counter_garbled.txt")).read())
    assert run(tmp_path)[0] != 0


def subcircuits(text):
    """Each subcircuit's header words and instance lines, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"header": words[2:], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current]["lines"].append(words)
    return found


def instances(lines, cell):
    return [words for words in lines if cell in words]


def test_startup_deck_takes_the_counter_devices_of_phasegen8():
    # the deck must simulate phasegen8's own counter, register and register clock, at the parameters
    # phasegen8 gives them, so that a change in the cell reaches the bench
    with open(os.path.join(ROOT, "cells", "phasegen8.spice")) as handle:
        cells = subcircuits(handle.read())
    with open(os.path.join(ROOT, "benches", "startup8.sp")) as handle:
        deck = handle.read()
    assert ".include $ROOT/cells/phasegen8.spice" in deck
    deck_lines = [line.split() for line in deck.splitlines() if line.startswith("x")]
    generator = cells["phasegen8"]
    defaults = dict(word.split("=") for word in generator["header"] if "=" in word)
    for cell in ("pg8_counter", "pg8_register_clock", "pg8_register"):
        placed = instances(generator["lines"], cell)
        used = instances(deck_lines, cell)
        assert len(placed) == 1 and len(used) == 1, cell
        given = dict(word.split("=") for word in placed[0] if "=" in word)
        own = dict(word.split("=") for word in cells[cell]["header"] if "=" in word)
        # phasegen8 passes its own parameters on, whose defaults must be the subcircuit's own
        for name, value in given.items():
            assert value == "{" + name + "}" and defaults[name] == own[name], (cell, name)
        assert not [word for word in used[0] if "=" in word]
        pins = len([word for word in cells[cell]["header"] if "=" not in word])
        assert len(placed[0]) - 2 - len(given) == pins == len(used[0]) - 2, cell
    # the counter's and the register's devices stay inside their subcircuits, not in phasegen8's body
    assert not [words for words in generator["lines"] if words[0].startswith(("xcnt", "xwin", "xfix", "xclkn"))]
    assert [words[0] for words in cells["pg8_counter"]["lines"]] == \
        ["xcnt1", "xcnt2", "xcnt3", "xcnt4", "xfix", "xq1b", "xq2b", "xq3b", "xq4b"]
