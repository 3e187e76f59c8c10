"""The logic top, decimator and tuner, through the stock OpenROAD flow on sky130_fd_sc_hd, then one OpenSTA session on the routed layout.

Run from the project's root.  The flow works in $SIGNOFF_DIR, or in the folder given as the argument.
--design core_logic8 takes the eight-path variant's top in place of core_logic.
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = {"core_logic": os.path.join(ROOT, "flow", "config.mk"),
           "core_logic8": os.path.join(ROOT, "flow", "config8.mk")}
STA = os.path.join(ROOT, "flow", "sta.tcl")
VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# a corner with no constrained path reads as OpenSTA's infinite slack
LARGEST_SLACK = 1e3


class FlowError(Exception):
    pass


def route_drc_violations(report, log):
    """Violations in the detailed router's last report, which must agree with its log."""
    count = 0
    expect_source = False
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
            expect_source = True
        elif expect_source and line.startswith("\tsrcs:"):
            continue
        elif expect_source and line.startswith("\tbbox = "):
            expect_source = False
        else:
            raise FlowError(f"unread line in the route DRC report: {line!r}")
    if expect_source:
        raise FlowError("the route DRC report ends inside a violation")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the route log does not say that detailed routing completed")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise FlowError("the route log gives no number of violations")
    if int(totals[-1]) != count:
        raise FlowError(f"the route log ends with {totals[-1]} violations, its report lists {count}")
    return count


def antenna_violations(text):
    """Nets with antenna violations, from the one check_antennas run in the timing session."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the timing session reports {len(found)} antenna checks, not one")
    return int(found[0])


def slack_values(text, prefix):
    """{(check, corner): ns} from lines 'PREFIXsetup_slack_slow_ns = X', every pair exactly once."""
    values = {}
    pattern = re.compile(rf"^{prefix}(setup|hold)_slack_(\w+?)_ns = (.*)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"slack at an unknown corner: {line!r}")
        if (check, corner) in values:
            raise FlowError(f"{prefix}{check} slack at {corner} is printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"unread slack: {line!r}") from error
        if not math.isfinite(number) or abs(number) > LARGEST_SLACK:
            raise FlowError(f"{prefix}{check} slack at {corner} is {value}, so no path is constrained")
        values[(check, corner)] = number
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in values]
    if missing:
        raise FlowError(f"no {prefix}slack for {', '.join(missing)}")
    return values


def ratio_false_path(text):
    """The ratio ports must start no timed path, which the one count 'ratio_port_paths = N' gives."""
    found = re.findall(r"^ratio_port_paths = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the timing session prints the ratio ports' paths {len(found)} times, not once")
    if not found[0].strip().isdigit():
        raise FlowError(f"unread count of the ratio ports' paths: {found[0]!r}")
    if int(found[0]):
        raise FlowError(f"the ratio ports start {int(found[0])} timed paths, so their false path is missing")


def worst_slacks(values):
    """{check: (ns, corner)}, the least slack of each check over the corners."""
    worst = {}
    for check in CHECKS:
        corner = min(CORNERS, key=lambda name: values[(check, name)])
        worst[check] = (values[(check, corner)], corner)
    return worst


def run(command, log_path, env=None, cwd=None):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} is missing") from error
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log_path}:\n{text[-2000:]}")
    return text


def flow_variables(make):
    """The flow's own values of VARIABLES, so that config.mk stays the one place they are set."""
    try:
        result = subprocess.run(make + [f"print-{name}" for name in VARIABLES], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise FlowError(f"make could not print the flow's variables: {error}") from error
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in VARIABLES:
            values[name] = value.strip()
    missing = [name for name in VARIABLES if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow gives no {', '.join(missing) or 'variables'}: {result.stderr[-1000:]}")
    return values


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path} can't be read: {error}") from error


def arguments(argv):
    parser = argparse.ArgumentParser(prog="flow.py")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--design", choices=sorted(CONFIGS), default="core_logic")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    flow_home = os.environ.get("FLOW_HOME")
    if not options.folder or not flow_home:
        print("flow: needs FLOW_HOME and a work folder (the argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder = os.path.abspath(options.folder)
    work = os.path.join(folder, "orfs")
    cores = len(os.sched_getaffinity(0))
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIGS[options.design]}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    start = time.time()
    try:
        # the flow's make would take an old result as up to date
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        variables = flow_variables(make)
        run(make, os.path.join(folder, "flow.log"), cwd=flow_home)
        timing = run(["openroad", "-no_init", "-exit", STA], os.path.join(folder, "sta.log"),
                     env={**os.environ, **variables}, cwd=folder)
        route = route_drc_violations(read(os.path.join(variables["REPORTS_DIR"], "5_route_drc.rpt")),
                                     read(os.path.join(variables["LOG_DIR"], "5_2_route.log")))
        antenna = antenna_violations(timing)
        slacks = slack_values(timing, "")
        inputs = slack_values(timing, "input_")
        comparator = slack_values(timing, "comparator_")
        ratio_false_path(timing)
        ratio = slack_values(timing, "ratio_")
        worst = worst_slacks(slacks)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.time() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU on {cores} cores; "
          f"worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}", file=sys.stderr)
    print(f"route_drc_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {route + antenna}")
    for (check, corner), value in sorted(slacks.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    for check in CHECKS:
        print(f"input_{check}_slack_ns = {min(inputs[(check, corner)] for corner in CORNERS):.4f}")
    for check in CHECKS:
        print(f"comparator_{check}_slack_ns = {min(comparator[(check, corner)] for corner in CORNERS):.4f}")
    for check in CHECKS:
        print(f"ratio_{check}_slack_ns = {min(ratio[(check, corner)] for corner in CORNERS):.4f}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
