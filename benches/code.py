"""Bank code of C1 and C2 for a bench that holds them."""

import os

from wrdata import BenchError

CODES = 32


def bench_code():
    """The code that SIGNOFF_CODE gives, a stand-in until each bench runs its own tuner deck."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        raise BenchError("SIGNOFF_CODE is not set")
    try:
        code = int(float(text))
    except ValueError as error:
        raise BenchError(f"SIGNOFF_CODE is {text!r}") from error
    if not 0 <= code < CODES or code != float(text):
        raise BenchError(f"SIGNOFF_CODE is {text!r}, not a code from 0 to {CODES - 1}")
    return code


def code_parameters(code):
    """The deck line that sets the static code."""
    return [f".param code = {code}"]
