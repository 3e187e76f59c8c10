import os

import numpy as np
import pytest

from postrun import run_post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIRST = 3.5e-9


def write_bits(folder, bits, rail=1.80, vdda=1.8):
    """One row per 5 ns; a bit of None is a row with no comparator clock high."""
    rows = []
    for n, bit in enumerate(bits):
        path = n % 4
        clocks = [vdda if k == path and bit is not None else 0.0 for k in range(4)]
        held = [0.0] * 4
        held[path] = vdda * (bit or 0)
        values = clocks + held + [rail, vdda]
        time = FIRST + 5e-9 * n
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    (folder / "bits.txt").write_text("\n".join(rows) + "\n")


def write_pins(folder, vrefp=0.0, vrefn=0.0, vcm=0.0, vdda=1.8, powerup=None, ramp=True):
    """Currents of 1 uA with one 2 ns pulse on each pin after the references are up, on a
    0.5 ns grid.

    powerup maps a pin to (start, end, current) added while the references ramp, from 250
    to 450 ns.
    """
    time = np.arange(0, 2e-6, 0.5e-9)
    columns = [np.full_like(time, vdda)]
    for pin, spike_at, peak in (("vrefp", 1.0e-6, vrefp), ("vrefn", 1.2e-6, vrefn), ("vcm", 1.4e-6, vcm)):
        current = np.full_like(time, 1e-6)
        current[(time >= spike_at) & (time <= spike_at + 2e-9)] = peak
        if powerup and pin in powerup:
            start, end, value = powerup[pin]
            current[(time >= start) & (time <= end)] += value
        columns.append(current)
    for level in (1.5, 0.3, 0.9):
        share = np.clip((time - 250e-9) / 200e-9, 0, 1) if ramp else np.ones_like(time)
        columns.append(level * share)
    rows = [" ".join(f"{t:.6e} {column[i]:.6e}" for column in columns) for i, t in enumerate(time)]
    (folder / "pins.txt").write_text("\n".join(rows) + "\n")


def alternating(length):
    return [n % 2 for n in range(length)]


def settle_row(figures):
    return round((figures["settle_ns"] * 1e-9 - FIRST) / 5e-9)


def run(folder):
    return run_post("startup_post.py", folder)


def test_settles_on_the_first_full_window_after_dead_clocks(tmp_path):
    # rows 0 to 99 have no clock; the first full 46-sample window ends on row 145
    write_pins(tmp_path)
    write_bits(tmp_path, [None] * 100 + alternating(300))
    code, figures = run(tmp_path)
    assert code == 0
    assert settle_row(figures) == 145


def test_railed_start_delays_settling(tmp_path):
    # ones until row 199 keep the mean more than 30 mV high until the window that ends on
    # row 235, whose oldest 10 rows are still ones
    write_pins(tmp_path)
    write_bits(tmp_path, [1] * 200 + alternating(300))
    code, figures = run(tmp_path)
    assert code == 0
    assert settle_row(figures) == 235


def test_later_burst_counts_and_not_the_first_good_window(tmp_path):
    write_pins(tmp_path)
    write_bits(tmp_path, [None] * 50 + alternating(150) + [1] * 30 + alternating(200))
    code, figures = run(tmp_path)
    assert code == 0
    assert settle_row(figures) == 265


def test_rail_offset_within_tolerance_settles(tmp_path):
    write_pins(tmp_path)
    write_bits(tmp_path, [None] * 100 + alternating(300), rail=1.825)
    assert run(tmp_path)[0] == 0


def test_rail_far_from_the_bits_never_settles(tmp_path):
    # half of the ones is 1.80 V, so a 1.84 V rail is 40 mV off to the end
    write_pins(tmp_path)
    write_bits(tmp_path, [None] * 100 + alternating(300), rail=1.84)
    assert run(tmp_path)[0] != 0


def test_pin_peaks_are_magnitudes_in_microamperes(tmp_path):
    write_pins(tmp_path, vrefp=-37e-6, vrefn=12e-6, vcm=-5e-6)
    write_bits(tmp_path, [None] * 100 + alternating(300))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vrefp_peak_ua"] == pytest.approx(37, abs=0.01)
    assert figures["vrefn_peak_ua"] == pytest.approx(12, abs=0.01)
    assert figures["vcm_peak_ua"] == pytest.approx(5, abs=0.01)
    assert figures["ref_peak_ua"] == pytest.approx(37, abs=0.01)


def test_power_up_phase_ends_when_the_references_are_up(tmp_path):
    write_pins(tmp_path, vrefp=-2e-3)
    write_bits(tmp_path, [None] * 100 + alternating(300))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["refs_up_ns"] == pytest.approx(448, abs=1)
    assert figures["vrefp_peak_ua"] == pytest.approx(2000, abs=0.1)
    assert figures["vrefp_powerup_peak_ua"] == pytest.approx(1, abs=0.01)


def test_power_up_mean_tells_steady_current_from_a_spike(tmp_path):
    # 30 uA for 100 ns on vrefp, and 500 uA on one point of vrefn, a triangle of 250 fC that
    # gives 250 uA over 1 ns and 12.5 uA over 20 ns
    write_pins(tmp_path, powerup={"vrefp": (300e-9, 400e-9, 30e-6), "vrefn": (320e-9, 320e-9, 500e-6)})
    write_bits(tmp_path, [None] * 100 + alternating(300))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vrefp_powerup_mean_ua"] == pytest.approx(31, abs=0.1)
    assert figures["vrefn_powerup_mean_ua"] == pytest.approx(13.5, abs=0.2)
    assert figures["vrefn_powerup_peak_ua"] == pytest.approx(251, abs=0.1)
    assert figures["ref_powerup_mean_ua"] == pytest.approx(31, abs=0.1)
    assert figures["ref_powerup_peak_ua"] == pytest.approx(251, abs=0.1)


def test_point_to_point_ringing_is_not_a_peak(tmp_path):
    # +-2 mA alternating on successive points carries no charge, as trapezoidal ringing
    write_bits(tmp_path, [None] * 100 + alternating(300))
    write_pins(tmp_path)
    lines = (tmp_path / "pins.txt").read_text().splitlines()
    for row in range(3000, 3010):
        words = lines[row].split()
        words[3] = f"{2e-3 * (-1) ** row:.6e}"
        lines[row] = " ".join(words)
    (tmp_path / "pins.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vrefp_peak_ua"] < 600


def test_worst_power_up_mean_is_found_in_either_order(tmp_path):
    write_bits(tmp_path, [None] * 100 + alternating(300))
    for powerup, largest in (({"vrefp": (300e-9, 400e-9, 10e-6), "vcm": (300e-9, 400e-9, -40e-6)}, 39),
                             ({"vrefp": (300e-9, 400e-9, 40e-6), "vcm": (300e-9, 400e-9, -10e-6)}, 41)):
        write_pins(tmp_path, powerup=powerup)
        code, figures = run(tmp_path)
        assert code == 0
        assert figures["ref_powerup_mean_ua"] == pytest.approx(largest, abs=0.1)


def test_references_that_never_ramp_fail(tmp_path):
    write_pins(tmp_path, ramp=False)
    write_bits(tmp_path, [None] * 100 + alternating(300))
    assert run(tmp_path)[0] != 0


def test_largest_pin_is_found_in_either_order(tmp_path):
    write_bits(tmp_path, [None] * 100 + alternating(300))
    for currents, largest in (((3e-6, 40e-6, 8e-6), 40), ((40e-6, 3e-6, -60e-6), 60)):
        write_pins(tmp_path, *currents)
        code, figures = run(tmp_path)
        assert code == 0
        assert figures["ref_peak_ua"] == pytest.approx(largest, abs=0.01)


def test_missing_pins_fail(tmp_path):
    write_bits(tmp_path, [None] * 100 + alternating(300))
    assert run(tmp_path)[0] != 0


def test_missing_bits_fail(tmp_path):
    write_pins(tmp_path)
    assert run(tmp_path)[0] != 0


def test_garbled_pins_fail(tmp_path):
    write_bits(tmp_path, [None] * 100 + alternating(300))
    (tmp_path / "pins.txt").write_text(open(os.path.join(CASES, "pins_garbled.txt")).read())
    assert run(tmp_path)[0] != 0


def test_too_short_a_run_fails(tmp_path):
    write_pins(tmp_path)
    write_bits(tmp_path, alternating(60))
    assert run(tmp_path)[0] != 0
