#!/usr/bin/env python3
"""Simulate the window charges of sizing/match.sp over fixed mismatch seeds and write sizing/match_windows.txt.

With the argument try, print the spread for the phase generator parameters given instead.
A variant's word only=STAGE keeps the kit's mismatch in that stage's devices alone, so that
the table shows where the spread sits.
"""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "sizing" / "match.sp"
WORK = ROOT / "build" / "match"
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

SEEDS = range(1, 7)
PATHS = 4

# phase generator parameters of each size tried
VARIANTS = [
    "close_wp=6 register_s=2",
    "close_wp=9 register_s=3",
    "close_wp=6 register_s=2 only=register",
    "close_wp=6 register_s=2 only=ring",
    "close_wp=6 register_s=2 only=drivers",
    "close_wp=6 register_s=2 only=hold",
    "close_wp=6 register_s=2 only=fbpath",
]

# the devices of each stage on the edge chain, by instance name in the phase generator
STAGES = {
    "register": r"xclkn|xwin\d",
    "ring": r"xn\d",
    "drivers": r"xwa\d|xwc\d|xw\d|xw\db",
    "hold": r"xe\d|xd\d|xd\db",
    "ring_stack": (r"xn\d", {"xn1", "xn2", "xn3"}),
    "ring_close": (r"xn\d", {"xp2"}),
    "hold_pull_down": (r"xe\d", {"xn"}),
    "hold_pull_up": (r"xe\d", {"xp"}),
    "hold_sense": r"xd\d|xd\db",
}
FBPATH = "fbpath"

# two frames after the counter and register have settled
START = 25e-9
STOP = 65e-9


def split(parameters):
    """The phase generator's parameters, and the stage that alone keeps its mismatch, or None."""
    words = parameters.split()
    stages = [word.split("=", 1)[1] for word in words if word.startswith("only=")]
    if len(stages) > 1 or (stages and stages[0] not in (*STAGES, FBPATH)):
        sys.exit(f"only= takes one of {', '.join((*STAGES, FBPATH))}")
    return " ".join(word for word in words if not word.startswith("only=")), stages[0] if stages else None


def staged_phasegen(stage):
    """A copy of the phase generator whose devices outside stage draw no mismatch.

    A stage given as (instances, devices) keeps the mismatch of those devices of its gates alone,
    through a wrapper of each device that takes its own factor.
    """
    pattern, chosen = STAGES[stage] if isinstance(STAGES.get(stage), tuple) else (STAGES.get(stage), None)
    keep = re.compile(rf"({pattern})$") if pattern else None
    source = (ROOT / "cells" / "phasegen.spice").read_text().splitlines()
    devices = {}
    current = None
    for line in source:
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            devices[current] = []
        elif words[:1] == [".ends"]:
            current = None
        elif current and current.startswith("pg_") and words and "sky130_fd_pr__" in line:
            devices[current].append(words[0])
    lines = []
    current = None
    for line in source:
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            if current.startswith("pg_"):
                line += " mismatch_factor=1" + "".join(f" mm_{device}=1" for device in devices[current])
        elif words[:1] == [".ends"]:
            current = None
        elif current and current.startswith("pg_") and words and "sky130_fd_pr__" in line:
            line = re.sub(r"sky130_fd_pr__(\w+)", r"mm_\1", line) + f" mismatch_factor={{mismatch_factor*mm_{words[0]}}}"
        elif current == "phasegen" and words and words[0].startswith("x") and "pg_" in line:
            chosen_here = keep is not None and keep.match(words[0])
            line += f" mismatch_factor={int(bool(chosen_here))}"
            if chosen_here and chosen:
                gate = next(word for word in words if word.startswith("pg_"))
                line += "".join(f" mm_{device}=0" for device in devices[gate] if device not in chosen)
        lines.append(line)
    for kind in ("nfet_01v8", "pfet_01v8"):
        lines += [f".subckt mm_{kind} d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mismatch_factor=1",
                  f"xdevice d g s b sky130_fd_pr__{kind} w={{w}} l={{l}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}",
                  ".ends"]
    # both workers write the same copy, so it is replaced whole
    path = WORK / f"phasegen_{stage}.spice"
    draft = path.with_suffix(f".{threading.get_ident()}")
    draft.write_text("\n".join(lines) + "\n")
    os.replace(draft, path)
    return path


def deck(seed, bit, variant):
    parameters, stage = split(variant)
    body = BODY.read_text().splitlines()[1:]
    if stage:
        body = [f".include {staged_phasegen(stage).name}" if line.endswith("cells/phasegen.spice")
                else line + " mismatch_factor=1" if line.startswith(".subckt match_path") else line
                for line in body]
    lines = [
        f"* window charges, seed {seed}, bit {bit}, {variant}",
        f".lib {LIB} tt_mm",
        f".option seed={seed}",
        ".temp 27",
        ".param vdd=1.8",
        f".param qlevel={1.8 if bit else 0}",
    ] + body
    lines.append("xphase clk200 ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b clk50 vdda 0 phasegen"
                 f" {parameters}")
    for path in range(PATHS):
        lines.append(f"vp{path} vrefp vrefp{path} 0")
        lines.append(f"vn{path} vrefn vrefn{path} 0")
        lines.append(f"xpath{path} w{path} w{path}b d{path} d{path}b vrefp{path} vrefn{path} vcm q qb sum vdda 0 match_path"
                     + (f" mismatch_factor={int(stage == FBPATH)}" if stage else ""))
    lines += [".options klu method=gear", f".tran 10p {STOP * 1e9 + 1:g}n", ".control", "set num_threads=1", "run"]
    for path in range(PATHS):
        lines.append(f"meas tran q{path} integ i(v.xpath{path}.vtap) from={START} to={STOP}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(case):
    seed, bit, parameters = case
    name = f"s{seed}_b{bit}_" + re.sub(r"\W+", "_", parameters)
    (WORK / f"{name}.sp").write_text(deck(*case))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True, cwd=WORK)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    values = dict(re.findall(r"^(q\d)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or len(values) != PATHS:
        sys.exit(f"ngspice failed on {name}, see {WORK / (name + '.log')}")
    return case, np.array([abs(float(values[f"q{path}"])) for path in range(PATHS)])


def table(variants, charges):
    width = max(len(variant) for variant in variants)
    rows = ["# generated by `python3 sizing/match.py` from sizing/match.sp; do not edit",
            "# tt_1v80_27c with the kit's mismatch, Rf ideal; each path's charge over two frames is the mean of its"
            " VREFP and VREFN runs, and spread is the rms of the four about their mean, in %",
            f"{'phasegen':<{width}}" + "".join(f"{'seed' + str(seed):>8}" for seed in SEEDS) + f"{'rms':>8}{'max':>8}"]
    for variant in variants:
        spreads = []
        for seed in SEEDS:
            mean = 0.5 * (charges[(seed, 0, variant)] + charges[(seed, 1, variant)])
            spreads.append(100 * np.sqrt(np.mean((mean - mean.mean()) ** 2)) / mean.mean())
        rms = float(np.sqrt(np.mean(np.square(spreads))))
        rows.append(f"{variant:<{width}}" + "".join(f"{value:8.3f}" for value in spreads) + f"{rms:8.3f}{max(spreads):8.3f}")
    return "\n".join(rows) + "\n"


def main():
    arguments = sys.argv[1:]
    if arguments and (arguments[0] != "try" or len(arguments) < 2 or not all("=" in word for word in arguments[1:])):
        sys.exit("usage: match.py [try PHASEGEN_PARAMETER=VALUE ...]")
    variants = [" ".join(arguments[1:])] if arguments else VARIANTS
    WORK.mkdir(parents=True, exist_ok=True)
    cases = [(seed, bit, variant) for variant in variants for seed in SEEDS for bit in (0, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        charges = dict(pool.map(run, cases))
    if arguments:
        print(table(variants, charges), end="")
    else:
        (ROOT / "sizing" / "match_windows.txt").write_text(table(variants, charges))


if __name__ == "__main__":
    main()
