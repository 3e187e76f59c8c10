"""Bench decks copied with the run's netlist and models, and run in ngspice."""

import os
import re
import subprocess

from wrdata import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAF_INCLUDE = re.compile(r"^\.include\s+\$ROOT/cells/(quantizer|comparator|fbpath|ota|bias|phasegen|rctune)\.spice\s*$",
                          re.IGNORECASE)
# ngspice prints some errors, a missing vector among them, after its progress counter and not at a line start
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)
MISMATCH_ON = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


def signoff_files():
    """Run folder, model header and cell netlist that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from error


def write_deck(template, folder, name, header, netlist, before_run=(), before_end=(), parameters=()):
    """A copy of a bench deck that takes its cells from the netlist and its models from the header.

    parameters are lines placed after the includes, .param lines for decks whose rows set them.
    The deck's own default of a parameter that they set is left out, because ngspice
    keeps the last .param of a name.
    """
    with open(os.path.join(ROOT, "benches", template)) as handle:
        lines = handle.read().splitlines()
    given = {match.group(1).lower() for match in map(PARAMETER.match, parameters) if match}
    body = []
    for line in lines[1:]:
        if LEAF_INCLUDE.match(line):
            continue
        match = PARAMETER.match(line.strip())
        if match and match.group(1).lower() in given:
            continue
        stripped = line.strip().lower()
        if stripped == "run":
            body.extend(before_run)
        if stripped == ".endc":
            body.extend(before_end)
        body.append(line.replace("$ROOT", ROOT))
    if before_run and "run" not in [line.strip().lower() for line in lines]:
        raise BenchError(f"{template} has no run line")
    deck = [lines[0], f".include {header}", f".include {netlist}"] + list(parameters) + body
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def simulate(folder, name):
    """Run one deck in ngspice, one thread, and fail on its exit code or any error line."""
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp, see {log}")
    with open(log) as handle:
        for line in handle:
            if ERROR_LINE.search(line):
                raise BenchError(f"{name}.sp: {line.strip()[-200:]}")
    return log


def without_mismatch(folder, header):
    """The header with the kit's mismatch switched off, or the header itself when it is off."""
    with open(header) as handle:
        text = handle.read()
    if not MISMATCH_ON.search(text):
        return header
    path = os.path.join(folder, "header_nominal.spice")
    with open(path, "w") as handle:
        handle.write(MISMATCH_ON.sub(".param MC_MM_SWITCH=0", text))
    return path
