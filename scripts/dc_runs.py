"""Table of the dc_track runs in a signoff sim folder, and the rail estimate's slope
against the reference source impedance where runs differ in vref_ohm alone."""

import os
import re
import sys
from glob import glob

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
TEMPERATURE = re.compile(r"^\.temp\s+([-+0-9.eE]+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
DECK_DEFAULTS = {"vref_ohm": 5.0, "tolerance": 1e-3}


class RunError(Exception):
    pass


def parameters(deck):
    """Last value of each numeric .param, which is the one that ngspice keeps."""
    found = dict(DECK_DEFAULTS)
    with open(deck) as handle:
        for line in handle:
            match = PARAMETER.match(line.strip())
            if match:
                found[match.group(1).lower()] = float(match.group(2))
    if "vrail" not in found:
        raise RunError(f"{deck} sets no vrail")
    return found


def temperature(header):
    """The .temp of the run's model header, in C."""
    if not os.path.exists(header):
        raise RunError(f"{header} is missing")
    with open(header) as handle:
        for line in handle:
            match = TEMPERATURE.match(line.strip())
            if match:
                return float(match.group(1))
    raise RunError(f"{header} sets no .temp")


def figures(command_log):
    if not os.path.exists(command_log):
        raise RunError(f"{command_log} is missing")
    found = {}
    with open(command_log) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    for name in ("rail_estimate_v", "error_mv", "code"):
        if name not in found:
            raise RunError(f"{command_log} has no {name}")
    return found


def check_log(run_log):
    """A run that ngspice stopped or flagged is no result, as signoff voids it."""
    if not os.path.exists(run_log):
        raise RunError(f"{run_log} is missing")
    with open(run_log, errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*(error|.*simulation interrupted)", line, re.IGNORECASE):
                raise RunError(f"{run_log}: {line.strip()}")


def read_runs(folder):
    """Each dc_track run of the folder: the deck that the bench wrote, its log and the bench's figures."""
    runs = []
    for deck in sorted(glob(os.path.join(folder, "spec", "dc_track", "*", "dc_track.sp"))):
        run_folder = os.path.dirname(deck)
        check_log(os.path.join(run_folder, "dc_track.log"))
        command_log = os.path.join(run_folder, "command.log")
        run = parameters(deck) | figures(command_log)
        run["temp"] = temperature(os.path.join(run_folder, "header.spice"))
        run["minutes"] = (os.path.getmtime(command_log) - os.path.getmtime(deck)) / 60
        run["name"] = os.path.basename(run_folder)
        runs.append(run)
    if not runs:
        raise RunError(f"{folder} holds no dc_track run")
    return runs


def slopes(runs):
    """(vrail, tolerance, low ohm, high ohm, mV per ohm) for runs that differ in vref_ohm alone."""
    groups = {}
    for run in runs:
        groups.setdefault((run["vrail"], run["tolerance"], run["temp"]), []).append(run)
    found = []
    for (vrail, tolerance, _), group in sorted(groups.items()):
        ohms = sorted({run["vref_ohm"] for run in group})
        if len(ohms) < 2:
            continue
        low = next(run for run in group if run["vref_ohm"] == ohms[0])
        high = next(run for run in group if run["vref_ohm"] == ohms[-1])
        slope = (high["rail_estimate_v"] - low["rail_estimate_v"]) * 1e3 / (ohms[-1] - ohms[0])
        found.append((vrail, tolerance, ohms[0], ohms[-1], slope))
    return found


def main(folder):
    try:
        runs = read_runs(folder)
    except (RunError, OSError) as error:
        print(f"dc_runs: {error}", file=sys.stderr)
        return 1
    print("| vrail (V) | temp (C) | vref_ohm | reltol | code | estimate (V) | error_mv | minutes |")
    print("|---|---|---|---|---|---|---|---|")
    for run in sorted(runs, key=lambda run: (run["vrail"], run["temp"], run["vref_ohm"], run["tolerance"])):
        print(f"| {run['vrail']:.2f} | {run['temp']:g} | {run['vref_ohm']:g} | {run['tolerance']:g} | "
              f"{run['code']:.0f} | {run['rail_estimate_v']:.6f} | {run['error_mv']:.3f} | {run['minutes']:.1f} |")
    for vrail, tolerance, low, high, slope in slopes(runs):
        print(f"slope at {vrail:.2f} V, reltol {tolerance:g}, {low:g} to {high:g} ohm: {slope:.4f} mV per ohm")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dc_runs.py SIGNOFF_SIM_FOLDER")
    sys.exit(main(sys.argv[1]))
