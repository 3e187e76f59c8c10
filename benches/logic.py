"""Decimator, tuner and logic top benches in Icarus and Verilator, and the reset test of all three in Icarus.

Run from the project's root, in $SIGNOFF_DIR or the folder given as the argument.  --paths 8
takes the eight-path variant's decimator and its top, core_logic8, whose bench drives the
phase generator's retiming strobes.
"""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import kd1s  # noqa: E402
import sinc3  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "decimator.sv")
RTL8 = os.path.join(ROOT, "rtl", "decimator8.sv")
TUNER_RTL = os.path.join(ROOT, "rtl", "rctune.sv")
TOP_RTL = os.path.join(ROOT, "rtl", "core_logic.sv")
TOP8_RTL = os.path.join(ROOT, "rtl", "core_logic8.sv")
BENCH = os.path.join(ROOT, "benches", "logic", "decimator_tb.sv")
TUNER_BENCH = os.path.join(ROOT, "benches", "logic", "rctune_tb.sv")
TOP_BENCH = os.path.join(ROOT, "benches", "logic", "core_logic_tb.sv")
COMPARATOR = os.path.join(ROOT, "benches", "logic", "replica_comparator.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")
TOP8_BENCH = os.path.join(ROOT, "benches", "logic", "core_logic8_tb.sv")
RESET8_BENCH = os.path.join(ROOT, "benches", "logic", "reset8_tb.sv")
PATHS = 4
PATH_COUNTS = (4, 8)
# the variant's bits change at the comparator's decision, 0.37 ns after its clock at ff and
# 0.68 ns at ss (delay deck, four-path comparator)
DECISIONS_NS = (0.37, 0.68)
RESET_ROWS = 4
TRAILING_ROWS = 3
RESET_SAMPLES = 257
FILLER_SEED = 11

CODES = 32
CODE_BITS = 5
START_CODE = 16
EIGHTHS = 8
FRAMES_PER_TRIAL = 3
NEVER = 1 << 20
TUNER_RESET_ROWS = 2
TUNER_TAIL_ROWS = 6
TOP_SAMPLES = 1024
RESET_PARTS = ["reset_unknown_decimator", "reset_unknown_tuner", "reset_unknown_top"]

# the ratio input's codes, taken up while rst_n is low; the fourth is refused
RATIO_CODES = {16: 0, 8: 1, 32: 2}
REFUSED = 3
RATIO_OF = {code: ratio for ratio, code in RATIO_CODES.items()}


def ratio_shift(paths=PATHS):
    return paths + 1


def stimulus_digits(paths=PATHS):
    """Hex digits of a stimulus row {ratio, rst_n, bits}."""
    return -(-(paths + 3) // 4)


class BenchError(Exception):
    pass


def rails():
    """Rail of each stream, DC or one value a sample, with its length in samples."""
    ramp = np.linspace(1.50, 2.10, 8192)
    time = np.arange(8192) * kd1s.PERIOD
    tone = 1.80 + 0.200 * np.sin(2 * np.pi * 100e3 * time)
    # 100 mV droop with a 50 ns edge, as in the droop bench
    step = 1.80 - 0.10 * np.clip((np.arange(4096) - 2048) / 10, 0, 1)
    return [("dc_1v63", 1.63, 4096), ("dc_1v50", 1.50, 2048), ("dc_2v10", 2.10, 2048),
            ("ramp", ramp, 8192), ("tone", tone, 8192), ("step", step, 4096)]


def streams():
    loop = kd1s.Loop()
    return [kd1s.simulate(loop, rail, samples)[0] for _, rail, samples in rails()]


def vectors(bit_streams, codes=None, seed=FILLER_SEED, paths=PATHS):
    """Stimulus rows (ratio, rst_n, bits) and expected rows (valid, word), one a clk cycle.

    Each stream starts with a reset, and its first frame is the one that the last reset
    edge registers, because the first enabled edge integrates it.  That edge also takes
    up the stream's ratio code (16 unless codes gives one a stream), and the code on every
    other row is random, which the decimator must ignore.  A word leaves on the edge
    after the one that registers the frame completing it, the random trailing frames
    included, and the rows before the next reset hold the last word and valid.  The bits
    ahead of each stream's first frame are random.  A refused code leaves valid low and
    the word 0 throughout.  A row holds one frame of paths bits.
    """
    if codes is None:
        codes = [RATIO_CODES[sinc3.RATIO]] * len(bit_streams)
    if len(codes) != len(bit_streams):
        raise ValueError(f"{len(codes)} ratio codes for {len(bit_streams)} streams")
    filler = np.random.default_rng(seed)
    stimulus = []
    expected = []
    for bits, code in zip(bit_streams, codes):
        if code != REFUSED and code not in RATIO_OF:
            raise ValueError(f"no ratio code {code!r}")
        bits = np.asarray(bits, dtype=np.int64)
        ratio = RATIO_OF.get(code, sinc3.RATIO)
        if len(bits) % ratio or ratio % paths:
            raise ValueError(f"a stream must be whole words long, and a word whole frames of {paths}")
        frames = [int(np.dot(frame, 1 << np.arange(paths))) for frame in bits.reshape(-1, paths)]
        frames += [int(value) for value in filler.integers(0, 1 << paths, TRAILING_ROWS)]
        samples = [(frame >> path) & 1 for frame in frames for path in range(paths)]
        words = [] if code == REFUSED else sinc3.words(samples, ratio)
        per_word = ratio // paths
        for value in filler.integers(0, 1 << paths, RESET_ROWS - 1):
            stimulus.append((int(filler.integers(0, 4)) << ratio_shift(paths)) | int(value))
            expected.append(0)
        word = 0
        for index, frame in enumerate(frames):
            row_code = int(filler.integers(0, 4)) if index else code
            stimulus.append((row_code << ratio_shift(paths)) | (1 << paths if index else 0) | frame)
            valid = index > 0 and index % per_word == 0 and index // per_word <= len(words)
            if valid:
                word = int(words[index // per_word - 1])
            expected.append((int(valid) << sinc3.OUTPUT_BITS) | word)
    return stimulus, expected


def decimator_streams(bit_streams):
    """Every stream at every ratio, and the first once more with the refused code."""
    streams, codes = [], []
    for ratio in sinc3.RATIOS:
        streams += list(bit_streams)
        codes += [RATIO_CODES[ratio]] * len(bit_streams)
    return streams + [bit_streams[0]], codes + [REFUSED]


def nearest_code(target):
    """The code that the search must end on for a target in eighths of a code, ties rounding down."""
    return min(CODES - 1, max(0, (target + EIGHTHS // 2 - 1) // EIGHTHS))


def trials(target, skip_at=0, skip_count=0, limit=NEVER):
    """Trial codes from a release in the order that the comparator sees them, and the code found.

    The replica at trial code c holds half a step less than the loop's capacitors, so its
    product is short, and the trial bit stays, while 8 c - 4 < target.  Strobes skip_at to
    skip_at + skip_count - 1 give no decision and repeat their trial.  The code found is
    None while bit 0 is undecided after limit trials.
    """
    code = START_CODE
    bit = CODE_BITS - 1
    codes = []
    while len(codes) < limit:
        strobe = len(codes)
        codes.append(code)
        if skip_at <= strobe < skip_at + skip_count:
            continue
        if EIGHTHS * code - EIGHTHS // 2 >= target:
            code -= 1 << bit
        if bit == 0:
            return codes, code
        bit -= 1
        code += 1 << bit
    return codes, None


def tuner_outputs(tuned, code, strobe, charge, reset):
    return (tuned << 8) | (code << 3) | (strobe << 2) | (charge << 1) | reset


def tuner_rows(resets, target, skip_at=0, skip_count=0):
    """Expected {tuned, code, strobe, charge, reset} after each edge, for rst_n given a row each.

    Every trial takes three frames from the edge after the one that ends the last: reset,
    charge and strobe.  After the trial that decides bit 0, reset stays high with tuned.
    """
    if not resets or resets[0]:
        raise ValueError("a tuner case must start in reset")
    codes, found = trials(target, skip_at, skip_count, limit=len(resets) // FRAMES_PER_TRIAL + 1)
    rows = []
    edges = 0
    for released in resets:
        edges = edges + 1 if released else 0
        trial, frame = divmod(edges, FRAMES_PER_TRIAL)
        if found is not None and trial >= len(codes):
            rows.append(tuner_outputs(1, found, 0, 0, 1))
        else:
            rows.append(tuner_outputs(0, codes[trial], int(frame == 2), int(frame == 1), int(frame == 0)))
    return rows


def tune_length(target, skip_at=0, skip_count=0):
    return FRAMES_PER_TRIAL * len(trials(target, skip_at, skip_count)[0])


def tuner_cases():
    """(target, skip_at, skip_count, rst_n rows) of each case.

    Targets run from two codes below code 0 to two above code 31 in eighths of a code,
    so that every code boundary (8 c + 4) and every code centre are met.  A comparator
    gives no decision once at each strobe, twice and three times running, and never.  Two
    cases release again, one during the search and one after tuned.
    """
    cases = []

    def add(target, skip_at=0, skip_count=0, resets=None):
        if resets is None:
            resets = [0] * TUNER_RESET_ROWS + [1] * (tune_length(target, skip_at, skip_count) + TUNER_TAIL_ROWS)
        cases.append((target, skip_at, skip_count, resets))

    for target in range(-2 * EIGHTHS, (CODES + 1) * EIGHTHS + 1):
        add(target)
    for target in (0, 13 * EIGHTHS, 13 * EIGHTHS + EIGHTHS // 2, (CODES - 1) * EIGHTHS):
        for skip_at in range(CODE_BITS + 1):
            add(target, skip_at, 1)
    for skip_count in (2, 3):
        add(13 * EIGHTHS + 1, 2, skip_count)
    for target in (13 * EIGHTHS, (CODES + 1) * EIGHTHS):
        add(target, 0, NEVER, [0] * TUNER_RESET_ROWS + [1] * 60)
    add(5 * EIGHTHS, resets=[0, 0] + [1] * 7 + [0] + [1] * 21)
    add(27 * EIGHTHS, 1, 1, resets=[0, 0] + [1] * 20 + [0, 0] + [1] * 24)
    return cases


def top_rows(resets, frames, target, skip_at=0, skip_count=0, codes=None, paths=PATHS):
    """Expected {tuner outputs, valid, word} of the logic top, whose decimator is held
    cleared until tuned, so that the edge which raises tuned registers its first frame.

    codes gives the ratio code on each row (16 on every row unless given), and the
    decimator divides by the one on the last row in reset.
    """
    if codes is None:
        codes = [RATIO_CODES[sinc3.RATIO]] * len(resets)
    if len(codes) != len(resets):
        raise ValueError(f"{len(codes)} ratio codes for {len(resets)} rows")
    tuner = tuner_rows(resets, target, skip_at, skip_count)
    rows = []
    start = None
    held = None
    streams = {}
    word = 0
    for row, released in enumerate(resets):
        if not released:
            held = codes[row]
            if held != REFUSED and held not in RATIO_OF:
                raise ValueError(f"no ratio code {held!r}")
        valid = 0
        if held == REFUSED or not (released and row and tuner[row - 1] >> 8):
            start = row
            word = 0
        else:
            index = row - start
            ratio = RATIO_OF[held]
            per_word = ratio // paths
            if index % per_word == 0:
                if (start, ratio) not in streams:
                    samples = [(frame >> path) & 1 for frame in frames[start:] for path in range(paths)]
                    streams[(start, ratio)] = sinc3.words(samples, ratio)
                word = int(streams[(start, ratio)][index // per_word - 1])
                valid = 1
        rows.append((tuner[row] << (sinc3.OUTPUT_BITS + 1)) | (valid << sinc3.OUTPUT_BITS) | word)
    return rows


def top_cases(bits, seed=FILLER_SEED, paths=PATHS):
    """(target, skip_at, skip_count, rst_n rows, frames, ratio codes) of each case of the logic top.

    Each case holds one ratio code through its reset rows and random codes after each
    release, and a case with two releases takes up a second code at its second reset.
    """
    frames = [int(np.dot(frame, 1 << np.arange(paths))) for frame in np.asarray(bits).reshape(-1, paths)]
    typical = tune_length(13 * EIGHTHS)
    by_16, by_8, by_32 = (RATIO_CODES[ratio] for ratio in (16, 8, 32))
    cases = [(13 * EIGHTHS, 0, 0, [0] * 3 + [1] * (typical + 120), [by_16]),
             (EIGHTHS, 1, 1, [0] * 2 + [1] * (tune_length(EIGHTHS, 1, 1) + 64), [by_16]),
             (13 * EIGHTHS, 0, NEVER, [0] * 2 + [1] * 80, [by_16]),
             (30 * EIGHTHS, 0, 0, [0] * 2 + [1] * (typical + 41) + [0] + [1] * (typical + 40), [by_16, by_32]),
             (13 * EIGHTHS, 0, 0, [0] * 3 + [1] * (typical + 60), [by_8]),
             (13 * EIGHTHS, 0, 0, [0] * 3 + [1] * (typical + 120), [by_32]),
             (20 * EIGHTHS, 0, 0, [0] * 2 + [1] * (typical + 41) + [0] + [1] * (typical + 40), [by_32, by_8]),
             (13 * EIGHTHS, 0, 0, [0] * 3 + [1] * (typical + 60), [REFUSED]),
             (13 * EIGHTHS, 0, 0, [0] * 2 + [1] * (typical + 41) + [0] + [1] * (typical + 60), [REFUSED, by_16])]
    if max(len(resets) for *_, resets, _ in cases) > len(frames):
        raise ValueError("the model stream is shorter than a top case")
    filler = np.random.default_rng(seed)
    result = []
    for target, skip_at, skip_count, resets, held in cases:
        codes = []
        resets_seen = 0
        for row, released in enumerate(resets):
            if released:
                codes.append(int(filler.integers(0, 4)))
            else:
                if row == 0 or resets[row - 1]:
                    resets_seen += 1
                codes.append(held[resets_seen - 1])
        result.append((target, skip_at, skip_count, resets, frames[:len(resets)], codes))
    return result


def figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = int(value)
        except ValueError as error:
            raise BenchError(f"{name} has no integer value: {value!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {command[0]} is missing") from error
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


def icarus(folder, sources, top, plusargs=(), name="icarus", parameters=None):
    binary = os.path.join(folder, f"{name}.vvp")
    overrides = [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    compiled = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", binary] + overrides + list(sources),
                   folder, f"iverilog {top}")
    # -Wall warnings leave the exit code at 0, and the RTL must have none
    if compiled.stderr.strip():
        raise BenchError(f"iverilog {top} warns:\n{compiled.stderr[-2000:]}")
    return run(["vvp", "-n", binary] + list(plusargs), folder, f"vvp {top}").stdout


def verilator(folder, sources, top, plusargs=(), parameters=None):
    build = os.path.join(folder, f"verilator_{top}")
    overrides = [f"-G{key}={value}" for key, value in (parameters or {}).items()]
    run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "-Mdir", build,
         "--top-module", top, "-o", top] + overrides + list(sources), folder, f"verilator {top}")
    return run([os.path.join(build, top)] + list(plusargs), folder, f"verilated {top}").stdout


def write_vectors(folder, stimulus, expected, paths=PATHS):
    files = (os.path.join(folder, "stimulus.hex"), os.path.join(folder, "expected.hex"))
    with open(files[0], "w") as handle:
        handle.write("".join(f"{row:0{stimulus_digits(paths)}x}\n" for row in stimulus))
    with open(files[1], "w") as handle:
        handle.write("".join(f"{row:05x}\n" for row in expected))
    return [f"+stimulus={files[0]}", f"+expected={files[1]}", f"+rows={len(stimulus)}"]


def mismatches(output, rows, words, simulator):
    """The bench's own mismatch count, once it has checked every row and word."""
    found = figures(output, ["checked", "words", "mismatches"])
    if found["checked"] != rows or found["words"] > words:
        raise BenchError(f"{simulator} checked {found['checked']} of {rows} rows and {found['words']} of {words} words")
    if found["mismatches"] == 0 and found["words"] != words:
        raise BenchError(f"{simulator} compared {found['words']} of {words} words")
    return found["mismatches"]


def write_cases(folder, name, cases, stimulus, expected, paths=PATHS):
    """Case lines 'target skip_at skip_count rows' with the stimulus and expected rows of every case in order."""
    files = [os.path.join(folder, f"{name}_{part}") for part in ("cases.txt", "stimulus.hex", "expected.hex")]
    with open(files[0], "w") as handle:
        handle.write("".join(f"{target} {skip_at} {skip_count} {length}\n"
                             for target, skip_at, skip_count, length in cases))
    with open(files[1], "w") as handle:
        handle.write("".join(f"{row:0{stimulus_digits(paths)}x}\n" for row in stimulus))
    with open(files[2], "w") as handle:
        handle.write("".join(f"{row:07x}\n" for row in expected))
    return [f"+cases={files[0]}", f"+stimulus={files[1]}", f"+expected={files[2]}", f"+rows={len(stimulus)}"]


def tuner_vectors():
    """Case lines, stimulus rows ({rst_n, 4'b0}) and expected rows of the tuner bench."""
    cases, stimulus, expected = [], [], []
    for target, skip_at, skip_count, resets in tuner_cases():
        cases.append((target, skip_at, skip_count, len(resets)))
        stimulus += [released << PATHS for released in resets]
        expected += tuner_rows(resets, target, skip_at, skip_count)
    return cases, stimulus, expected


def top_vectors(bits, paths=PATHS):
    """Case lines, stimulus rows ({ratio, rst_n, bits}) and expected rows of the logic top bench."""
    cases, stimulus, expected = [], [], []
    for target, skip_at, skip_count, resets, frames, codes in top_cases(bits, paths=paths):
        cases.append((target, skip_at, skip_count, len(resets)))
        stimulus += [(code << ratio_shift(paths)) | (released << paths) | frame
                     for released, frame, code in zip(resets, frames, codes)]
        expected += top_rows(resets, frames, target, skip_at, skip_count, codes, paths)
    return cases, stimulus, expected


def case_mismatches(output, cases, rows, simulator):
    """The mismatch count of a case bench, once it has run every case and checked every row."""
    found = figures(output, ["cases", "checked", "mismatches"])
    if found["cases"] != cases or found["checked"] != rows:
        raise BenchError(f"{simulator} ran {found['cases']} of {cases} cases and checked {found['checked']} of {rows} rows")
    return found["mismatches"]


def check_replica():
    """The search's own result against the nearest code, over every target of the sweep."""
    for target, skip_at, skip_count, _ in tuner_cases():
        found = trials(target, skip_at, skip_count)[1] if skip_count < NEVER else None
        if skip_count < NEVER and found != nearest_code(target):
            raise BenchError(f"the replica ends on code {found} for target {target}, not {nearest_code(target)}")


def reset_sources(decimator=RTL, tuner=TUNER_RTL, top=TOP_RTL, paths=PATHS):
    return [RESET8_BENCH if paths == 8 else RESET_BENCH, decimator, tuner, top]


def unknown_bits(output):
    found = figures(output, ["reset_samples", "reset_unknown"])
    if found["reset_samples"] != RESET_SAMPLES:
        raise BenchError(f"the reset test sampled {found['reset_samples']} times, not {RESET_SAMPLES}")
    return found["reset_unknown"]


def reset_test(folder, sources=None, paths=PATHS):
    """Unknown output bits after reset, summed over one run at each ratio code and the refused one.

    Returns the total and the count of each part, RESET_PARTS.
    """
    top = "reset8_tb" if paths == 8 else "reset_tb"
    if not sources:
        sources = reset_sources(RTL8, top=TOP8_RTL, paths=8) if paths == 8 else reset_sources()
    total = 0
    parts = dict.fromkeys(RESET_PARTS, 0)
    for code in sorted(RATIO_OF) + [REFUSED]:
        output = icarus(folder, sources, top, [f"+ratio={code}"], name="reset")
        total += unknown_bits(output)
        for name, value in figures(output, RESET_PARTS).items():
            parts[name] += value
    return total, parts


def decimator_bench(folder, paths=PATHS):
    """Words compared, words at each ratio, and the Icarus and Verilator mismatch counts of the decimator alone."""
    bit_streams, codes = decimator_streams(streams())
    stimulus, expected = vectors(bit_streams, codes, paths=paths)
    words = sum(row >> sinc3.OUTPUT_BITS for row in expected)
    # words leave on the edge after their last frame, on the trailing rows after the first
    words_at = {ratio: sum((len(bits) // paths + TRAILING_ROWS - 1) // (ratio // paths)
                           for bits, code in zip(bit_streams, codes) if code == RATIO_CODES[ratio])
                for ratio in sinc3.RATIOS}
    if sum(words_at.values()) != words:
        raise BenchError(f"the vectors hold {words} words, the streams {sum(words_at.values())}")
    plusargs = write_vectors(folder, stimulus, expected, paths)
    sources = [BENCH, RTL8 if paths == 8 else RTL]
    parameters = {"PATHS": paths}
    failures = [mismatches(simulate(folder, sources, "decimator_tb", plusargs, parameters=parameters),
                           len(stimulus), words, simulate.__name__)
                for simulate in (icarus, verilator)]
    return words, words_at, failures


def tuner_bench(folder):
    """Icarus and Verilator mismatch counts of the tuner's own bench."""
    check_replica()
    cases, stimulus, expected = tuner_vectors()
    plusargs = write_cases(folder, "tuner", cases, stimulus, expected)
    sources = [TUNER_BENCH, COMPARATOR, TUNER_RTL]
    return [case_mismatches(simulate(folder, sources, "rctune_tb", plusargs), len(cases), len(stimulus),
                            f"{simulate.__name__} rctune_tb")
            for simulate in (icarus, verilator)]


def top_bench(folder, paths=PATHS):
    """Icarus and Verilator mismatch counts of the logic top, the variant's summed over its decision times."""
    loop = kd1s.Loop()
    bits = kd1s.simulate(loop, 1.63, TOP_SAMPLES * paths // PATHS)[0]
    cases, stimulus, expected = top_vectors(bits, paths)
    plusargs = write_cases(folder, "top", cases, stimulus, expected, paths)
    if paths == 8:
        sources = [TOP8_BENCH, COMPARATOR, RTL8, TUNER_RTL, TOP8_RTL]
        runs = [("core_logic8_tb", plusargs + [f"+decision_ns={decision}"]) for decision in DECISIONS_NS]
    else:
        sources = [TOP_BENCH, COMPARATOR, RTL, TUNER_RTL, TOP_RTL]
        runs = [("core_logic_tb", plusargs)]
    return [sum(case_mismatches(simulate(folder, sources, top, arguments), len(cases), len(stimulus),
                                f"{simulate.__name__} {top}")
                for top, arguments in runs)
            for simulate in (icarus, verilator)]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="logic.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--paths", type=int, choices=PATH_COUNTS, default=PATHS)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    if not options.folder:
        print("logic: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = os.path.abspath(options.folder)
    os.makedirs(folder, exist_ok=True)
    try:
        words, words_at, decimator_failures = decimator_bench(folder, options.paths)
        tuner_failures = tuner_bench(folder)
        top_failures = top_bench(folder, options.paths)
        unknown, parts = reset_test(folder, paths=options.paths)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"words_compared = {words}")
    for ratio in sinc3.RATIOS:
        print(f"words_compared_by_{ratio} = {words_at[ratio]}")
    print(f"icarus_failures = {decimator_failures[0]}")
    print(f"verilator_failures = {decimator_failures[1]}")
    print(f"tuner_cases = {len(tuner_cases())}")
    print(f"tuner_icarus_failures = {tuner_failures[0]}")
    print(f"tuner_verilator_failures = {tuner_failures[1]}")
    print(f"top_icarus_failures = {top_failures[0]}")
    print(f"top_verilator_failures = {top_failures[1]}")
    print(f"failures = {sum(decimator_failures) + sum(tuner_failures) + sum(top_failures)}")
    for name in RESET_PARTS:
        print(f"{name} = {parts[name]}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
