import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import block_figures  # noqa: E402
from wrdata import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 5e-12
VDD = 1.8
EDGE = 40e-12
CLOCK_AT = 1.0e-9
SAMPLE = [0.30e-9, 0.32e-9, 0.28e-9, 0.31e-9]
OPENS = 2.9e-9
MAGNITUDES = [0.1] * 4 + [0.1] * 8 + [0.03] * 8 + [0.01] * 8


def ramp(time, at, rising=True):
    share = np.clip((time - at) / EDGE + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def clock_columns(sample=SAMPLE, frames=7, rotate=1, high=(5e-9,) * 4, stop=None):
    time = np.arange(0, stop or frames * 20e-9, STEP)
    columns = {"time": time, "vdda": np.full(len(time), VDD)}
    clock = ((time - CLOCK_AT) % 5e-9) < 2.5e-9
    columns["clk200"] = np.where(time < CLOCK_AT, 0.0, VDD * clock)
    for path in range(4):
        level = np.zeros(len(time))
        for frame in range(frames):
            rise = CLOCK_AT + 5e-9 * (4 * frame + (path + rotate) % 4) + sample[path]
            level = np.maximum(level, ramp(time, rise) - ramp(time, rise + high[path]))
        columns[f"ck{path}"] = level
    return columns


def handover_columns(sample=SAMPLE, early=(0.1e-9,) * 4, stop=None):
    """Clocks whose path p falls early[p + 1] before path p + 1 rises."""
    high = [5e-9 + sample[(path + 1) % 4] - sample[path] - early[(path + 1) % 4] for path in range(4)]
    return clock_columns(sample=sample, high=high, stop=stop)


def clock_figures(columns):
    starts = [1e9 * ((CLOCK_AT + 5e-9 * ((path + 1) % 4) + OPENS) % 20e-9) for path in range(4)]
    figures = block_figures.clock_timing(columns, starts, [5.0] * 4)
    figures.update(block_figures.clock_handovers(columns))
    figures.update(block_figures.clock_summary(figures))
    return figures


def expected_delay(overdrive, base, slope):
    bit = 1 if overdrive > 0 else 0
    return base[bit] + slope * math.log(0.1 / abs(overdrive))


def delay_columns(base=(1.45e-9, 0.95e-9), slope=90e-12, invert=False):
    columns = clock_columns()
    time = columns["time"]
    in2 = np.full(len(time), 0.9)
    for slot, magnitude in enumerate(MAGNITUDES):
        sign = (-1) ** (slot + slot // 4)
        start = CLOCK_AT + 5e-9 * slot - 2.5e-9
        in2[(time >= start) & (time < start + 5e-9)] = 0.9 + sign * magnitude
    columns["in2"] = in2
    columns["vcm"] = np.full(len(time), 0.9)
    for path in range(4):
        level = np.zeros(len(time))
        edges = block_figures.rising_edges(time, columns[f"ck{path}"], VDD / 2)
        for edge in edges:
            overdrive = float(np.interp(edge - 0.1e-9, time, in2)) - 0.9
            bit = (overdrive > 0) != invert
            at = edge + expected_delay(overdrive, base, slope)
            level = np.where(time < at - EDGE, level, ramp(time, at, bit))
        columns[f"b{path}"] = level
    return columns


def test_printed_figures_are_read():
    figures = block_figures.read_printed(CASES / "printed_loop.txt", ["pm2_deg", "gbw1_mhz", "s_offset_mv"])
    assert figures == {"pm2_deg": pytest.approx(65.3991), "gbw1_mhz": pytest.approx(688.0),
                       "s_offset_mv": pytest.approx(5.9479e-3)}


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_a_figure_printed_twice_keeps_its_last_value(tmp_path, order):
    (tmp_path / "log").write_text(f"vn_uv = {order[0]}\nvn_uv = {order[1]}\n")
    assert block_figures.read_printed(tmp_path / "log", ["vn_uv"])["vn_uv"] == order[1]


def test_missing_printed_figure_fails():
    with pytest.raises(BenchError, match="gain9_db"):
        block_figures.read_printed(CASES / "printed_loop.txt", ["gain1_db", "gain9_db"])


@pytest.mark.parametrize("name", ["pm1_deg", "pm2_deg"])
def test_garbled_printed_figure_fails(name):
    with pytest.raises(BenchError, match=name):
        block_figures.read_printed(CASES / "printed_garbled.txt", [name])


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        block_figures.read_printed(tmp_path / "none.log", ["vn_uv"])


def test_clock_timing_known_answer():
    starts = [1e9 * ((CLOCK_AT + 5e-9 * ((path + 1) % 4) + OPENS) % 20e-9) for path in range(4)]
    figures = block_figures.clock_timing(clock_columns(), starts, [5.0] * 4)
    for path in range(4):
        assert figures[f"sample{path}_ns"] == pytest.approx(1e9 * SAMPLE[path], abs=2e-3)
        assert figures[f"open{path}_ns"] == pytest.approx(1e9 * OPENS, abs=2e-3)


def test_window_start_past_the_frame_end_wraps():
    late = 4.5e-9
    starts = [1e9 * ((CLOCK_AT + 5e-9 * path + late) % 20e-9) for path in range(4)]
    assert starts[3] < 1
    figures = block_figures.clock_timing(clock_columns(rotate=0), starts, [5.0] * 4)
    assert figures["open3_ns"] == pytest.approx(1e9 * late, abs=2e-3)


def test_window_a_state_away_fails():
    starts = [1e9 * ((CLOCK_AT + 5e-9 * path + OPENS + 5e-9) % 20e-9) for path in range(4)]
    with pytest.raises(BenchError, match="starts"):
        block_figures.clock_timing(clock_columns(rotate=0), starts, [5.0] * 4)


def test_clock_on_the_falling_edge_fails():
    late = [value + 2.5e-9 for value in SAMPLE]
    with pytest.raises(BenchError, match="rising edge"):
        block_figures.clock_timing(clock_columns(sample=late), [5.0, 10.0, 15.0, 0.5], [5.0] * 4)


def test_clock_handover_known_answer():
    early = [0.120e-9, 0.080e-9, 0.150e-9, 0.100e-9]
    figures = clock_figures(handover_columns(early=early))
    for path in range(4):
        assert figures[f"handover{path}_ps"] == pytest.approx(1e12 * early[path], abs=1.5)
    assert figures["clock_rise_max_ns"] == pytest.approx(0.32, abs=2e-3)
    assert figures["clock_rise_spread_ps"] == pytest.approx(40, abs=2)
    assert figures["handover_min_ps"] == pytest.approx(80, abs=1.5)
    assert figures["handover_spread_ps"] == pytest.approx(70, abs=2)


@pytest.mark.parametrize("stop", [131e-9, 166e-9])
def test_clock_figures_on_the_windows_deck_records(stop):
    # the 131 ns record ends inside a comparator clock's high phase
    early = [0.120e-9, 0.080e-9, 0.150e-9, 0.100e-9]
    columns = handover_columns(early=early, stop=stop)
    figures = clock_figures(columns)
    for path in range(4):
        assert figures[f"sample{path}_ns"] == pytest.approx(1e9 * SAMPLE[path], abs=2e-3)
        assert figures[f"handover{path}_ps"] == pytest.approx(1e12 * early[path], abs=1.5)
    assert 1e9 * block_figures.frame_start(columns) == pytest.approx(1e9 * (CLOCK_AT + 5e-9), abs=2e-3)


def test_clock_that_falls_after_the_next_rises_reads_negative():
    # ck1 falls 130 ps after ck2 rises, which a min-0 row must fail
    early = [0.120e-9, 0.110e-9, -0.130e-9, 0.100e-9]
    figures = clock_figures(handover_columns(early=early))
    assert figures["handover2_ps"] == pytest.approx(-130, abs=1.5)
    assert figures["handover_min_ps"] == pytest.approx(-130, abs=1.5)
    assert not figures["handover_min_ps"] >= 0
    assert figures["handover_spread_ps"] == pytest.approx(250, abs=2)


@pytest.mark.parametrize("late", [0, 3])
def test_latest_rise_and_spreads_in_either_order(late):
    sample = [0.20e-9] * 4
    sample[late] = 0.45e-9
    early = [0.1e-9] * 4
    early[3 - late] = 0.02e-9
    figures = clock_figures(handover_columns(sample=sample, early=early))
    assert figures["clock_rise_max_ns"] == pytest.approx(0.45, abs=2e-3)
    assert figures["clock_rise_spread_ps"] == pytest.approx(250, abs=2)
    assert figures["handover_min_ps"] == pytest.approx(20, abs=1.5)
    assert figures["handover_spread_ps"] == pytest.approx(80, abs=2)


def test_missing_clock_fails():
    columns = handover_columns()
    del columns["ck2"]
    with pytest.raises(BenchError, match="ck2"):
        block_figures.clock_handovers(columns)
    with pytest.raises(BenchError, match="handover1_ps"):
        block_figures.clock_summary({f"sample{path}_ns": 0.3 for path in range(4)}
                                    | {"handover0_ps": 1, "handover2_ps": 1, "handover3_ps": 1})


def test_clock_that_never_falls_fails():
    columns = handover_columns()
    rise = block_figures.rising_edges(columns["time"], columns["ck1"], VDD / 2)[0]
    columns["ck1"] = ramp(columns["time"], rise)
    with pytest.raises(BenchError, match="ck1"):
        block_figures.clock_handovers(columns)


def test_clock_table_without_a_clock_fails(tmp_path):
    target = tmp_path / "clocks.txt"
    columns = handover_columns()
    names = ["clk200", "ck0", "ck1", "ck3", "vdda"]
    rows = [" ".join(f"{columns['time'][i]:.6e} {columns[name][i]:.6e}" for name in names)
            for i in range(0, len(columns["time"]), 10)]
    target.write_text("\n".join(rows) + "\n")
    with pytest.raises(BenchError, match="columns"):
        block_figures.read_clocks(target)


def test_comparator_delay_known_answer():
    figures = block_figures.delay_figures(delay_columns())
    for path in range(4):
        assert figures[f"delay{path}_bit0_ns"] == pytest.approx(1.45, abs=0.005)
        assert figures[f"delay{path}_bit1_ns"] == pytest.approx(0.95, abs=0.005)
        assert figures[f"regeneration{path}_ps"] == pytest.approx(90, abs=3)


def test_comparator_delay_twice_the_slope():
    figures = block_figures.delay_figures(delay_columns(slope=180e-12))
    assert figures["regeneration2_ps"] == pytest.approx(180, abs=3)


def test_bits_against_their_overdrive_fail():
    with pytest.raises(BenchError, match="against the sign"):
        block_figures.delay_figures(delay_columns(invert=True))


def test_garbled_delay_file_fails(tmp_path):
    target = tmp_path / "delay.txt"
    target.write_text((CASES / "delay_garbled.txt").read_text())
    with pytest.raises(BenchError):
        block_figures.read_delays(target)


def test_missing_delay_file_fails(tmp_path):
    with pytest.raises(BenchError):
        block_figures.read_delays(tmp_path / "delay.txt")


def network_transfer(frequency, node, resistor=4.5e3, lead=0.111e-12, capacitor=2.0e-12, conductance=300e-6,
                     middle=0.0):
    omega = 2 * np.pi * frequency
    branch = (1 + 1j * omega * resistor * lead) / resistor
    coupling = 1j * omega * capacitor
    ground = conductance + 1j * omega * node
    # s over out by nodal analysis, with mid between
    return branch * coupling / ((branch + coupling + 1j * omega * middle) * (coupling + ground) - coupling ** 2)


@pytest.mark.parametrize("node", [0.45e-12, 0.9e-12])
def test_node_capacitance_from_the_network_transfer(node):
    frequency = np.geomspace(1e4, 1e10, 241)
    measured = block_figures.node_capacitance(frequency, network_transfer(frequency, node), 4.5e3, 0.111e-12, 2.0e-12)
    assert measured == pytest.approx(node, rel=1e-6)


def test_node_capacitance_takes_the_mid_capacitance_apart():
    frequency = np.geomspace(1e4, 1e10, 241)
    transfer = network_transfer(frequency, 0.25e-12, 6e3, 0.16e-12, 1e-12, 10e-6, middle=80e-15)
    measured = block_figures.node_capacitance(frequency, transfer, 6e3, 0.16e-12, 1e-12, 80e-15)
    assert measured == pytest.approx(0.25e-12, rel=1e-6)
    # leaving mid out reads part of it at the node
    assert block_figures.node_capacitance(frequency, transfer, 6e3, 0.16e-12, 1e-12) > 0.3e-12


def test_node_that_is_no_capacitance_fails():
    frequency = np.geomspace(1e4, 1e10, 241)
    # a susceptance that grows with frequency, as a transfer of the wrong network would give
    growing = network_transfer(frequency, 0.45e-12 * frequency / 30e6)
    with pytest.raises(BenchError, match="capacitance"):
        block_figures.node_capacitance(frequency, growing, 4.5e3, 0.111e-12, 2.0e-12)
    with pytest.raises(BenchError, match="points"):
        block_figures.node_capacitance(frequency[:100], network_transfer(frequency[:100], 0.45e-12),
                                       4.5e3, 0.111e-12, 2.0e-12)


def comparator_figures(delays, slopes):
    figures = {}
    for path in range(4):
        figures[f"delay{path}_bit0_ns"] = delays[path][0]
        figures[f"delay{path}_bit1_ns"] = delays[path][1]
        figures[f"regeneration{path}_ps"] = slopes[path]
    return figures


def test_decision_delay_at_one_millivolt():
    # 1 mV is ln(100) e-folds below the 100 mV reference
    figures = comparator_figures([(0.5, 0.4)] * 4, [100.0] * 4)
    assert block_figures.decision_delay_ns(figures, 1e-3) == pytest.approx(0.5 + 0.1 * math.log(100))
    assert block_figures.decision_delay_ns(figures, 0.1) == pytest.approx(0.5)


def test_decision_delay_takes_the_slowest_in_either_order():
    slow_path = comparator_figures([(0.5, 0.4), (0.5, 0.4), (0.5, 0.9), (0.5, 0.4)], [60.0] * 4)
    assert block_figures.decision_delay_ns(slow_path, 1e-3) == pytest.approx(0.9 + 0.06 * math.log(100))
    steep = comparator_figures([(0.6, 0.4)] * 4, [60.0, 60.0, 60.0, 120.0])
    assert block_figures.decision_delay_ns(steep, 1e-3) == pytest.approx(0.6 + 0.12 * math.log(100))
    first = comparator_figures([(0.9, 0.4)] + [(0.5, 0.4)] * 3, [60.0] * 4)
    assert block_figures.decision_delay_ns(first, 1e-3) == pytest.approx(0.9 + 0.06 * math.log(100))


def test_decision_delay_without_a_figure_fails():
    figures = comparator_figures([(0.5, 0.4)] * 4, [100.0] * 4)
    del figures["regeneration2_ps"]
    with pytest.raises(block_figures.BenchError):
        block_figures.decision_delay_ns(figures, 1e-3)


def eight_path_columns(sample=0.16e-9, opens=2.0e-9, frames=7, delays=(0.30e-9, 0.25e-9), slope=15e-12):
    """clk400, eight comparator clocks high 1.25 ns from sample after their state's edge, and their bits."""
    period = 2.5e-9
    time = np.arange(0, frames * 20e-9, STEP)
    columns = {"time": time, "vdda": np.full(len(time), VDD), "vcm": np.full(len(time), 0.9)}
    columns["clk400"] = np.where(time < CLOCK_AT, 0.0, VDD * (((time - CLOCK_AT) % period) < 1.25e-9))
    in2 = np.full(len(time), 0.9)
    for slot in range(8 * frames):
        sign = (-1) ** (slot + slot // 8)
        magnitude = 0.1 if slot < 24 else (0.03 if slot < 40 else 0.01)
        start = CLOCK_AT + period * slot - 0.5 * period
        in2[(time >= start) & (time < start + period)] = 0.9 + sign * magnitude
    columns["in2"] = in2
    for path in range(8):
        clock = np.zeros(len(time))
        bits = np.zeros(len(time))
        for frame in range(frames):
            rise = CLOCK_AT + period * (8 * frame + path) + sample
            clock = np.maximum(clock, ramp(time, rise) - ramp(time, rise + 1.25e-9))
            overdrive = float(np.interp(rise - 0.1e-9, time, in2)) - 0.9
            at = rise + delays[int(overdrive > 0)] + slope * math.log(0.1 / abs(overdrive))
            bits = np.where(time < at - EDGE, bits, ramp(time, at, overdrive > 0))
        columns[f"ck{path}"] = clock
        columns[f"b{path}"] = bits
    starts = [1e9 * ((CLOCK_AT + period * path + opens) % 20e-9) for path in range(8)]
    return columns, starts


def test_eight_path_clock_timing_and_delays_known_answer():
    columns, starts = eight_path_columns()
    figures = block_figures.clock_timing(columns, starts, [2.4] * 8, 8, 2.5e-9, "clk400")
    figures.update(block_figures.clock_handovers(columns, 8, 2.5e-9))
    for path in range(8):
        assert figures[f"sample{path}_ns"] == pytest.approx(0.16, abs=2e-3)
        assert figures[f"open{path}_ns"] == pytest.approx(2.0, abs=2e-3)
        # each clock falls 1.25 ns before the next one rises
        assert figures[f"handover{path}_ps"] == pytest.approx(1250, abs=2)
    delays = block_figures.delay_figures(columns, 8, 2.5e-9)
    assert delays["delay5_bit0_ns"] == pytest.approx(0.30, abs=0.005)
    assert delays["delay5_bit1_ns"] == pytest.approx(0.25, abs=0.005)
    assert delays["regeneration7_ps"] == pytest.approx(15, abs=2)


def test_eight_path_table_read_as_four_paths_fails():
    columns, starts = eight_path_columns()
    with pytest.raises((BenchError, KeyError)):
        block_figures.clock_timing(columns, starts[:4], [2.4] * 4)
    # a window a whole 2.5 ns state late is not its path's
    late = [(start + 2.5) % 20 for start in starts]
    with pytest.raises(BenchError, match="starts"):
        block_figures.clock_timing(columns, late, [2.4] * 8, 8, 2.5e-9, "clk400")
