"""Counter start-up of the eight-path phase generator, from the startup8 deck's counter nodes."""

import os
import sys

import numpy as np

from wrdata import BenchError, read_wrdata

STAGES = 4
STARTS = 2 ** STAGES
# q1 q2 q3 q4 of states 0 to 7, in the order the counter steps through them
CYCLE = [0b0000, 0b1000, 0b1100, 0b1110, 0b1111, 0b0111, 0b0011, 0b0001]
ENTRY_CLOCKS = 8
# a full turn of the cycle after the entry limit, so that a state only passing through
# the legal set is not taken for the cycle
CHECKED_CLOCKS = 8
# the counter settles within a few hundred ps of the clock edge, so it is read well before the next
READ_BEFORE_EDGE = 0.25e-9
# a node between these fractions of vdda is neither level
LOW, HIGH = 0.2, 0.8
COLUMNS = ["clk400", "vdda"] + [f"q{stage}" for stage in range(1, STAGES + 1)]


def rising_edges(time, clock, vdda):
    level = vdda / 2
    index = np.where((clock[:-1] < level[:-1]) & (clock[1:] >= level[1:]))[0]
    share = (level[index] - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def runs(columns):
    """The table's runs, one for each start in order, split where time starts again."""
    restarts = np.where(np.diff(columns["time"]) < 0)[0] + 1
    bounds = [0, *restarts, len(columns["time"])]
    if len(bounds) - 1 != STARTS:
        raise BenchError(f"the table holds {len(bounds) - 1} runs, not {STARTS}")
    return [{name: column[low:high] for name, column in columns.items()} for low, high in zip(bounds, bounds[1:])]


def states(columns):
    """Counter state read before each rising clk400 edge, None where a node is at neither level."""
    time = columns["time"]
    edges = rising_edges(time, columns["clk400"], columns["vdda"])
    if len(edges) < ENTRY_CLOCKS + CHECKED_CLOCKS + 1:
        raise BenchError(f"{len(edges)} clk400 edges are too few, {ENTRY_CLOCKS + CHECKED_CLOCKS + 1} are needed")
    if edges[0] - READ_BEFORE_EDGE < time[0]:
        raise BenchError("the first clk400 edge comes before the counter can be read")
    found = []
    for edge in edges[:ENTRY_CLOCKS + CHECKED_CLOCKS + 1]:
        at = edge - READ_BEFORE_EDGE
        vdda = np.interp(at, time, columns["vdda"])
        state = 0
        for stage in range(1, STAGES + 1):
            level = np.interp(at, time, columns[f"q{stage}"]) / vdda
            if LOW < level < HIGH:
                state = None
                break
            state = 2 * state + int(level >= HIGH)
        found.append(state)
    return found


def entry(found):
    """Clocks after which every state read is legal and follows the one before in the cycle,
    or None if that never holds from the entry limit on."""
    first = len(found) - 1
    if found[first] not in CYCLE:
        return None
    while first > 0:
        before = found[first - 1]
        if before not in CYCLE or CYCLE[(CYCLE.index(before) + 1) % len(CYCLE)] != found[first]:
            break
        first -= 1
    return first if first <= ENTRY_CLOCKS else None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = read_wrdata(os.path.join(folder, "counter.txt"), COLUMNS, least_rows=2)
        stuck = 0
        entries = []
        for start, run in enumerate(runs(columns)):
            found = states(run)
            # the .ic must have set the start, or the bench proves nothing about it
            if found[0] != start:
                raise BenchError(f"start {start:04b} read as {found[0] if found[0] is None else format(found[0], '04b')} before the first edge")
            clocks = entry(found)
            if clocks is None:
                stuck += 1
                print(f"startup8_post: start {start:04b} is not in the cycle after {ENTRY_CLOCKS} clocks", file=sys.stderr)
            else:
                entries.append(clocks)
    except BenchError as error:
        print(f"startup8_post: {error}", file=sys.stderr)
        return 1
    print(f"stuck_states = {stuck}")
    if entries:
        print(f"entry_clocks = {max(entries)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
