"""Bench decks copied with the run's netlist and models, and run in ngspice."""

import fcntl
import hashlib
import os
import re
import shutil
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
# finished runs by the hash of everything that they read, so that a deck that another bench of the
# tree has run already (the agreement, step, loop and noise benches and the mismatch samples' nominal
# decks repeat the model bench's) is read back in place of a second copy of that run
RUNS = os.path.join(ROOT, "build", "deck_runs")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+[\"']?([^\s\"']+)[\"']?(\s+\S+)?\s*$", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)|>>?\s*(\S+)\s*$", re.IGNORECASE)
PATH_TOKEN = re.compile(r"[\w./-]*/[\w./-]+|[\w.-]+\.(?:so|osdi|txt|csv|raw|spice|sp)\b")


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


def run_key(folder, name):
    """Hash of the deck with every file that it reads, its comments and blank lines left out.

    Included files are read in, whatever folder they sit in, so that two benches' copies of one
    deck agree; any other file that a line names (a d_cosim library, a data file) and the
    simulator's start-up file and binary are hashed as they are.
    """
    digest = hashlib.sha256()
    seen = {os.path.join(folder, written) for written in outputs(folder, name)}

    def find(token, base):
        for where in (base, folder, ROOT):
            target = os.path.join(where, token)
            if os.path.isfile(target):
                return target
        return None

    def feed(path, base):
        for line in open(path, errors="replace"):
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            match = INCLUDE.match(line)
            if match:
                target = find(match.group(2), base)
                if target and not target.startswith(PDK_ROOT):
                    digest.update(f".include {match.group(3) or ''}\n".encode())
                    feed(target, os.path.dirname(target))
                    continue
            digest.update(line.rstrip().encode() + b"\n")
            for token in PATH_TOKEN.findall(line):
                target = find(token, base)
                if target and target not in seen:
                    seen.add(target)
                    digest.update(file_stamp(target))

    feed(os.path.join(folder, f"{name}.sp"), folder)
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.path.isfile(init):
        digest.update(open(init, "rb").read())
    digest.update(file_stamp(shutil.which("ngspice") or "ngspice"))
    return digest.hexdigest()


def file_stamp(path):
    """A file's contents' hash, or its path, size and time for the kit's and the simulator's own files."""
    if not os.path.isfile(path):
        return f"missing {path}\n".encode()
    if path.startswith(PDK_ROOT) or os.path.getsize(path) > (64 << 20) or os.access(path, os.X_OK):
        stat = os.stat(path)
        return f"{path} {stat.st_size} {stat.st_mtime_ns}\n".encode()
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).digest()


def outputs(folder, name):
    """The files that a deck writes into its folder, its log among them."""
    names = {f"{name}.log"}
    for line in open(os.path.join(folder, f"{name}.sp"), errors="replace"):
        if line.lstrip().startswith("*"):
            continue
        match = OUTPUT.search(line)
        if match:
            written = match.group(1) or match.group(2)
            if "/" not in written and not written.startswith("$"):
                names.add(written)
    return sorted(names)


def link_or_copy(source, target):
    try:
        os.link(source, target)
    except OSError:
        shutil.copy2(source, target)


def read_back(folder, name, key, runs=None):
    """Put a finished run's files into folder; False where the tree has no such run."""
    stored = os.path.join(runs or RUNS, key)
    if not os.path.isdir(stored):
        return False
    for written in outputs(folder, name):
        source = os.path.join(stored, written)
        if not os.path.isfile(source):
            return False
    # copies, since the stored files are links to the first run's own
    for written in outputs(folder, name):
        shutil.copyfile(os.path.join(stored, written), os.path.join(folder, written))
    with open(os.path.join(folder, f"{name}.log"), "a") as handle:
        handle.write(f"\n* read back from the run {key[:16]} of this tree\n")
    return True


def keep(process, runs=None):
    """File a finished run's outputs under its key, the first to finish keeping its own."""
    runs = runs or RUNS
    stored = os.path.join(runs, process.key)
    if os.path.isdir(stored):
        return
    os.makedirs(runs, exist_ok=True)
    partial = f"{stored}.{os.getpid()}"
    os.makedirs(partial, exist_ok=True)
    for written in outputs(process.folder, process.name):
        source = os.path.join(process.folder, written)
        if not os.path.isfile(source):
            shutil.rmtree(partial, ignore_errors=True)
            return
        link_or_copy(source, os.path.join(partial, written))
    try:
        os.rename(partial, stored)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)


HELD = set()


def claim(key, runs=None):
    """Hold a run's key while this process runs it, or None where another bench runs it.

    A process that holds no key of its own waits for another's run of the same deck and then
    reads it back; one that holds keys runs the deck itself, so that no two benches wait on
    each other.
    """
    runs = runs or RUNS
    os.makedirs(runs, exist_ok=True)
    handle = open(os.path.join(runs, f"{key}.lock"), "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        if HELD:
            handle.close()
            return None
        fcntl.flock(handle, fcntl.LOCK_EX)
    HELD.add(handle)
    return handle


def release(handle):
    if handle is not None:
        HELD.discard(handle)
        handle.close()


class ReadBack:
    """A deck whose run was read back, standing where a running process would."""

    def __init__(self, folder, name, key):
        self.folder, self.name, self.key = folder, name, key
        self.pid, self.returncode = None, 0


def start(folder, name):
    """Start one deck in ngspice, one thread, once a core is free, and return the running process.

    A deck that this tree has run already with the same files is read back and not run again.

    ngspice holds the slot's lock file itself, so the slot frees when ngspice exits and not
    when the bench reaps it: a bench that starts several decks before it waits for any
    would otherwise hold slots with runs that have ended while it waits for another.
    """
    key = run_key(folder, name)
    held = claim(key)
    if read_back(folder, name, key):
        release(held)
        return ReadBack(folder, name, key)
    try:
        slot = take_slot()
        handle = open(os.path.join(folder, f"{name}.log"), "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, pass_fds=(slot.fileno(),))
        finally:
            handle.close()
            slot.close()
    except BaseException:
        release(held)
        raise
    process.folder, process.name, process.key, process.claim = folder, name, key, held
    return process


def finish(process):
    """Wait for a started deck and fail on its exit code or any error line; returns its log."""
    try:
        return finish_run(process)
    finally:
        release(getattr(process, "claim", None))


def finish_run(process):
    log = os.path.join(process.folder, f"{process.name}.log")
    if process.pid is None:
        cpu = 0.0
    else:
        # wait4 gives the run's own CPU time, which the run-time table needs once decks run side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(process.folder, f"{process.name}.cpu"), "w") as handle:
        handle.write(f"cpu_s = {cpu:.2f}\n")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {process.name}.sp, see {log}")
    with open(log) as handle:
        for line in handle:
            if ERROR_LINE.search(line):
                raise BenchError(f"{process.name}.sp: {line.strip()[-200:]}")
    if process.pid is not None:
        keep(process)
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
