import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bank_code  # noqa: E402
import decks  # noqa: E402
import model_bench  # noqa: E402
from wrdata import BenchError  # noqa: E402


def test_deck_takes_its_cells_from_the_netlist(tmp_path):
    path = decks.write_deck("windows.sp", tmp_path, "windows", "/run/header.spice", "/run/cells.spice",
                            ["save v(extra)"], ["wrdata extra.txt v(extra)"])
    lines = Path(path).read_text().splitlines()
    assert lines[0].startswith("windows:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("cells/quantizer.spice" in line for line in lines)
    assert f".include {ROOT}/cells/integrator1.spice" in lines
    assert lines.index("save v(extra)") == lines.index("run") - 1
    assert lines.index("wrdata extra.txt v(extra)") == lines.index(".endc") - 1


@pytest.mark.parametrize("deck", ["windows.sp", "passives.sp", "loop.sp", "noise.sp"])
def test_block_decks_take_the_bench_code(tmp_path, monkeypatch, deck):
    monkeypatch.setenv("SIGNOFF_CODE", "5")
    path = decks.write_deck(deck, tmp_path, "deck", "h", "n", parameters=bank_code.code_parameters(bank_code.bench_code()))
    lines = Path(path).read_text().splitlines()
    code = [index for index, line in enumerate(lines) if line.startswith("xcode ")]
    assert lines.index(".param code = 5") < code[0] and len(code) == 1
    assert lines[code[0]].endswith("static_code code={code}")


def test_block_decks_need_the_code(monkeypatch):
    # without a forced code the tuner deck runs, and it needs the bench's run files
    for name in ("SIGNOFF_CODE", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        bank_code.bench_code()
    monkeypatch.setenv("SIGNOFF_CODE", "32")
    with pytest.raises(BenchError, match="32"):
        bank_code.bench_code()


def test_deck_without_a_run_line_fails(tmp_path):
    with pytest.raises(BenchError, match="run"):
        decks.write_deck("passives.sp", tmp_path, "passives", "h", "n", ["save v(extra)"])


def test_mismatch_is_switched_off_for_the_amplifier_decks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 2\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=2\n")
    nominal = Path(decks.without_mismatch(tmp_path, header))
    assert nominal != header
    assert nominal.read_text() == "* tt sample 2\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=2\n"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert Path(decks.without_mismatch(tmp_path, header)) == header


def loop_table(path, garble=False):
    import numpy as np
    sys.path.insert(0, str(ROOT / "model"))
    import amplifier
    frequency = np.geomspace(1e4, 1e10, 241)
    omega = 2 * np.pi * frequency
    columns = []
    for gain, poles in ((200.0, (1e6, 300e6)), (1200.0, (0.5e6, 150e6))):
        values = amplifier.Response(gain, tuple(2 * np.pi * pole for pole in poles)).at(frequency)
        columns += [frequency, values.real, values.imag]
    for resistor, lead, capacitor, node, conductance, middle in ((4.5e3, 0.111e-12, 2e-12, 0.45e-12, 300e-6, 0.2e-12),
                                                                 (12e3, 0.121e-12, 0.5e-12, 0.25e-12, 10e-6, 50e-15)):
        branch = (1 + 1j * omega * resistor * lead) / resistor
        coupling = 1j * omega * capacitor
        ground = conductance + 1j * omega * node
        # s over out, with mid between
        values = branch * coupling / ((branch + coupling + 1j * omega * middle) * (coupling + ground) - coupling ** 2)
        columns += [frequency, values.real, values.imag]
    table = np.column_stack(columns)
    if garble:
        table[100, 4] = np.nan
    np.savetxt(str(path), table)


PASSIVES = {"r2_kohm": 4.5, "clead1_pf": 0.111, "c1_pf": 2.0, "r4_kohm": 12.0, "clead2_pf": 0.121, "c2_pf": 0.5,
            "cmid1_ff": 200.0, "cmid2_ff": 50.0}


def test_amplifier_figures_from_the_loop_table(tmp_path):
    loop_table(tmp_path / "amplifiers.txt")
    figures = model_bench.amplifier_figures(str(tmp_path / "amplifiers.txt"), PASSIVES)
    assert figures["amp1_gain_db"] == pytest.approx(20 * math.log10(200.0), abs=0.05)
    assert figures["amp2_pole1_mhz"] == pytest.approx(150.0, rel=0.02)
    assert max(figures["fit1_db"], figures["fit2_db"]) < 0.05
    assert max(figures["fit1_deg"], figures["fit2_deg"]) < 0.3
    assert figures["cs1_ff"] == pytest.approx(450.0, rel=1e-3)
    assert figures["cs2_ff"] == pytest.approx(250.0, rel=1e-3)


def test_garbled_loop_table_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    import amplifier
    loop_table(tmp_path / "amplifiers.txt", garble=True)
    with pytest.raises(amplifier.FitError, match="not a number"):
        model_bench.amplifier_figures(str(tmp_path / "amplifiers.txt"), PASSIVES)


def test_error_lines_anywhere_in_a_log():
    assert decks.ERROR_LINE.search("Error: no such vector @m.xquant.x9.msky130_fd_pr__nfet_01v8[id]")
    assert decks.ERROR_LINE.search("Reference value :  1.66e-07\r  error: vector @m.x1[id] not found")
    assert decks.ERROR_LINE.search("fatal: out of memory")
    assert not decks.ERROR_LINE.search("model_error_1v65_mv = 0.4692")
    assert not decks.ERROR_LINE.search("dc_error_1v80_mv = -0.7291")


@pytest.mark.parametrize("deck", ["windows.sp", "offset.sp"])
def test_decks_load_out1_with_the_second_integrators_r3(deck):
    # the windows and offset decks stand R3 from out1 to VCM in for the second integrator's
    # input, with the size that integrator2.spice gives its own R3
    def r3(path):
        text = Path(path).read_text()
        lines = [line.split() for line in text.splitlines() if line.startswith("xr3 ")]
        assert len(lines) == 1
        return text, lines[0][4:]

    text, load = r3(ROOT / "benches" / deck)
    cell, own = r3(ROOT / "cells" / "integrator2.spice")
    assert load == own == ["sky130_fd_pr__res_high_po", "w={r3_w}", "l={r3_l}"]
    assert ".include $ROOT/cells/integrator2.spice" in text
    assert ".param r3_w = 0.69 r3_l = 106.3" in cell


def test_droop_step_times_span_one_word_period():
    steps = model_bench.DROOP_STEPS
    spacing = np.diff(steps)
    assert len(steps) >= 40
    assert np.all(spacing > 0) and spacing.max() <= 2e-9 + 1e-15
    assert steps[-1] - steps[0] + spacing.max() == pytest.approx(80e-9)
    assert steps[0] <= 800e-9 <= steps[-1]
    assert len(set(model_bench.DROOP_SEEDS)) == len(steps)


def test_droop_figures_need_the_tuner_deck(tmp_path):
    with pytest.raises(BenchError):
        model_bench.droop_figures({"frame_start_ns": 11.1}, tmp_path)


def test_a_set_parameter_replaces_the_decks_default(tmp_path):
    path = decks.write_deck("dc_track.sp", tmp_path, "dc_track", "h", "n",
                            parameters=[".param vrail = 1.65", ".param vref_ohm = 50", ".param code = 13"])
    lines = Path(path).read_text().splitlines()
    assert [line for line in lines if line.startswith(".param vref_ohm")] == [".param vref_ohm = 50"]
    assert ".param tolerance = 1e-3" in lines
    assert lines.index(".param vref_ohm = 50") < lines.index(".csparam tolerance = {tolerance}")


def tone_record(noise, samples=1 << 14, seed=1):
    """A tone on its whole bin with white noise of the given rms, as the model's records carry it."""
    count = np.arange(samples)
    signal_bin = round(100e3 * samples * 5e-9)
    tone = 0.2 * np.sin(2 * np.pi * signal_bin * count / samples)
    return 0.5 + tone + np.random.default_rng(seed).normal(0, noise, samples)


def test_sndr_against_osr_follows_the_band():
    # white noise, so each doubling of the OSR halves the noise in the band
    tones = [tone_record(1e-3, seed=seed) for seed in (1, 2, 3)]
    result = model_bench.osr_figures(tones)
    assert result["sndr_osr128_db"] - result["sndr_osr64_db"] == pytest.approx(3.0, abs=0.6)
    assert result["sndr_osr64_db"] - result["sndr_osr32_db"] == pytest.approx(3.0, abs=0.6)
    # the noise rms sets the level: 0.2 V peak over 1 mV rms in the band of OSR 64
    assert result["sndr_osr64_db"] == pytest.approx(20 * math.log10(0.2 / math.sqrt(2) / 1e-3) + 10 * math.log10(64),
                                                    abs=1.0)


def test_sndr_against_osr_averages_the_draws_in_power():
    quiet, loud = tone_record(1e-3), tone_record(2e-3, seed=2)
    alone = [model_bench.osr_figures([record])["sndr_osr64_db"] for record in (quiet, loud)]
    for order in ([quiet, loud], [loud, quiet]):
        mean = model_bench.osr_figures(order)["sndr_osr64_db"]
        assert mean == pytest.approx(-10 * math.log10((10 ** (-alone[0] / 10) + 10 ** (-alone[1] / 10)) / 2))
        assert min(alone) < mean < max(alone)


def test_sndr_against_osr_needs_a_record():
    with pytest.raises(BenchError):
        model_bench.osr_figures([])


class Started:
    def __init__(self, name):
        self.folder, self.name = "run", name


def test_window_figures_print_when_a_later_deck_fails(monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "signoff_files", lambda: ("run", "header", "netlist"))
    monkeypatch.setattr(model_bench.bank_code, "bench_code", lambda: 13)
    monkeypatch.setattr(model_bench, "without_mismatch", lambda folder, header: header)
    monkeypatch.setattr(model_bench, "write_windows_deck", lambda *arguments: None)
    monkeypatch.setattr(model_bench, "write_deck", lambda *arguments, **keywords: None)
    monkeypatch.setattr(model_bench.decks, "start", lambda folder, name: Started(name))
    monkeypatch.setattr(model_bench.decks, "finish", lambda process: "windows.log")
    monkeypatch.setattr(model_bench, "window_figures", lambda folder: ({"gap_ps": 219.9, "path_spread_pct": 0.07},
                                                                       {"clock_rise_max_ns": 0.185}))

    def failing(processes, quiet=False):
        if not quiet:
            raise BenchError("ngspice exited with 1 on loop.sp")

    monkeypatch.setattr(model_bench.decks, "finish_all", failing)
    assert model_bench.main() == 0
    captured = capsys.readouterr()
    assert "gap_ps = 219.9" in captured.out and "clock_rise_max_ns = 0.185" in captured.out
    assert "sndr_db" not in captured.out and "loop.sp" in captured.err

    # without the windows deck's figures the bench has printed nothing, and fails
    def broken(folder):
        raise BenchError("windows.txt is missing")

    monkeypatch.setattr(model_bench, "window_figures", broken)
    assert model_bench.main() == 1
    assert "gap_ps" not in capsys.readouterr().out


def test_word_noise_of_a_steady_pattern_is_its_ripple_alone():
    # a bit pattern of period 4 at x = 0.5 gives the same word at every ratio
    bits = np.tile([1, 0, 1, 0], 2048)
    assert all(value == pytest.approx(0, abs=1e-9) for value in model_bench.word_noise(bits).values())


def test_word_noise_falls_with_the_ratio():
    # white bit noise about x = 0.5 gives a word rms of about sqrt(sum of squared weights) / R^3 x 0.5 V
    bits = np.random.default_rng(3).integers(0, 2, 32768)
    result = model_bench.word_noise(bits)
    for ratio in (8, 16, 32):
        taps = model_bench.sinc3.weights(ratio).astype(float)
        expected = 1e3 * 0.5 * np.sqrt(np.sum(taps ** 2)) / ratio ** 3
        assert result[f"word_rms_r{ratio}_mv"] == pytest.approx(expected, rel=0.15)
    assert result["word_rms_r8_mv"] == pytest.approx(2 * result["word_rms_r32_mv"], rel=0.15)


def test_word_noise_needs_enough_words():
    with pytest.raises(BenchError):
        model_bench.word_noise(np.ones(200, dtype=int))
    with pytest.raises(ValueError):
        model_bench.word_noise(np.full(4096, 2))


def test_deck_slots_hold_one_core_each(tmp_path, monkeypatch):
    first = decks.take_slot(str(tmp_path), count=2)
    second = decks.take_slot(str(tmp_path), count=2)
    assert sorted(Path(handle.name).name for handle in (first, second)) == ["0.lock", "1.lock"]

    # a third waits until a slot is given back
    waits = []
    monkeypatch.setattr(decks.time, "sleep", lambda seconds: (waits.append(seconds), second.close()))
    third = decks.take_slot(str(tmp_path), count=2)
    assert waits == [decks.SLOT_WAIT] and Path(third.name).name == "1.lock"
    first.close()
    third.close()


def test_a_deck_frees_its_slot_when_it_ends_before_it_is_reaped(tmp_path, monkeypatch):
    # one slot: a bench that starts a second deck before it reaps the first must not wait for itself
    slots = str(tmp_path / "slots")
    real = decks.take_slot
    monkeypatch.setattr(decks, "take_slot", lambda: real(slots, count=1))
    (tmp_path / "pass.sp").write_text("pass\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n")
    first = decks.start(str(tmp_path), "pass")
    os.waitid(os.P_PID, first.pid, os.WEXITED | os.WNOWAIT)

    def waited(seconds):
        raise AssertionError("the ended deck still holds its slot")

    monkeypatch.setattr(decks.time, "sleep", waited)
    second = decks.start(str(tmp_path), "pass")
    assert decks.finish_all([first, second]) == [str(tmp_path / "pass.log")] * 2
    assert float((tmp_path / "pass.cpu").read_text().split("=")[1]) >= 0

    # while a deck runs, its slot is held; the transient runs from a control block, because in batch
    # mode a .tran line with no .print exits at once with an error, and its slot with it
    (tmp_path / "slow.sp").write_text("slow\nr1 a 0 1k\nv1 a 0 pulse(0 1 0 1n 1n 1n 2n)\n"
                                      ".control\ntran 1p 20u\n.endc\n.end\n")
    running = decks.start(str(tmp_path), "slow")
    with pytest.raises(AssertionError, match="still holds"):
        real(slots, count=1)
    assert running.poll() is None
    running.kill()
    running.wait()


@pytest.mark.parametrize("cores, slots", [(1, 1), (2, 2), (7, 7), (8, 7), (16, 14)])
def test_deck_slots_follow_the_affinity(monkeypatch, cores, slots):
    monkeypatch.setattr(decks.os, "sched_getaffinity", lambda pid: set(range(100, 100 + cores)))
    monkeypatch.setattr(decks.os, "cpu_count", lambda: 64)
    assert decks.slot_count() == slots


def test_a_mismatch_sample_reads_its_rows_alone(monkeypatch, capsys):
    figures = {"gap_ps": 219.9, "path_spread_pct": 0.07}
    monkeypatch.setattr(model_bench, "signoff_files", lambda: ("run", "header", "netlist"))
    monkeypatch.setattr(model_bench.bank_code, "bench_code", lambda: 13)
    monkeypatch.setattr(model_bench, "block_simulations", lambda *arguments: dict(figures))
    monkeypatch.setattr(model_bench, "sndr_figures", lambda values, record: (record.append([0, 1]), {"sndr_db": 60.5})[1])
    called = []
    for name in ("quiet_figures", "osr_figures", "word_noise_figures", "latency_figures"):
        monkeypatch.setattr(model_bench, name, lambda *arguments, name=name: (called.append(name), {name: 1.0})[1])
    monkeypatch.setattr(model_bench, "droop_figures", lambda *arguments: (called.append("droop"), {"droop": 1.0})[1])
    monkeypatch.setattr(model_bench.np, "savetxt", lambda *arguments, **keywords: called.append("bits"))

    monkeypatch.setattr(model_bench.decks, "has_mismatch", lambda header: True)
    assert model_bench.main() == 0
    out = capsys.readouterr().out
    assert "sndr_db = 60.5" in out and "path_spread_pct = 0.07" in out and called == []

    # a corner computes every figure
    monkeypatch.setattr(model_bench.decks, "has_mismatch", lambda header: False)
    assert model_bench.main() == 0
    assert called == ["quiet_figures", "osr_figures", "word_noise_figures", "droop", "latency_figures", "bits"]


def out1_tables(folder, held, gain, s_moved, shift=False):
    sys.path.insert(0, str(ROOT / "model"))
    frequency = np.geomspace(1e4, 1e10, 241)
    a = gain.at(frequency)
    zs = s_moved.at(frequency)
    z = held.at(frequency) - a * zs
    np.savetxt(str(folder / "amplifiers.txt"), np.column_stack([frequency, a.real, a.imag]))
    at = frequency * (1.0005 if shift else 1.0)
    np.savetxt(str(folder / "out1.txt"), np.column_stack([at, z.real, z.imag, at, zs.real, zs.imag]))


def test_out1_impedance_takes_out_the_answer_to_s(tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    import amplifier
    held = amplifier.Response(2e6, (2 * math.pi * 50e3, 2 * math.pi * 400e6), (2 * math.pi * 20e6,))
    gain = amplifier.Response(3000.0, (2 * math.pi * 20e3, 2 * math.pi * 600e6))
    # s moves a few mV per uA, so z alone is far from the held impedance below 10 MHz
    s_moved = amplifier.Response(2e3, (2 * math.pi * 1e6, 2 * math.pi * 100e6))
    out1_tables(tmp_path, held, gain, s_moved)
    figures = model_bench.out1_figures(str(tmp_path))
    assert figures["zout1_gain_db"] == pytest.approx(20 * math.log10(2e6), abs=0.05)
    assert figures["zout1_poles"] == 2 and figures["zout1_zeros"] == 1
    assert sorted([figures["zout1_pole0_mhz"], figures["zout1_pole1_mhz"]]) == pytest.approx([0.05, 400], rel=0.02)
    assert figures["zout1_zero0_mhz"] == pytest.approx(20, rel=0.02)
    assert figures["fitz1_db"] < 0.05 and figures["fitz1_deg"] < 0.3


def test_out1_impedance_needs_both_tables_on_one_grid(tmp_path):
    sys.path.insert(0, str(ROOT / "model"))
    import amplifier
    held = amplifier.Response(2e6, (2 * math.pi * 50e3, 2 * math.pi * 400e6))
    gain = amplifier.Response(3000.0, (2 * math.pi * 20e3,))
    out1_tables(tmp_path, held, gain, amplifier.Response(2e3, (2 * math.pi * 1e6,)), shift=True)
    with pytest.raises(amplifier.FitError, match="different frequencies"):
        model_bench.out1_figures(str(tmp_path))
    (tmp_path / "out1.txt").unlink()
    with pytest.raises(amplifier.FitError, match="missing"):
        model_bench.out1_figures(str(tmp_path))
    (tmp_path / "out1.txt").write_text("1e4 2 3 1e4 4\n2e4 x 1 2e4 4 5\n")
    with pytest.raises(amplifier.FitError):
        model_bench.out1_figures(str(tmp_path))


def test_edge_spread_is_the_window_part_of_the_spread_in_ps_of_the_period():
    assert model_bench.edge_spread_ps({"path_spread_charge_pct": 0.04}) == pytest.approx(2.0)
    assert model_bench.edge_spread_ps({"path_spread_charge_pct": 0.08}, period=2.5e-9) == pytest.approx(2.0)


def test_edge_spread_without_the_window_part_fails():
    with pytest.raises(BenchError, match="path_spread_charge_pct"):
        model_bench.edge_spread_ps({"path_spread_rf_pct": 0.04})
