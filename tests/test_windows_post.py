import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import windows_gates  # noqa: E402
import windows_post  # noqa: E402
from postrun import run_post  # noqa: E402

UNIT = 25.7e-6
STEP = 1e-12
VCM = 0.9
# the deck's frames, the last one cut after its first window as the deck's record is
FRAMES = ["0101", "1010", "0000", "1111", "0101", "1010", "0000"]
STOP = 131e-9
EDGE = 10e-12
FALL_TAIL = EDGE * np.log(100)
HOLD = 2e-6


def synthetic(gaps=None, width=None, frames=FRAMES, scale=None, lag=0.0, tail=0.0, bump=None,
              excursion=0.0, follow=0.0, resistance=None, coupled=None, hold=(-50e-12, -50e-12), dip=None,
              stop=STOP, rf_bump=None, paths=4, period=5e-9):
    """Rectangular windows with exponential edges on the grid of period, 5 ns by default.

    gaps[k] is the gap in front of window k and width[bit] the open time of a window
    of that bit, both in seconds.  scale[k] scales path k's far-end swing and current,
    resistance[k] its Rf against the replica's, rf_bump = (path, frame, factor) the Rf
    of one window, lag delays
    the S-side current by a first-order lag, tail lets the far end decay with that
    time constant after the close, and bump = (path, index, factor) scales one window.
    excursion moves S by that much, with the sign of the open window's reference, and
    follow is the share of it that a held far end takes.

    The gates' channel currents follow the pin currents' magnitude.  coupled = (amps,
    seconds) adds a decaying current to the window's pin after the close, in the pin
    alone.  The hold gate carries HOLD outside each window; hold = (release, take) lets
    it go that long after the open and take over that long before the channel falls
    below 1 %, negative for a margin.  dip = seconds before the close drops the
    channel's magnitude to zero for 5 ps, as a turned-round current does.
    """
    gaps = gaps or [120e-12] * paths
    width = width or {0: 0.976 * period, 1: 0.976 * period}
    scale = scale or [1.0] * paths
    resistance = resistance or [1.0] * paths
    time = np.arange(0, stop, STEP)
    columns = {"time": time, "iref": np.full(len(time), UNIT), "vcm": np.full(len(time), VCM)}
    slot = np.floor((time - 0.5 * period) / period).astype(int)
    slot_bits = np.array([int(frames[index // paths][index % paths]) if index >= 0 else 0 for index in range(slot.max() + 1)])
    moving = excursion * np.where(slot_bits[np.clip(slot, 0, None)] == 1, -1.0, 1.0)
    columns["vs"] = VCM + moving
    for path in range(paths):
        p_current = np.zeros(len(time))
        n_current = np.zeros(len(time))
        p_pin = np.zeros(len(time))
        n_pin = np.zeros(len(time))
        held = np.ones(len(time))
        far = np.zeros(len(time))
        for frame, bits in enumerate(frames):
            bit = int(bits[path])
            start = (frame * paths + path + 0.5) * period + gaps[path] / 2
            end = start + width[bit]
            rise = np.where(time < start, 0.0, 1 - np.exp(-np.clip((time - start) / EDGE, 0, None)))
            fall = np.where(time < end, 1.0, np.exp(-np.clip((time - end) / EDGE, 0, None)))
            shape = rise * fall
            level = scale[path]
            if bump and bump[0] == path and bump[1] == frame:
                level *= bump[2]
            own_resistance = resistance[path]
            if rf_bump and rf_bump[0] == path and rf_bump[1] == frame:
                own_resistance *= rf_bump[2]
            current = UNIT * level / own_resistance
            channel = current * shape
            if dip:
                channel[(time > end - dip) & (time < end - dip + 5e-12)] = 0.0
            extra = np.zeros(len(time))
            if coupled:
                extra = coupled[0] * np.where(time < end, 0.0, np.exp(-np.clip((time - end) / coupled[1], 0, None)))
            if bit:
                n_current -= channel
                n_pin -= current * shape + extra
            else:
                p_current += channel
                p_pin += current * shape + extra
            held[(time > start + hold[0]) & (time < end + FALL_TAIL - hold[1])] = 0.0
            drive = shape
            if tail:
                drive = rise * np.where(time < end, 1.0, np.exp(-np.clip((time - end) / tail, 0, None)))
            far += (-1.0 if bit else 1.0) * 0.6 * level * drive
        columns[f"ip{path}"] = p_pin
        columns[f"in{path}"] = n_pin
        columns[f"vrefp{path}"] = np.abs(p_current)
        columns[f"vrefn{path}"] = np.abs(n_current)
        columns[f"hold{path}"] = HOLD * held
        own = np.zeros(len(time))
        for frame in range(len(frames)):
            start = (frame * paths + path + 0.5) * period
            own[(time > start) & (time < start + period)] = 1.0
        columns[f"vf{path}"] = VCM + far + follow * moving * (1 - own)
        s_current = far / 0.6 * UNIT / resistance[path]
        if lag:
            smooth = np.zeros(len(time))
            share = STEP / lag
            for index in range(1, len(time)):
                smooth[index] = smooth[index - 1] + share * (s_current[index] - smooth[index - 1])
            s_current = smooth
        columns[f"vr{path}"] = VCM + s_current * 0.6 / (7 * UNIT)
    return columns


def deck_bits():
    """Each clk200 period's forced bit in the windows deck, read from in2's source across its sampling edge."""
    text = (ROOT / "benches" / "windows.sp").read_text()
    source = text[text.index("vforce force 0 pwl("):]
    source = source[:source.index(")")].replace("+", " ").split("(")[1].split()
    times = np.array([float(value.rstrip("n")) * 1e-9 for value in source[::2]])
    levels = np.array([float(value) for value in source[1::2]])
    stop = float(text.split(".tran 10p ")[1].split()[0].rstrip("n")) * 1e-9
    edges = 1.2e-9 + 5e-9 * np.arange(int((stop - 1.2e-9) // 5e-9) + 1)
    return [int(level > 0.9) for level in np.interp(edges, times, levels)], stop


def write(columns, folder, gate_names=None, paths=4):
    for names, file in [(windows_post.pin_columns(paths), "windows.txt"),
                        (gate_names or windows_gates.columns(paths), "gates.txt")]:
        table = np.column_stack([x for name in names for x in (columns["time"], columns[name])])
        np.savetxt(folder / file, table[::4], fmt="%.9e")


def test_known_gap_and_charge():
    figures = windows_post.analyse(synthetic())
    assert figures["gap_ps"] == pytest.approx(120 - 1e12 * FALL_TAIL, abs=3)
    assert figures["gap_max_ps"] == pytest.approx(figures["gap_ps"], abs=3)
    assert figures["d_vrefn"] == pytest.approx(4.88 / 5, abs=1e-3)
    assert figures["d_vrefp"] == pytest.approx(4.88 / 5, abs=1e-3)
    assert figures["d_vrefp_at_s"] == pytest.approx(4.88 / 5, abs=1e-3)
    for path in range(4):
        assert figures[f"width{path}_ns"] == pytest.approx(4.88 + 1e9 * FALL_TAIL, abs=3e-3)
        assert figures[f"charge{path}"] == pytest.approx(4.88 / 5, abs=1e-3)
    assert figures["path_spread_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["neighbour_spread_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["windows"] == 16


def test_least_and_largest_gap_either_order():
    narrow = {0: 4.85e-9, 1: 4.85e-9}
    tail = 1e12 * FALL_TAIL
    first = windows_post.analyse(synthetic(gaps=[80e-12, 150e-12, 120e-12, 120e-12], width=narrow))
    second = windows_post.analyse(synthetic(gaps=[150e-12, 80e-12, 120e-12, 120e-12], width=narrow))
    assert first["gap_ps"] == pytest.approx(130 - tail, abs=3)
    assert first["gap_max_ps"] == pytest.approx(185 - tail, abs=3)
    assert second["gap_ps"] == pytest.approx(115 - tail, abs=3)
    assert second["gap_max_ps"] == pytest.approx(170 - tail, abs=3)


def test_overlapping_pulses_give_a_negative_gap():
    figures = windows_post.analyse(synthetic(width={0: 5.1e-9, 1: 5.1e-9}))
    assert figures["gap_ps"] == pytest.approx(-100 - 1e12 * FALL_TAIL, abs=3)
    assert figures["gap_ps"] < 0


def test_bit_sign_selects_reference():
    figures = windows_post.analyse(synthetic(width={0: 4.8e-9, 1: 4.6e-9}))
    assert figures["d_vrefp"] == pytest.approx(4.8 / 5, abs=1e-3)
    assert figures["d_vrefn"] == pytest.approx(4.6 / 5, abs=1e-3)
    assert figures["charge_min_ratio"] == pytest.approx(4.6 / 5, abs=1e-3)
    assert figures["charge_max_ratio"] == pytest.approx(4.8 / 5, abs=1e-3)
    assert figures["d_mismatch_pct"] == pytest.approx(100 * 0.2 / 4.7, rel=0.02)


@pytest.mark.parametrize("path", [0, 2])
def test_path_spread_of_one_low_path(path):
    scale = [1.0] * 4
    scale[path] = 0.995
    figures = windows_post.analyse(synthetic(scale=scale))
    assert figures["path_spread_pct"] == pytest.approx(0.5 * np.sqrt(3) / 4, abs=2e-3)
    assert figures["path_spread_charge_pct"] == pytest.approx(0.5 * np.sqrt(3) / 4, abs=2e-3)
    assert figures["path_spread_rf_pct"] == pytest.approx(0.0, abs=2e-4)
    assert figures[f"charge{path}"] == pytest.approx(0.995 * 4.88 / 5, abs=1e-3)


def test_neighbour_spread_of_one_high_window():
    figures = windows_post.analyse(synthetic(bump=(1, 4, 1.003)))
    assert figures["neighbour_spread_pct"] == pytest.approx(0.3, abs=0.01)


def test_lag_of_the_s_current():
    figures = windows_post.analyse(synthetic(lag=0.5e-9))
    centre_shift = 0.5 * FALL_TAIL
    for path in range(4):
        assert figures[f"lag{path}_ns"] == pytest.approx(1e9 * (0.5e-9 - centre_shift), abs=0.01)
        assert figures[f"charge{path}"] == pytest.approx(4.88 / 5, abs=1e-3)


def test_tail_after_the_gate_closes():
    figures = windows_post.analyse(synthetic(tail=0.2e-9))
    for path in range(4):
        # the tail is counted from the close on the channel current, which the 1 % level puts
        # FALL_TAIL after the far end starts to fall
        assert figures[f"tail{path}"] == pytest.approx(0.2 * np.exp(-FALL_TAIL / 0.2e-9) / 5, abs=5e-4)
        # the rising edge's shortfall is no longer made up by a falling edge
        assert figures[f"charge{path}"] == pytest.approx((4.88 - 1e9 * EDGE + 0.2) / 5, abs=5e-4)


def test_held_far_end_following_s_is_left_out():
    plain = windows_post.analyse(synthetic())
    moved = windows_post.analyse(synthetic(excursion=20e-3, follow=0.1))
    assert moved["d_vrefp"] == pytest.approx(plain["d_vrefp"], abs=1e-4)
    assert moved["d_vrefn"] == pytest.approx(plain["d_vrefn"], abs=1e-4)
    assert moved["neighbour_spread_pct"] == pytest.approx(0, abs=0.01)
    assert moved["s_swing_mv"] == pytest.approx(20, abs=0.1)


def test_missing_bit_pairs_fail():
    with pytest.raises(windows_post.BenchError):
        windows_post.analyse(synthetic(frames=["0101", "1010"] + ["0101"] * 6))


def test_command_prints_figures(tmp_path):
    write(synthetic(), tmp_path)
    code, figures = run_post("windows_post.py", tmp_path)
    assert code == 0
    assert figures["gap_ps"] == pytest.approx(74, abs=4)
    assert figures["d_vrefp"] == pytest.approx(0.976, abs=2e-3)


def test_missing_file_fails(tmp_path):
    assert run_post("windows_post.py", tmp_path)[0] != 0


def test_garbled_file_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "windows_garbled.txt").read_text()
    (tmp_path / "windows.txt").write_text(text)
    assert run_post("windows_post.py", tmp_path)[0] != 0


def test_window_start_and_path_resistance():
    resistance = [1.0, 0.99, 1.0, 1.02]
    figures = windows_post.analyse(synthetic(gaps=[120e-12, 200e-12, 120e-12, 120e-12], resistance=resistance))
    for path in range(4):
        gap = 200e-12 if path == 1 else 120e-12
        assert figures[f"start{path}_ns"] == pytest.approx(2.5 + 5 * path + 1e9 * gap / 2, abs=2e-3)
        assert figures[f"rf{path}"] == pytest.approx(resistance[path], abs=1e-4)


@pytest.mark.parametrize("path", [1, 3])
def test_path_spread_of_one_high_resistance(path):
    resistance = [1.0] * 4
    resistance[path] = 1.005
    figures = windows_post.analyse(synthetic(resistance=resistance))
    assert figures["path_spread_pct"] == pytest.approx(0.5 * np.sqrt(3) / 4, abs=2e-3)
    assert figures["path_spread_rf_pct"] == pytest.approx(0.5 * np.sqrt(3) / 4 / 1.005, abs=2e-3)
    assert figures["path_spread_charge_pct"] == pytest.approx(0.0, abs=2e-4)
    assert figures[f"charge{path}"] == pytest.approx(4.88 / 5, abs=1e-3)


def test_charge_and_resistance_parts_of_the_path_spread():
    # a low charge and a high resistance on different paths, each part seeing only its own
    scale = [1.0, 0.99, 1.0, 1.0]
    resistance = [1.0, 1.0, 1.0, 1.02]
    figures = windows_post.analyse(synthetic(scale=scale, resistance=resistance))
    assert figures["path_spread_charge_pct"] == pytest.approx(np.sqrt(3) / 4, rel=0.02)
    assert figures["path_spread_rf_pct"] == pytest.approx(2 * np.sqrt(3) / 4 / 1.02, rel=0.02)
    delivered = np.array([1.0, 0.99, 1.0, 1 / 1.02])
    whole = 100 * np.sqrt(np.mean((delivered - delivered.mean()) ** 2)) / delivered.mean()
    assert figures["path_spread_pct"] == pytest.approx(whole, rel=0.02)


def test_path_resistance_follows_s():
    # s above vcm in a vrefp window lowers the far end's drop across rf by the same amount
    figures = windows_post.analyse(synthetic(excursion=20e-3))
    assert figures["rf0"] == pytest.approx(1.0 - 0.02 / 0.6, abs=1e-4)


def test_capacitive_tail_on_a_pin_is_no_window():
    plain = windows_post.analyse(synthetic())
    coupled = windows_post.analyse(synthetic(coupled=(8e-6, 0.3e-9)))
    assert coupled["gap_ps"] == pytest.approx(plain["gap_ps"], abs=1)
    assert coupled["gap_max_ps"] == pytest.approx(plain["gap_max_ps"], abs=1)
    for path in range(4):
        assert coupled[f"width{path}_ns"] == pytest.approx(plain[f"width{path}_ns"], abs=1e-3)
        assert plain[f"coupled{path}"] == pytest.approx(0, abs=1e-4)
        # the first FALL_TAIL of the coupled current still lies inside the window
        expected = 8e-6 * 0.3e-9 * np.exp(-FALL_TAIL / 0.3e-9) / (UNIT * 5e-9)
        assert coupled[f"coupled{path}"] == pytest.approx(expected, abs=5e-4)


@pytest.mark.parametrize("path", [1, 3])
def test_channels_conducting_together_read_as_an_overlap(path):
    gaps = [120e-12] * 4
    gaps[path] = -200e-12
    figures = windows_post.analyse(synthetic(gaps=gaps, coupled=(8e-6, 0.3e-9)))
    # window path - 1 closes 60 ps after its slot and this one opens 100 ps before it,
    # and the next one opens 160 ps after this one's early close
    assert figures["gap_ps"] == pytest.approx(-40 - 1e12 * FALL_TAIL, abs=3)
    assert figures["gap_max_ps"] == pytest.approx(120 + 160 - 1e12 * FALL_TAIL, abs=3)


def test_turned_round_channel_current_keeps_the_window_open():
    plain = windows_post.analyse(synthetic())
    dipped = windows_post.analyse(synthetic(dip=20e-12))
    assert dipped["gap_ps"] == pytest.approx(plain["gap_ps"], abs=1)
    assert dipped["width0_ns"] == pytest.approx(plain["width0_ns"], abs=1e-3)


@pytest.mark.parametrize("hold, overlap, current", [((60e-12, -50e-12), 60, 2.0),
                                                    ((-50e-12, 20e-12), 20, 0.01 * UNIT * 1e6 * np.exp(2)),
                                                    ((30e-12, 60e-12), 60, 2.0),
                                                    ((60e-12, 30e-12), 60, 2.0)])
def test_hold_overlap_with_the_reference_gate(hold, overlap, current):
    figures = windows_post.analyse(synthetic(hold=hold))
    for path in range(4):
        assert figures[f"hold_overlap{path}_ps"] == pytest.approx(overlap, abs=2)
        # the hold's step takes one sample, by which the falling channel has lost a tenth
        assert figures[f"hold_current{path}_ua"] == pytest.approx(current, rel=0.12)


def test_break_before_make_gives_no_overlap():
    figures = windows_post.analyse(synthetic())
    for path in range(4):
        assert figures[f"hold_overlap{path}_ps"] == 0
        assert figures[f"hold_current{path}_ua"] == 0


def test_missing_gate_current_fails():
    columns = synthetic()
    del columns["vrefp1"]
    with pytest.raises(windows_post.BenchError, match="vrefp1"):
        windows_post.analyse(columns)


def test_gate_that_never_conducts_fails():
    columns = synthetic()
    columns["vrefn2"] = np.zeros(len(columns["time"]))
    with pytest.raises(windows_post.BenchError):
        windows_post.analyse(columns)


def test_gate_conducting_between_its_windows_fails():
    columns = synthetic()
    time = columns["time"]
    # path 2's hold stretch in the fifth frame
    columns["vrefp2"][(time > 102e-9) & (time < 102.5e-9)] = UNIT
    with pytest.raises(windows_post.BenchError, match="outside"):
        windows_post.analyse(columns)


def test_missing_gates_file_fails(tmp_path):
    write(synthetic(), tmp_path)
    (tmp_path / "gates.txt").unlink()
    assert run_post("windows_post.py", tmp_path)[0] != 0


def test_gates_file_short_of_a_column_fails(tmp_path):
    write(synthetic(), tmp_path, windows_post.GATE_COLUMNS[:-1])
    assert run_post("windows_post.py", tmp_path)[0] != 0


def gates_of(case):
    found = windows_gates.find_gates_in(ROOT / "tests" / "cases" / case)
    return {key: sorted(".".join(path) for path, _ in fingers) for key, fingers in found.items()}


def test_finder_on_a_flat_extracted_netlist():
    found = gates_of("gates_flat.spice")
    assert found[("vrefp", 0)] == ["x1", "x2", "x3"]
    assert found[("vrefn", 0)] == ["x0", "x6"]
    assert found[("hold", 0)] == ["x4", "x5"]
    assert found[("vrefp", 1)] == ["x10", "x9"]
    assert found[("vrefn", 1)] == ["x11"]
    assert found[("hold", 1)] == ["x12"]
    assert found[("hold", 2)] == ["x15"]
    # x19 joins vrefp2 to far3, which is no gate of either path
    assert found[("vrefp", 3)] == ["x16"]
    assert found[("vrefp", 2)] == ["x13"]


def test_finder_through_the_schematic_hierarchy():
    found = gates_of("gates_hierarchical.spice")
    for path in range(4):
        assert found[("vrefp", path)] == [f"xfb{path}.xsp", f"xfb{path}.xsp_c"]
        assert found[("vrefn", path)] == [f"xfb{path}.xsn", f"xfb{path}.xsn_c"]
        assert found[("hold", path)] == [f"xfb{path}.xsd", f"xfb{path}.xsd_c"]


def test_finder_fails_without_a_hold_gate():
    with pytest.raises(windows_gates.BenchError, match="hold gate of path 2"):
        windows_gates.find_gates_in(ROOT / "tests" / "cases" / "gates_missing.spice")


def test_finder_fails_without_the_top_cell():
    with pytest.raises(windows_gates.BenchError, match="quantizer"):
        windows_gates.find_gates("* empty\n.subckt other a b\n.ends\n")


def test_deck_lines_sum_every_finger_in_the_gates_file_order():
    found = windows_gates.find_gates_in(ROOT / "tests" / "cases" / "gates_hierarchical.spice")
    saves, writes = windows_gates.deck_lines(found)
    saved = " ".join(saves).split()
    assert saved.count("save") == len(saves)
    assert "@m.xquant.xfb2.xsd_c.msky130_fd_pr__pfet_01v8_lvt[id]" in saved
    assert len([name for name in saved if name.startswith("@m.")]) == 24
    sums = {line.split()[1]: line for line in writes if line.startswith("let ")}
    assert sums["gate_vrefp1"] == ("let gate_vrefp1 = abs(@m.xquant.xfb1.xsp.msky130_fd_pr__pfet_01v8[id])"
                                   " + abs(@m.xquant.xfb1.xsp_c.msky130_fd_pr__nfet_01v8[id])")
    assert writes[-1].split()[:2] == ["wrdata", "gates.txt"]
    assert writes[-1].split()[2:] == [f"gate_{name}" for name in windows_post.GATE_COLUMNS]


def test_deck_forces_two_settling_frames_then_four_counted_ones():
    bits, stop = deck_bits()
    frames = ["".join(str(bit) for bit in bits[4 * frame:4 * frame + 4]) for frame in range(6)]
    assert frames == ["0101", "1010", "0000", "1111", "0101", "1010"]
    # the window that closes the last counted frame opens about 4.5 ns after its sampling
    # edge and must shut, with the 1 ns of clock lead, before the record ends
    assert len(bits) == 4 * 6 + 2
    assert 5e-9 * 24 + 1e-9 + 4.5e-9 + 4.7e-9 < stop < 5e-9 * 26 + 1e-9 + 4.5e-9


@pytest.mark.parametrize("counter", range(4))
def test_deck_gives_every_boundary_all_four_bit_pairs(counter):
    bits, _ = deck_bits()
    pairs = {path: set() for path in range(4)}
    # the boundaries in front of every counted window and of the window that closes them
    for slot in range(7, 24):
        pairs[(slot + counter) % 4].add((bits[slot], bits[slot + 1]))
    for path in range(4):
        assert pairs[path] == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_one_window_of_each_counted_frame_in_every_path():
    figures = windows_post.analyse(synthetic())
    assert figures["windows"] == 16
    # the 166 ns record's later frames are left out, so it gives the same figures
    longer = windows_post.analyse(synthetic(frames=FRAMES + ["1111", "1111"], stop=166e-9))
    for name in ["gap_ps", "gap_max_ps", "d_vrefp", "d_vrefn", "path_spread_pct", "rf2", "charge3"]:
        assert longer[name] == pytest.approx(figures[name], abs=1e-9)
    assert longer["windows"] == 16


@pytest.mark.parametrize("frame", [2, 5])
def test_window_resistance_counts_once_in_its_path(frame):
    # one window of four reads 1.2 % high, in the first or the last counted frame
    figures = windows_post.analyse(synthetic(rf_bump=(1, frame, 1.012)))
    assert figures["rf1"] == pytest.approx(1.003, abs=1e-4)
    for path in (0, 2, 3):
        assert figures[f"rf{path}"] == pytest.approx(1.0, abs=1e-4)
    conductances = np.array([1.0, 1 / 1.003, 1.0, 1.0])
    expected = 100 * np.std(conductances) / conductances.mean()
    assert figures["path_spread_rf_pct"] == pytest.approx(expected, abs=2e-3)
    assert figures["path_spread_pct"] == pytest.approx(expected, abs=2e-3)
    assert figures["path_spread_charge_pct"] == pytest.approx(0.0, abs=2e-4)


@pytest.mark.parametrize("frame", [1, 6])
def test_window_outside_the_counted_frames_leaves_the_figures(frame):
    figures = windows_post.analyse(synthetic(rf_bump=(1, frame, 1.012), bump=(2, frame, 1.01)))
    for path in range(4):
        assert figures[f"rf{path}"] == pytest.approx(1.0, abs=1e-4)
        assert figures[f"charge{path}"] == pytest.approx(4.88 / 5, abs=1e-3)
    assert figures["path_spread_pct"] == pytest.approx(0.0, abs=2e-4)


def remove_window(columns, path, frame):
    time = columns["time"]
    start = frame * 20e-9 + path * 5e-9 + 2.5e-9
    inside = (time > start - 0.1e-9) & (time < start + 5.1e-9)
    for kind in ("vrefp", "vrefn"):
        columns[f"{kind}{path}"][inside] = 0.0


@pytest.mark.parametrize("path, frame", [(0, 2), (3, 5)])
def test_missing_window_of_a_counted_frame_fails(path, frame):
    columns = synthetic()
    remove_window(columns, path, frame)
    with pytest.raises(windows_post.BenchError, match=f"path {path} has 0 windows in counted frame {frame}"):
        windows_post.analyse(columns)


def test_second_window_in_a_counted_frame_fails():
    # path 2's vrefp gate also conducts through path 3's period of frame 3
    columns = synthetic()
    time = columns["time"]
    columns["vrefp2"][(time > 77.56e-9) & (time < 82.44e-9)] = UNIT
    with pytest.raises(windows_post.BenchError, match="path 2 has 2 windows in counted frame 3"):
        windows_post.analyse(columns)


@pytest.mark.parametrize("path, frame", [(3, 1), (0, 6)])
def test_missing_window_either_side_of_the_counted_frames_fails(path, frame):
    columns = synthetic()
    remove_window(columns, path, frame)
    with pytest.raises(windows_post.BenchError, match="period (before|after) the counted frames"):
        windows_post.analyse(columns)


def test_record_ending_before_the_closing_window_shuts_fails():
    with pytest.raises(windows_post.BenchError, match="after the counted frames"):
        windows_post.analyse(synthetic(stop=126e-9))


def test_uneven_bits_with_unequal_references_give_no_path_spread():
    # seven frames, where counting every window would give paths 0 and 1 more of one bit than the others
    frames = ["0101", "1010", "0000", "1111", "0101", "1010", "0000"]
    figures = windows_post.analyse(synthetic(width={0: 4.9e-9, 1: 4.8e-9}, frames=frames))
    assert figures["d_mismatch_pct"] > 1.5
    assert figures["path_spread_pct"] == pytest.approx(0.0, abs=1e-3)


def test_reference_means_split_by_bit_and_need_both():
    events = [{"bit": 0, "charge": 0.97}, {"bit": 1, "charge": 0.98}, {"bit": 0, "charge": 0.99}]
    assert windows_post.reference_means(events, "charge", "these") == pytest.approx((0.98, 0.98))
    assert windows_post.reference_means(events[1:], "charge", "these") == pytest.approx((0.99, 0.98))
    with pytest.raises(windows_post.BenchError, match="these do not use both references"):
        windows_post.reference_means([event for event in events if event["bit"] == 0], "charge", "these")
    with pytest.raises(windows_post.BenchError):
        windows_post.reference_means([], "charge", "these")


EIGHT_FRAMES = ["01010101", "10101010", "00000000", "11111111", "01010101", "10101010", "00000000"]


def eight(**values):
    return synthetic(frames=EIGHT_FRAMES, stop=131e-9, paths=8, period=2.5e-9, **values)


def test_eight_paths_known_gap_width_and_charge():
    figures = windows_post.analyse(eight(width={0: 2.4e-9, 1: 2.4e-9}), timing=windows_post.EIGHT)
    # a window 2.4 ns long in a period of 2.5 ns, less its falling tail to 1 %
    assert figures["gap_ps"] == pytest.approx(100 - 1e12 * FALL_TAIL, abs=3)
    assert figures["windows"] == 32
    for path in range(8):
        assert figures[f"width{path}_ns"] == pytest.approx(2.4 + 1e9 * FALL_TAIL, abs=0.01)
        assert figures[f"start{path}_ns"] == pytest.approx(1.25 + 2.5 * path + 0.06, abs=0.01)
        assert figures[f"charge{path}"] == pytest.approx(2.4 / 2.5, abs=0.005)
    assert figures["path_spread_pct"] == pytest.approx(0, abs=1e-3)


def test_eight_paths_spread_from_one_path_in_both_orders():
    for path in (2, 6):
        scale = [1.0] * 8
        scale[path] = 1.008
        figures = windows_post.analyse(eight(scale=scale), timing=windows_post.EIGHT)
        # one of eight values 0.8 % high: rms about the mean is 0.8 % x sqrt(7) / 8
        assert figures["path_spread_charge_pct"] == pytest.approx(0.8 * 7 ** 0.5 / 8, rel=0.03)
        assert figures[f"charge{path}"] > figures[f"charge{(path + 1) % 8}"]


def test_eight_paths_read_as_four_fail():
    with pytest.raises(windows_post.BenchError):
        windows_post.analyse(eight())


def test_eight_path_files_read_back(tmp_path):
    write(eight(), tmp_path, paths=8)
    columns = windows_post.read_columns(tmp_path / "windows.txt", paths=8)
    assert windows_post.analyse(columns, timing=windows_post.EIGHT)["windows"] == 32
    with pytest.raises(windows_post.BenchError):
        windows_post.read_columns(tmp_path / "windows.txt")
