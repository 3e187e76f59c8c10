"""Model bench: block simulations at one corner or mismatch sample, then the model's SNDR."""

import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import amplifier  # noqa: E402
import bank_code  # noqa: E402
import block_figures  # noqa: E402
import blocks  # noqa: E402
import decks  # noqa: E402
from decks import signoff_files, without_mismatch, write_deck  # noqa: E402
import droop  # noqa: E402
import kd1s  # noqa: E402
import ota1_branches  # noqa: E402
import sinc3  # noqa: E402
import windows_gates  # noqa: E402
import windows_post  # noqa: E402
from wrdata import BenchError  # noqa: E402

CLOCK_SAVE = "save v(clk200) v(ck0) v(ck1) v(ck2) v(ck3) v(vdda)"
CLOCK_WRITE = "wrdata clocks.txt v(clk200) v(ck0) v(ck1) v(ck2) v(ck3) v(vdda)"
SAMPLES = 1 << 16
NOISE_SEEDS = (1, 2, 3)
SWING_RAIL = 2.10
SWING_SAMPLES = 4000
DC_RAILS = (1.65, 1.80, 1.95)
# the decimator's ratios 8, 16 and 32 at 200 MS/s
OSRS = (32, 64, 128)
WORD_RAIL = 1.80
WORD_SAMPLES = 4096
WORD_SETTLE = 400
DECKS = ("windows", "delay", "passives", "loop", "noise", "ota1_branches")
# the loop deck at the bench's own code, without the loop bench's code ends
CODE_ALONE = ".param code_ends = 0"
# the droop deck's rst_n release, and its step times over one word period about its own 800 ns
DROOP_RELEASE = 100.05e-9
DROOP_STEPS = 800e-9 + 2e-9 * np.arange(-20, 20)
DROOP_SEEDS = range(1, 41)


def write_windows_deck(folder, header, netlist, before_run=(), before_end=(), parameters=()):
    """The windows deck with the channel currents of the gates that the netlist holds."""
    gate_saves, gate_writes = windows_gates.deck_lines(windows_gates.find_gates_in(netlist))
    return write_deck("windows.sp", folder, "windows", header, netlist, gate_saves + list(before_run),
                      gate_writes + list(before_end), parameters)


def block_simulations(folder, header, netlist, parameters, report=None):
    """Every block figure that the model takes, from the decks at this corner and bank code.

    parameters are the code's .param lines, from bank_code.code_parameters.  The decks
    run side by side, and report, where given, takes the windows deck's figures as soon
    as they are read, so that they stand even when a later deck or the model fails.

    In a mismatch sample the loop, noise and branch decks run without mismatch, because their
    1 MOhm DC paths let the amplifiers' random offsets rail OTA2 and they then print
    no figure; the paths, comparators and passives keep the sample's mismatch.
    """
    nominal = without_mismatch(folder, header)
    write_windows_deck(folder, header, netlist, [CLOCK_SAVE], [CLOCK_WRITE], parameters)
    write_deck("delay.sp", folder, "delay", header, netlist)
    write_deck("passives.sp", folder, "passives", header, netlist, parameters=parameters)
    write_deck("loop.sp", folder, "loop", nominal, netlist, parameters=list(parameters) + [CODE_ALONE])
    write_deck("noise.sp", folder, "noise", nominal, netlist, parameters=parameters)
    write_deck("ota1_branches.sp", folder, "ota1_branches", nominal, netlist, parameters=parameters)
    running = [decks.start(folder, name) for name in DECKS]
    try:
        decks.finish(running[0])
        windows, clocks = window_figures(folder)
    except (BenchError, OSError):
        decks.finish_all(running[1:], quiet=True)
        raise
    if report:
        report({**windows, **clocks})
    decks.finish_all(running[1:])
    figures = read_block_figures(folder, windows, clocks)
    figures.update(ota1_branches.figures(folder))
    assist = block_figures.assist_block(netlist)
    if assist is not None:
        figures.update(block_figures.assist_figures(figures, parameter_code(parameters), assist))
        figures.update(out1_figures(folder))
    return figures


def edge_spread_ps(windows, period=kd1s.PERIOD):
    """The window part of the path spread as a time, in ps of the period."""
    try:
        return 1e12 * period * windows["path_spread_charge_pct"] / 100
    except KeyError as error:
        raise BenchError(f"the windows figures have no {error.args[0]}") from None


def parameter_code(parameters):
    """The bank code that the code's .param lines set."""
    for line in parameters:
        match = re.match(r"^\.param\s+code\s*=\s*(\d+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            return int(match.group(1))
    raise BenchError("the deck parameters set no bank code")


def window_figures(folder, paths=kd1s.PATHS, period=kd1s.PERIOD, clock_name="clk200"):
    """The windows deck's figures, and the comparator clocks' timing from its clock table."""
    columns = windows_post.read_columns(os.path.join(folder, "windows.txt"), paths=paths)
    windows = windows_post.analyse(columns, timing=windows_post.Timing(paths, period))
    windows["path_spread_edge_ps"] = edge_spread_ps(windows, period)
    starts = [windows[f"start{path}_ns"] for path in range(paths)]
    widths = [windows[f"width{path}_ns"] for path in range(paths)]
    table = block_figures.read_clocks(os.path.join(folder, "clocks.txt"), paths, clock_name)
    clocks = block_figures.clock_timing(table, starts, widths, paths, period, clock_name)
    clocks.update(block_figures.clock_handovers(table, paths, period))
    clocks.update(block_figures.clock_summary(clocks, paths))
    clocks["frame_start_ns"] = 1e9 * block_figures.frame_start(table, paths, period, clock_name)
    return windows, clocks


def read_block_figures(folder, windows, clocks, paths=kd1s.PATHS, period=kd1s.PERIOD, suffix=""):
    """The block figures from the windows deck's and the clocks' figures and the other decks' tables and logs.

    suffix names the configuration's decks, passives8.sp and the like for the eight-path variant.
    """
    logs = {name: os.path.join(folder, f"{name}{suffix}.log") for name in ("passives", "loop", "noise")}
    figures = {}
    for name in ["d_vrefp", "d_vrefn", "gap_ps", "path_spread_pct", "neighbour_spread_pct"]:
        figures[name] = windows[name]
    for path in range(paths):
        for name in ["charge{}", "rf{}", "start{}_ns", "width{}_ns", "lag{}_ns", "tail{}"]:
            figures[name.format(path)] = windows[name.format(path)]
    figures.update(clocks)
    delays = block_figures.read_delays(os.path.join(folder, "delay.txt"), paths)
    figures.update(block_figures.delay_figures(delays, paths, period))
    figures.update(block_figures.read_printed(logs["passives"], ["r2_kohm", "clead1_pf", "c1_pf", "r3_kohm",
                                                                 "r4_kohm", "clead2_pf", "c2_pf", "unit_kohm",
                                                                 "cmid1_ff", "cmid2_ff"]))
    figures.update(block_figures.read_printed(logs["loop"], ["trim_mv", "s_offset_mv", "pm1_deg", "pm2_deg",
                                                             "gain1_db", "gbw1_mhz", "gain2_db", "gbw2_mhz"]))
    figures.update(amplifier_figures(os.path.join(folder, "amplifiers.txt"), figures))
    noise = block_figures.read_printed(logs["noise"], ["vn_uv"])
    figures["noise_estimate_uv"] = noise["vn_uv"]
    return figures


def amplifier_figures(table, passives):
    """Each amplifier's fitted response, the fit's worst errors and each summing node's capacitance.

    The loop deck's table holds both amplifiers' loaded responses and then both
    networks' transfers to their summing nodes.  passives gives the networks.
    """
    figures = {}
    networks = [("r2_kohm", "clead1_pf", "c1_pf", "cmid1_ff"), ("r4_kohm", "clead2_pf", "c2_pf", "cmid2_ff")]
    for column, name in enumerate(blocks.AMPLIFIERS):
        frequency, measured = amplifier.read_table(table, column)
        response = amplifier.fit(frequency, measured)
        gain_error, phase_error = amplifier.errors(response, frequency, measured)
        figures.update(blocks.response_figures(response, name))
        figures[f"fit{column + 1}_db"] = gain_error
        figures[f"fit{column + 1}_deg"] = phase_error
        frequency, transfer = amplifier.read_table(table, len(blocks.AMPLIFIERS) + column)
        resistor, lead, capacitor, middle = (passives[figure] for figure in networks[column])
        figures[f"cs{column + 1}_ff"] = 1e15 * block_figures.node_capacitance(
            frequency, transfer, 1e3 * resistor, 1e-12 * lead, 1e-12 * capacitor, 1e-15 * middle)
    return figures


def out1_figures(folder, amplifiers="amplifiers.txt", out1="out1.txt"):
    """out1's impedance to a current into it with S held at VCM, fitted as the amplifiers are.

    The loop deck gives out1 and S for a current into out1 with the loop closed, and
    OTA1's loaded gain.  Holding S takes out OTA1's own answer to S, which the model
    adds through that gain, so the held impedance is z + a zs.
    """
    frequency, gain = amplifier.read_table(os.path.join(folder, amplifiers), 0)
    table = os.path.join(folder, out1)
    at_out1, out1_moved = amplifier.read_table(table, 0)
    at_s, s_moved = amplifier.read_table(table, 1)
    if len(at_out1) != len(frequency) or np.any(at_out1 != frequency) or np.any(at_s != frequency):
        raise amplifier.FitError(f"{table} and {amplifiers} are on different frequencies")
    held = out1_moved + gain * s_moved
    response = amplifier.fit(frequency, held)
    gain_error, phase_error = amplifier.errors(response, frequency, held)
    figures = blocks.response_figures(response, "zout1")
    figures["fitz1_db"] = gain_error
    figures["fitz1_deg"] = phase_error
    return figures


def sndr_figures(figures, record=None):
    """SNDR with the noise estimate, three fixed noise draws averaged in power.

    The model takes the figures as printed, so that the same figures give the same
    SNDR wherever they are read back.
    """
    loop = blocks.loop_from_figures(printed(figures))
    # one run's figure moves by a few tenths of a dB with the noise draw
    runs = [kd1s.tone_sndr(loop.with_values(noise_seed=seed), samples=SAMPLES, record=record)[0]
            for seed in NOISE_SEEDS]
    return {"sndr_db": -10 * math.log10(sum(10 ** (-run / 10) for run in runs) / len(runs))}


def quiet_figures(figures):
    """SQNR, third harmonic, swings at x = 0.8 and DC errors, on the model without its noise estimate."""
    quiet = blocks.loop_from_figures(printed(figures), noise=False)
    result = {}
    record = []
    result["sqnr_db"], _, _ = kd1s.tone_sndr(quiet, samples=SAMPLES, record=record)
    result["hd3_dbc"] = block_figures.harmonic_dbc(record[0], tone_bin(SAMPLES))
    _, out1, out2 = kd1s.simulate(quiet, SWING_RAIL, SWING_SAMPLES)
    result["out1_swing_v"] = max(abs(value) for value in out1)
    result["out2_swing_v"] = max(abs(value) for value in out2)
    for rail in DC_RAILS:
        result[f"dc_error_{rail:.2f}_mv".replace(".", "v", 1)] = kd1s.dc_error_mv(quiet, rail)
    return result


def tone_bin(samples, frequency=100e3, period=kd1s.PERIOD):
    """The whole bin that kd1s.tone_sndr puts its tone on."""
    return max(1, round(frequency * samples * period))


def printed(figures):
    return {name: float(f"{value:.6g}") for name, value in figures.items()}


def osr_figures(tones, frequency=100e3, osrs=OSRS, period=kd1s.PERIOD):
    """SNDR at each OSR of the decimator's ratios, from the tone records, the draws averaged in power as sndr_db."""
    if not tones:
        raise BenchError("no tone record to read the SNDR against OSR from")
    samples = len(tones[0])
    signal_bin = max(1, round(frequency * samples * period))
    result = {}
    for osr in osrs:
        runs = [kd1s.sndr_db(bits, samples // (2 * osr), signal_bin) for bits in tones]
        result[f"sndr_osr{osr}_db"] = -10 * math.log10(sum(10 ** (-run / 10) for run in runs) / len(runs))
    return result


def word_noise_figures(figures, samples=WORD_SAMPLES, settle=WORD_SETTLE):
    """rms of the word about its mean at each ratio, in mV of rail, at 1.80 V with the noise estimate."""
    figures = printed(figures)
    loop = blocks.loop_from_figures(figures).with_values(noise_seed=NOISE_SEEDS[0])
    bits, _, _ = kd1s.simulate(loop, WORD_RAIL, settle + samples)
    return word_noise(bits[settle:])


def word_noise(bits):
    result = {}
    for ratio in sinc3.RATIOS:
        # the first words whose taps all fall on samples of the record
        filled = -(-(3 * (ratio - 1) + 1 - ratio) // ratio)
        words = sinc3.words(bits, ratio)[filled:]
        if len(words) < 8:
            raise BenchError(f"{len(bits)} samples give {len(words)} filled words at ratio {ratio}")
        result[f"word_rms_r{ratio}_mv"] = 1e3 * float(np.std(words)) / ratio ** 3
    return result


def latency_figures(figures):
    """Time from the droop step until the word stays within 10 mV of the new rail, at each ratio.

    At ratio 8 the word's own noise is about 10 mV rms, so a ratio whose words never stay
    within 10 mV has no latency, and says so on stderr.
    """
    figures = printed(figures)
    loop = blocks.loop_from_figures(figures).with_values(noise_seed=NOISE_SEEDS[0])
    result = {}
    for ratio in sinc3.RATIOS:
        try:
            result[f"droop_latency_r{ratio}_ns"] = droop.latency_ns(loop, ratio)
        except droop.DroopError as error:
            print(f"model_bench: {error}", file=sys.stderr)
    return result


def droop_figures(figures, folder, loop=None, timing=droop.FOUR_PATHS, steps=DROOP_STEPS, seeds=DROOP_SEEDS):
    """The model's worst word after the droop step over steps, in the droop deck's time.

    The deck's words start at tuned, so its word phase comes from this bench's clock
    frame and its own tuner deck's count of clk50 cycles.  loop is the four-path loop
    of these figures with the noise estimate unless given, and timing is its core's.
    The CPU time of the statistic and the samples it simulated are printed beside it.
    """
    began = time.process_time()
    figures = printed(figures)
    _, tuned_ns = bank_code.read_tune(os.path.join(folder, bank_code.TUNE_FOLDER, "tune.log"))
    origin, start = droop.deck_frame(1e-9 * figures["frame_start_ns"], DROOP_RELEASE,
                                     droop.tuner_cycles(tuned_ns, timing.frame), timing)
    loop = blocks.loop_from_figures(figures) if loop is None else loop
    steps = np.asarray(steps) - origin
    worst, step_at, first = droop.worst_error(loop, steps, start, seeds, timing)
    samples = sum(droop.simulated_samples(step, start, timing=timing) for step in steps)
    return {"droop_worst_mv": worst, "droop_worst_step_ns": 1e9 * (step_at + origin),
            "droop_first_word_ns": 1e9 * (first + origin), "droop_samples": samples,
            "droop_cpu_s": time.process_time() - began}


class Report:
    """Prints each figure once, as soon as it is known, so that figures read before a failure stand."""

    def __init__(self):
        self.shown = set()

    def __call__(self, values):
        for name, value in values.items():
            if name not in self.shown:
                print(f"{name} = {value:.6g}", flush=True)
                self.shown.add(name)


def main():
    report = Report()
    try:
        folder, header, netlist = signoff_files()
        figures = block_simulations(folder, header, netlist, bank_code.code_parameters(bank_code.bench_code()),
                                    report)
        report(figures)
        tones = []
        report(sndr_figures(figures, tones))
        # a mismatch sample's rows read the window figures and the SNDR alone
        if not decks.has_mismatch(header):
            report(quiet_figures(figures))
            report(osr_figures(tones))
            report(word_noise_figures(figures))
            report(droop_figures(figures, folder))
            report(latency_figures(figures))
            # the first noise draw's bits, for the datasheet's spectrum
            np.savetxt(os.path.join(folder, "bits_model.txt"), tones[0], fmt="%d")
    except (BenchError, blocks.FigureError, amplifier.FitError, kd1s.ModelError, droop.DroopError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        # the windows deck's figures stand on their own, and every row of a figure not printed fails
        return 0 if report.shown else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
