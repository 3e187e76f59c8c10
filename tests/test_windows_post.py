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
VCM = 0.9
FRAMES = ["0101", "1010", "0000", "1111", "0101", "1010", "0000", "1111"]
EDGE = 10e-12
FALL_TAIL = EDGE * np.log(100)


def synthetic(gaps=None, width=None, frames=FRAMES, scale=None, lag=0.0, tail=0.0, bump=None,
              excursion=0.0, follow=0.0, resistance=None):
    """Rectangular windows with exponential edges on the 5 ns grid.

    gaps[k] is the gap in front of window k and width[bit] the open time of a window
    of that bit, both in seconds.  scale[k] scales path k's far-end swing and current,
    resistance[k] its Rf against the replica's, lag delays
    the S-side current by a first-order lag, tail lets the far end decay with that
    time constant after the close, and bump = (path, index, factor) scales one window.
    excursion moves S by that much, with the sign of the open window's reference, and
    follow is the share of it that a held far end takes.
    """
    gaps = gaps or [120e-12] * 4
    width = width or {0: 4.88e-9, 1: 4.88e-9}
    scale = scale or [1.0] * 4
    resistance = resistance or [1.0] * 4
    time = np.arange(0, 20e-9 * len(frames), STEP)
    columns = {"time": time, "iref": np.full(len(time), UNIT), "vcm": np.full(len(time), VCM)}
    slot = np.floor((time - 2.5e-9) / 5e-9).astype(int)
    slot_bits = np.array([int(frames[index // 4][index % 4]) if index >= 0 else 0 for index in range(slot.max() + 1)])
    moving = excursion * np.where(slot_bits[np.clip(slot, 0, None)] == 1, -1.0, 1.0)
    columns["vs"] = VCM + moving
    for path in range(4):
        p_current = np.zeros(len(time))
        n_current = np.zeros(len(time))
        far = np.zeros(len(time))
        for frame, bits in enumerate(frames):
            bit = int(bits[path])
            start = frame * 20e-9 + path * 5e-9 + 2.5e-9 + gaps[path] / 2
            end = start + width[bit]
            rise = np.where(time < start, 0.0, 1 - np.exp(-np.clip((time - start) / EDGE, 0, None)))
            fall = np.where(time < end, 1.0, np.exp(-np.clip((time - end) / EDGE, 0, None)))
            shape = rise * fall
            level = scale[path]
            if bump and bump[0] == path and bump[1] == frame:
                level *= bump[2]
            current = UNIT * level / resistance[path]
            if bit:
                n_current -= current * shape
            else:
                p_current += current * shape
            drive = shape
            if tail:
                drive = rise * np.where(time < end, 1.0, np.exp(-np.clip((time - end) / tail, 0, None)))
            far += (-1.0 if bit else 1.0) * 0.6 * level * drive
        columns[f"ip{path}"] = p_current
        columns[f"in{path}"] = n_current
        own = np.zeros(len(time))
        for frame in range(len(frames)):
            start = frame * 20e-9 + path * 5e-9 + 2.5e-9
            own[(time > start) & (time < start + 5e-9)] = 1.0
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


def write(columns, path):
    names = windows_post.COLUMNS
    table = np.column_stack([x for name in names for x in (columns["time"], columns[name])])
    np.savetxt(path, table[::4], fmt="%.9e")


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
    assert figures["windows"] >= 20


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
    assert figures[f"charge{path}"] == pytest.approx(0.995 * 4.88 / 5, abs=1e-3)


def test_uneven_bits_with_unequal_references_give_no_path_spread():
    # the last frame is cut, so paths 0 and 1 keep more windows of one bit than the other
    figures = windows_post.analyse(synthetic(width={0: 4.9e-9, 1: 4.8e-9}, frames=FRAMES[:-1]))
    assert figures["d_mismatch_pct"] > 1.5
    assert figures["path_spread_pct"] == pytest.approx(0.0, abs=1e-3)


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
        # the tail is counted from the close on the pin current, which the 1 % level puts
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
    write(synthetic(), tmp_path / "windows.txt")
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
    assert figures[f"charge{path}"] == pytest.approx(4.88 / 5, abs=1e-3)


def test_path_resistance_follows_s():
    # s above vcm in a vrefp window lowers the far end's drop across rf by the same amount
    figures = windows_post.analyse(synthetic(excursion=20e-3))
    assert figures["rf0"] == pytest.approx(1.0 - 0.02 / 0.6, abs=1e-4)
