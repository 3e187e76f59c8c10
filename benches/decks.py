"""Bench decks copied with the run's netlist and models, and run in ngspice."""

import fcntl
import os
import re
import subprocess
import time

from wrdata import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAF_INCLUDE = re.compile(r"^\.include\s+\$ROOT/cells/(quantizer8?|comparator|fbpath|ota8?|ota2_8|bias8?|phasegen8?|rctune|assist)\.spice\s*$",
                          re.IGNORECASE)
# ngspice prints some errors, a missing vector among them, after its progress counter and not at a line start
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)
MISMATCH_ON = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)
# one lock file a core that the run may use (its affinity, so a run held by taskset counts its own),
# less one core in eight for the decks that signoff runs itself, so that two cores stay two slots
SLOTS = os.path.join(ROOT, "build", "deck_slots")
SLOT_WAIT = 0.5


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


def take_slot(slots=SLOTS, count=None):
    """Hold one of count lock files until the returned handle is closed, waiting while all are held.

    Decks that benches run side by side would otherwise crowd out the machine's cores and
    the decks that signoff runs on its own, and every such run then takes more CPU time.
    A lock file is released by the system when its holder exits, so none is left held.
    """
    count = count or slot_count()
    os.makedirs(slots, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(os.path.join(slots, f"{index}.lock"), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(SLOT_WAIT)


def slot_count():
    cores = len(os.sched_getaffinity(0))
    return max(1, cores - cores // 8)


def start(folder, name):
    """Start one deck in ngspice, one thread, once a core is free, and return the running process.

    ngspice holds the slot's lock file itself, so the slot frees when ngspice exits and not
    when the bench reaps it: a bench that starts several decks before it waits for any
    would otherwise hold slots with runs that have ended while it waits for another.
    """
    slot = take_slot()
    handle = open(os.path.join(folder, f"{name}.log"), "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, pass_fds=(slot.fileno(),))
    finally:
        handle.close()
        slot.close()
    process.folder, process.name = folder, name
    return process


def finish(process):
    """Wait for a started deck and fail on its exit code or any error line; returns its log."""
    log = os.path.join(process.folder, f"{process.name}.log")
    # wait4 gives the run's own CPU time, which the run-time table needs once decks run side by side
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(process.folder, f"{process.name}.cpu"), "w") as handle:
        handle.write(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}\n")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {process.name}.sp, see {log}")
    with open(log) as handle:
        for line in handle:
            if ERROR_LINE.search(line):
                raise BenchError(f"{process.name}.sp: {line.strip()[-200:]}")
    return log


def simulate(folder, name):
    """Run one deck in ngspice, one thread, and fail on its exit code or any error line."""
    return finish(start(folder, name))


def finish_all(processes, quiet=False):
    """Wait for every started deck and return their logs in order.

    Every deck is waited for before the first failure is raised, so that none is left
    running; quiet waits without raising, for a bench that is failing already.
    """
    logs, failure = [], None
    for process in processes:
        try:
            logs.append(finish(process))
        except BenchError as error:
            failure = failure or error
    if failure and not quiet:
        raise failure
    return logs


def has_mismatch(header):
    """Whether the header switches the kit's mismatch on, as in a mismatch sample."""
    with open(header) as handle:
        return bool(MISMATCH_ON.search(handle.read()))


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
