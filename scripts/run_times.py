"""Minutes of every bench run in the folders of a whole signoff run, for the README's table.

A run's minutes are the span of its folder's file times, from the deck that signoff
writes first to the last log.  A command bench that runs its decks side by side leaves
each deck's own CPU seconds in a .cpu file beside its log, and those are summed; a run
without one (a deck that signoff runs itself, the logic and the flow) counts its span.
"""

import os
import re
import sys
from collections import defaultdict

CPU_LINE = re.compile(r"^cpu_s = ([0-9.]+)\s*$")


class RunError(Exception):
    pass


def run_span(folder):
    """Seconds from the first to the last file time in a run folder, its sub-folders included."""
    times = []
    for parent, _, files in os.walk(folder):
        times.extend(os.path.getmtime(os.path.join(parent, name)) for name in files)
    if len(times) < 2:
        raise RunError(f"{folder} holds {len(times)} files, too few to time")
    return max(times) - min(times)


def run_cpu(folder, span):
    """CPU seconds of the decks in a run folder from their .cpu files, or the span where it has none."""
    seconds, found = 0.0, False
    for parent, _, files in os.walk(folder):
        for name in files:
            if not name.endswith(".cpu"):
                continue
            with open(os.path.join(parent, name)) as handle:
                match = CPU_LINE.match(handle.read())
            if not match:
                raise RunError(f"{os.path.join(parent, name)} holds no cpu_s line")
            seconds += float(match.group(1))
            found = True
    return seconds if found else span


def bench_runs(root):
    """Span and CPU seconds of each run, keyed by (configuration, bench, fault or ''), from signoff's run folders."""
    if not os.path.isdir(root):
        raise RunError(f"{root} is not a folder")
    found = defaultdict(list)
    for config in sorted(os.listdir(root)):
        for parent, folders, _ in os.walk(os.path.join(root, config)):
            if os.path.basename(parent) != "spec":
                continue
            relative = os.path.relpath(os.path.dirname(parent), os.path.join(root, config))
            fault = "" if relative == "." else relative
            for bench in sorted(folders):
                for run in sorted(os.listdir(os.path.join(parent, bench))):
                    path = os.path.join(parent, bench, run)
                    if os.path.isdir(path):
                        span = run_span(path)
                        found[(config, bench, fault)].append((span, run_cpu(path, span)))
            folders[:] = []
    if not found:
        raise RunError(f"{root} holds no spec run folders")
    return found


def table(found):
    lines = ["| Bench | Configuration | Planted fault | Runs | Minutes a run | Minutes in all | CPU-minutes |",
             "|---|---|---|---|---|---|---|"]
    total, cpu_total = 0.0, 0.0
    for (config, bench, fault), runs in sorted(found.items()):
        minutes = [span / 60 for span, _ in runs]
        cpu = sum(seconds for _, seconds in runs) / 60
        total += sum(minutes)
        cpu_total += cpu
        lines.append(f"| {bench} | {config} | {fault or '-'} | {len(minutes)} | "
                     f"{min(minutes):.1f} to {max(minutes):.1f} | {sum(minutes):.1f} | {cpu:.1f} |")
    lines.append(f"| all | | | {sum(len(runs) for runs in found.values())} | | {total:.1f} | {cpu_total:.1f} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print("usage: run_times.py BUILD_SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(bench_runs(sys.argv[1])))
    except (RunError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
