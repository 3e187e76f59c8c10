"""Bank code of C1 and C2 for a bench that holds them, from the tuner-only deck."""

import os

import block_figures
import decks
from wrdata import BenchError

CODES = 32
TUNE_FOLDER = "tune"


def forced_code(text):
    """A code given by hand through SIGNOFF_CODE, for project runs at a code chosen elsewhere."""
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_CODE is {text!r}") from error
    if value != int(value) or not 0 <= value < CODES:
        raise BenchError(f"SIGNOFF_CODE is {text!r}, not a code from 0 to {CODES - 1}")
    return int(value)


def from_tuner():
    """Whether bench_code runs the tuner deck, which it does unless SIGNOFF_CODE is set."""
    return os.environ.get("SIGNOFF_CODE") is None


def bench_code():
    """The code that this bench's own tuner deck finds at its corner and mismatch sample.

    The tuner deck runs in a folder of its own inside the bench's run folder, with the
    bench's model header, so it sees the same corner, seed and mismatch sections.
    """
    if not from_tuner():
        return forced_code(os.environ["SIGNOFF_CODE"])
    try:
        folder, header, netlist = [os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error
    tune_folder = os.path.join(folder, TUNE_FOLDER)
    os.makedirs(tune_folder, exist_ok=True)
    return run_tuner(tune_folder, header, netlist)[0]


def code_parameters(code):
    """The deck line that sets the static code."""
    return [f".param code = {code}"]


def run_tuner(folder, header, netlist):
    """Code and time from the release of rst_n to tuned, from the tuner-only deck run in folder."""
    decks.write_deck("tune.sp", folder, "tune", header, netlist)
    log = decks.simulate(folder, "tune")
    return read_tune(log)


def read_tune(log):
    """Code and tuned_ns from a tune deck's log; a run that never tuned raises BenchError."""
    printed = block_figures.read_printed(log, ["code", "tuned_ns"])
    code, tuned_ns = printed["code"], printed["tuned_ns"]
    if code != int(code) or not 0 <= code < CODES:
        raise BenchError(f"{log} prints code {code:g}, not a code from 0 to {CODES - 1}")
    if tuned_ns <= 0:
        raise BenchError(f"{log} prints tuned_ns {tuned_ns:g}, so tuned did not rise after the release")
    return int(code), tuned_ns
