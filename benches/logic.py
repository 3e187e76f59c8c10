"""Decimator bench on the model's bit streams in Icarus and Verilator, and its reset test in Icarus.

Run from the project's root, in $SIGNOFF_DIR or the folder given as the argument.
"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import kd1s  # noqa: E402
import sinc3  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "decimator.sv")
BENCH = os.path.join(ROOT, "benches", "logic", "decimator_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")
PATHS = 4
RESET_ROWS = 4
TRAILING_ROWS = 3
RESET_SAMPLES = 257
FILLER_SEED = 11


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


def vectors(bit_streams, seed=FILLER_SEED):
    """Stimulus rows (rst_n, bits) and expected rows (valid, word), one a clk cycle.

    Each stream starts with a reset, and its first frame is the one that the last reset
    edge registers, because the first enabled edge integrates it.  A word leaves on the
    fourth edge after the frame that completes it, and the rows before the next reset hold
    the last word and valid.  The bits ahead of each stream's first frame are random.
    """
    filler = np.random.default_rng(seed)
    stimulus = []
    expected = []
    for bits in bit_streams:
        bits = np.asarray(bits, dtype=np.int64)
        if len(bits) % sinc3.RATIO:
            raise ValueError("a stream must be whole words long")
        frames = [int(np.dot(frame, 1 << np.arange(PATHS))) for frame in bits.reshape(-1, PATHS)]
        frames += [int(value) for value in filler.integers(0, 16, TRAILING_ROWS)]
        words = sinc3.words(bits)
        for value in filler.integers(0, 16, RESET_ROWS - 1):
            stimulus.append(int(value))
            expected.append(0)
        word = 0
        for index, frame in enumerate(frames):
            stimulus.append((16 if index else 0) | frame)
            valid = index > 0 and index % PATHS == 0 and index // PATHS <= len(words)
            if valid:
                word = int(words[index // PATHS - 1]) % (1 << sinc3.WORD_BITS)
            expected.append((int(valid) << sinc3.WORD_BITS) | word)
    return stimulus, expected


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


def icarus(folder, sources, top, plusargs=(), name="icarus"):
    binary = os.path.join(folder, f"{name}.vvp")
    compiled = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", binary] + list(sources),
                   folder, f"iverilog {top}")
    # -Wall warnings leave the exit code at 0, and the RTL must have none
    if compiled.stderr.strip():
        raise BenchError(f"iverilog {top} warns:\n{compiled.stderr[-2000:]}")
    return run(["vvp", "-n", binary] + list(plusargs), folder, f"vvp {top}").stdout


def verilator(folder, sources, top, plusargs=()):
    build = os.path.join(folder, "verilator")
    run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "-Mdir", build,
         "--top-module", top, "-o", top] + list(sources), folder, f"verilator {top}")
    return run([os.path.join(build, top)] + list(plusargs), folder, f"verilated {top}").stdout


def write_vectors(folder, stimulus, expected):
    paths = (os.path.join(folder, "stimulus.hex"), os.path.join(folder, "expected.hex"))
    with open(paths[0], "w") as handle:
        handle.write("".join(f"{row:02x}\n" for row in stimulus))
    with open(paths[1], "w") as handle:
        handle.write("".join(f"{row:04x}\n" for row in expected))
    return [f"+stimulus={paths[0]}", f"+expected={paths[1]}", f"+rows={len(stimulus)}"]


def mismatches(output, rows, words, simulator):
    """The bench's own mismatch count, once it has checked every row and word."""
    found = figures(output, ["checked", "words", "mismatches"])
    if found["checked"] != rows or found["words"] > words:
        raise BenchError(f"{simulator} checked {found['checked']} of {rows} rows and {found['words']} of {words} words")
    if found["mismatches"] == 0 and found["words"] != words:
        raise BenchError(f"{simulator} compared {found['words']} of {words} words")
    return found["mismatches"]


def unknown_bits(output):
    found = figures(output, ["reset_samples", "reset_unknown"])
    if found["reset_samples"] != RESET_SAMPLES:
        raise BenchError(f"the reset test sampled {found['reset_samples']} times, not {RESET_SAMPLES}")
    return found["reset_unknown"]


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        stimulus, expected = vectors(streams())
        words = sum(row >> sinc3.WORD_BITS for row in expected)
        plusargs = write_vectors(folder, stimulus, expected)
        sources = [BENCH, RTL]
        icarus_failures = mismatches(icarus(folder, sources, "decimator_tb", plusargs), len(stimulus), words, "icarus")
        verilator_failures = mismatches(verilator(folder, sources, "decimator_tb", plusargs), len(stimulus), words,
                                        "verilator")
        unknown = unknown_bits(icarus(folder, [RESET_BENCH, RTL], "reset_tb", name="reset"))
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"words_compared = {words}")
    print(f"icarus_failures = {icarus_failures}")
    print(f"verilator_failures = {verilator_failures}")
    print(f"failures = {icarus_failures + verilator_failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
