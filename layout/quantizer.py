"""Draws the quantizer of 4 or 8 paths from the kit's device generators: python3 layout/quantizer.py [PATHS ...].

The four-path one goes to build/layout/quantizer.gds, the eight-path one to build/layout/quantizer8.gds.
"""

import math
import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import gdstk

BUILD = Path("build/layout")
DEVICES = BUILD / "devices"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# fingers up to 8 um keep the extracted quantizer at 300 MOSFETs in place of 448 with 4 um, which the
# simulation time of every bench that instantiates it follows
FINGER_MAX = 8.0
FINGER_GAP = 0.4
WELL_GAP = 2.5
TRACK_SPACE = 0.5
DROP_WIDTH = 0.17
SIGNAL_WIDTH = 0.32
POWER_WIDTH = 0.8
STRAP_PITCH = 1.0
STRAP_WIDTH = 0.4
POWER_NETS = ("vdda", "vssa")

# straps of a path, from left to right
STRAP_ORDER = ["in2", "vssa", "ck", "b", "bb", "w", "wb", "d", "db", "vdda", "vcm", "far"]

# the reference straps run down the column edges, clear of every block, and reach only the
# fbpath's drain tracks, which no switching strap crosses, because the windows are measured
# on the reference pin currents
EDGE_STRAPS = {"vrefn": -1, "vrefp": 1}
EDGE_MARGIN = 4.0
STRAP_SPACE = 1.0
STRAP_CLEARANCE = 3.0
JOIN_SPACE = 2.0

# the comparator is drawn mirror-symmetric about its tail: each side's output driver, sr latch half
# and buffers, their pmos with the latch load and resets, then the latch and input pair, so that
# every node of one side sees the same wiring as its twin; the earlier row, with both latch nmos
# left of the pair and tracks in the order of their names, gave x1 1.6 fF more than x2 and o1
# 2 fF to in2, and the extracted comparator decided 8 to 11 mV above VCM with both inputs driven
# from 5 Ohm (copies of the delay deck with in2 on a slow ramp)
COMPARATOR_ROW = [
    ["xdqn", "xsn1", "xsn2", "xc1n", "xb1n"],
    ["xdqp", "xsp1", "xsp2", "xc1p", "xb1p", "xlp1", "xr1", "xr3"],
    ["xln1", "xinp", "xtail", "xinn", "xln2"],
    ["xr4", "xr2", "xlp2", "xb2p", "xc2p", "xsp4", "xsp3", "xdbp"],
    ["xb2n", "xc2n", "xsn4", "xsn3", "xdbn"],
]
# track levels from the devices outwards, above and below the row: the pair drains nearest, and
# each of o1 and o2 between its twin and the other side's output, so that twins have twin neighbours
COMPARATOR_TRACKS = (
    ["x1", "x2", "q", "o1", "o2", "qb", "sq", "sqb", "r1", "r2", "s1", "s2", "tail", "vdda", "vssa"],
    ["clk", "r1", "r2", "s1", "q", "o1", "o2", "qb", "s2", "inp", "inn"],
)
# twin nets of the two sides, each pair on one track level where their spans stay apart
COMPARATOR_TWINS = [("x1", "x2"), ("o1", "o2"), ("s1", "s2"), ("r1", "r2"), ("sq", "sqb"), ("q", "qb"),
                    ("inp", "inn")]

# resistor array, one row of units, slots counted from the centre unit; every resistor has its
# centroid on the centre slot and a mean square offset of 130 slots squared, so that linear and
# quadratic gradients cancel in every ratio, and rf0, rf3 and rf1, rf2 are mirror images
UNIT_GENERATOR = "res_high_po_5p73"
UNIT_W = 5.73
UNIT_L = 28.0
UNIT_PITCH = 6.21
SLOTS = 20
# dummies at both edges and in the centre, each strapped top and bottom to vssa
DUMMIES = {-20: ("vssa", "vssa"), 0: ("vssa", "vssa"), 20: ("vssa", "vssa")}
RIN = (-19, -5, -2, 2, 5, 19)
ROFF = (-14, -8, 8, 14)
RF = {
    0: (-18, -10, -6, 1, 4, 12, 17),
    1: (-16, -11, -7, -3, 9, 13, 15),
    2: (16, 11, 7, 3, -9, -13, -15),
    3: (18, 10, 6, -1, -4, -12, -17),
}

# eight-path array, 73 slots with a dummy on every twelfth; every resistor has its centroid on
# the centre slot and a mean square offset of 430 slots squared.  Equal moments for all ten
# resistors need a sum of squares over the units that 66 divides and that is even, because seven
# units with a zero sum hold an even count of odd slots, hence the dummies at +-12 and +-24.
# With these dummies no table makes rf k and rf 7-k mirror images.  Each rf starts at its outer
# unit on its path's side and runs in slot order, so that its inner tracks add up to its span of
# 56 to 68 slots, and the rf go to the paths that keep the far tracks shortest.  Chains started at
# the unit nearest their column carried up to 86 slots of track on their inner nodes, which slowed
# their settling unequally, and the extracted path spread read 0.15 % in place of 0.08 % at tt
SLOTS8 = 36
DUMMIES8 = {slot: ("vssa", "vssa") for slot in (-36, -24, -12, 0, 12, 24, 36)}
RIN8 = (-29, -20, -7, 7, 20, 29)
ROFF8 = (-34, 4, 8, 22)
RF8 = {
    0: (-33, -21, -2, 1, 5, 15, 35),
    1: (-32, -14, -13, -3, 6, 26, 30),
    2: (-27, -25, -11, 2, 9, 19, 33),
    3: (-26, -22, -10, -8, 10, 25, 31),
    4: (21, 18, 17, 11, -9, -23, -35),
    5: (27, 23, 13, 3, -17, -18, -31),
    6: (32, 28, -4, -5, -6, -15, -30),
    7: (34, 16, 14, -1, -16, -19, -28),
}

ARRAYS = {
    4: {"slots": SLOTS, "dummies": DUMMIES, "rin": RIN, "roff": ROFF, "rf": RF},
    8: {"slots": SLOTS8, "dummies": DUMMIES8, "rin": RIN8, "roff": ROFF8, "rf": RF8},
}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via2(cell, x, y, count=1):
    half = 0.2 * (count - 1)
    for index in range(count):
        xv = x - half + 0.4 * index
        rect(cell, VIA2, xv - 0.1, y - 0.1, xv + 0.1, y + 0.1)
    rect(cell, MET2, x - half - 0.185, y - 0.14, x + half + 0.185, y + 0.14)
    rect(cell, MET3, x - half - 0.2, y - 0.165, x + half + 0.2, y + 0.165)


def bounds(polygons):
    xs = [p[0] for polygon in polygons for p in polygon.points]
    ys = [p[1] for polygon in polygons for p in polygon.points]
    return min(xs), min(ys), max(xs), max(ys)


# netlists

def read_subckt(path, name):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((words[0], nodes[-1], nodes[:-1], float(params.get("w", 0)), float(params.get("l", 0))))
    if ports is None:
        raise SystemExit(f"no subcircuit {name} in {path}")
    return ports, devices


def split_fingers(width):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    while abs(round(width / count, 2) * count - width) > 1e-6:
        count += 1
    return count, round(width / count, 2)


def variant_name(generator, width, length):
    return f"{generator}_w{width:g}_l{length:g}".replace(".", "p")


# kit devices

class Finger:
    """One generated finger with its outline, terminals and implant."""

    def __init__(self, cell, kind):
        self.cell = cell
        self.kind = kind
        layers = {}
        for polygon in cell.polygons:
            layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self.box = bounds(cell.polygons)
        self.diff = bounds(layers[DIFF])
        metal = sorted((bounds([p]) for p in layers[MET1]), key=lambda b: b[0])
        self.gate = [b for b in metal if b[3] <= self.diff[1] + 1e-6][0]
        self.stripes = [b for b in metal if b[3] > self.diff[1] + 0.1]
        implant = NSDM if kind == "n" else PSDM
        self.implant = bounds(layers[implant])


def generate_devices(variants):
    DEVICES.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "devices.txt", "w") as listing:
        for name, (generator, width, length) in sorted(variants.items()):
            listing.write(f"{name} {generator} {width} {length}\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "layout/devices.tcl"],
                            capture_output=True, text=True)
    (BUILD / "magic.log").write_text(result.stdout + result.stderr)
    cells = {}
    for name in variants:
        path = DEVICES / f"{name}.gds"
        if result.returncode != 0 or not path.exists():
            raise SystemExit(f"magic did not write {path}, see {BUILD / 'magic.log'}")
        library = gdstk.read_gds(str(path))
        cells[name] = [c for c in library.cells if c.name == name][0]
    return cells


# blocks

class Block:
    """A row of fingers with its drain and source tracks above and its gate tracks below."""

    def __init__(self, name, ports, devices, cells, groups, inner=(), twins=(), tracks=None):
        self.name = name
        self.inner = inner
        self.tracks = tracks
        self.twins = {a: b for a, b in twins} | {b: a for a, b in twins}
        self.ports = ports
        self.cell = gdstk.Cell(name + "_row")
        by_name = {device[0]: device for device in devices}
        listed = [device for group in groups for device in group]
        if sorted(listed) != sorted(by_name):
            raise SystemExit(f"{name}: placement lists {sorted(set(listed) ^ set(by_name))} wrongly")
        fingers = []
        for number, group in enumerate(groups):
            kinds = {"p" if "pfet" in by_name[device][1] else "n" for device in group}
            if len(kinds) != 1:
                raise SystemExit(f"{name}: group {number} mixes nmos and pmos")
            kind = kinds.pop()
            for device in group:
                _, model, nodes, width, length = by_name[device]
                count, finger_width = split_fingers(width)
                generator = model.replace("sky130_fd_pr__", "")
                for _ in range(count):
                    fingers.append((number, kind, cells[variant_name(generator, finger_width, length)], nodes))
        self.place(fingers)

    def place(self, fingers):
        cell = self.cell
        x = 0.0
        drops_up, drops_down, groups = [], [], {}
        previous = None
        for (number, kind, finger_cell, nodes), (drain, source) in zip(fingers, self.orient(fingers)):
            finger = Finger(finger_cell, kind)
            if previous is not None:
                x += WELL_GAP if number != previous else FINGER_GAP
            dx = x - finger.box[0]
            dy = -finger.diff[1]
            cell.add(gdstk.Reference(finger_cell, (snap(dx), snap(dy))))
            gate, body = nodes[1], nodes[3]
            left, right = finger.stripes[0], finger.stripes[-1]
            drops_up.append((drain, dx + (left[0] + left[2]) / 2, dy + left[3], DROP_WIDTH))
            drops_up.append((source, dx + (right[0] + right[2]) / 2, dy + right[3], DROP_WIDTH))
            g = finger.gate
            drops_down.append((gate, dx + (g[0] + g[2]) / 2, dy + g[1], DROP_WIDTH))
            groups.setdefault(number, (kind, []))[1].append((dx, dy, finger, body))
            x += finger.box[2] - finger.box[0]
            previous = number
        self.width = x

        # body taps, one strip above each group, wired up at every gap
        taps = []
        for kind, members in groups.values():
            bodies = {body for *_, body in members}
            if len(bodies) != 1:
                raise SystemExit(f"{self.name}: {kind} fingers on several bodies {bodies}")
            body = bodies.pop()
            x0 = members[0][0] + members[0][2].box[0]
            x1 = members[-1][0] + members[-1][2].box[2]
            implant_top = max(dy + f.implant[3] for dx, dy, f, _ in members)
            implant_bottom = min(dy + f.implant[1] for dx, dy, f, _ in members)
            own = NSDM if kind == "n" else PSDM
            other = PSDM if kind == "n" else NSDM
            rect(self.cell, own, x0, implant_bottom, x1, implant_top)
            y0 = implant_top + 0.3
            y1 = y0 + 0.5
            rect(self.cell, TAP, x0 - 0.6, y0, x1 + 0.6, y1)
            rect(self.cell, other, x0 - 0.725, y0 - 0.125, x1 + 0.725, y1 + 0.125)
            rect(self.cell, LI, x0 - 0.6, y0 + 0.085, x1 + 0.6, y1 - 0.085)
            xc = x0 - 0.35
            while xc < x1 + 0.4:
                rect(self.cell, LICON, xc - 0.085, y0 + 0.165, xc + 0.085, y1 - 0.165)
                xc += 0.5
            risers = [x0 - 0.35] + [members[i][0] + members[i][2].box[2] + FINGER_GAP / 2
                                    for i in range(len(members) - 1)] + [x1 + 0.35]
            for xr in risers:
                rect(self.cell, MCON, xr - 0.085, y0 + 0.165, xr + 0.085, y1 - 0.165)
                drops_up.append((body, xr, y0 + 0.105, 0.23))
            if kind == "p":
                bottom = min(dy + f.box[1] for dx, dy, f, _ in members)
                rect(self.cell, NWELL, x0 - 0.8, bottom, x1 + 0.8, y1 + 0.4)
            taps.append(y1 + (0.4 if kind == "p" else 0.125))
        top_base = max(taps) + 0.6
        bottom_base = min(y for _, _, y, _ in drops_down) - 0.6

        # tracks, the inner nets and power nearest the devices
        self.left = -1.0
        self.up, self.down = {}, {}
        for net, x, y, width in drops_up:
            self.up.setdefault(net, []).append(x)
        for net, x, y, width in drops_down:
            self.down.setdefault(net, []).append(x)
        self.top_y, self.bottom_y, self.widths = {}, {}, {}
        y = top_base
        for net in self.order(self.up, 0):
            width = POWER_WIDTH if net in POWER_NETS else SIGNAL_WIDTH
            self.widths[net] = width
            if self.shares(net, self.up, self.top_y):
                self.top_y[net] = self.top_y[self.twins[net]]
                continue
            self.top_y[net] = y + width / 2
            y += width + TRACK_SPACE
        self.top = y
        y = bottom_base
        for net in self.order(self.down, 1):
            width = POWER_WIDTH if net in POWER_NETS else SIGNAL_WIDTH
            self.widths[net] = width
            if self.shares(net, self.down, self.bottom_y):
                self.bottom_y[net] = self.bottom_y[self.twins[net]]
                continue
            self.bottom_y[net] = y - width / 2
            y -= width + TRACK_SPACE
        self.bottom = y
        self.right = self.width + 1.0

        for net, x, y, width in drops_up:
            rect(cell, MET1, x - width / 2, y - 0.01, x + width / 2, self.top_y[net])
            via1(cell, x, self.top_y[net])
        for net, x, y, width in drops_down:
            rect(cell, MET1, x - width / 2, y + 0.01, x + width / 2, self.bottom_y[net])
            via1(cell, x, self.bottom_y[net])

        self.unused = [port for port in self.ports if port not in self.up and port not in self.down]

    def orient(self, fingers):
        """The nets of each finger's left and right stripe.

        A finger is turned round when its neighbour's last stripe is on its source, so that
        facing stripes of neighbours share a net.  A block with twins is drawn as a mirror
        image: each finger of the right half takes the turn of its twin in the left half.
        """
        sides, previous_net = [], None
        for *_, nodes in fingers:
            drain, _, source, _ = nodes
            if previous_net == source:
                drain, source = source, drain
            previous_net = source
            sides.append((drain, source))
        if not self.twins:
            return sides
        count = len(fingers)
        if count % 2:
            raise SystemExit(f"{self.name}: a mirror image needs an even number of fingers, not {count}")
        for index in range(count // 2, count):
            left, right = sides[count - 1 - index]
            mirrored = (self.twins.get(right, right), self.twins.get(left, left))
            nodes = fingers[index][3]
            twin_gate = self.twins.get(fingers[count - 1 - index][3][1], fingers[count - 1 - index][3][1])
            if sorted(mirrored) != sorted((nodes[0], nodes[2])) or nodes[1] != twin_gate:
                raise SystemExit(f"{self.name}: finger {index} on {nodes[:3]} is no twin of finger "
                                 f"{count - 1 - index}")
            sides[index] = mirrored
        return sides

    def shares(self, net, drops, placed):
        """Whether net takes its twin's track level: the twin is placed and their drops lie apart.

        A net with tracks above and below is joined between its drops, so all its drops count.
        """
        twin = self.twins.get(net)
        if twin not in placed:
            return False
        a, b = (self.up.get(n, []) + self.down.get(n, []) for n in (net, twin))
        return max(a) + JOIN_SPACE < min(b) or max(b) + JOIN_SPACE < min(a)

    def landing(self, net):
        return self.top_y[net] if net in self.top_y else self.bottom_y[net]

    def finish(self, landings, reserved):
        """Draws the tracks out to the straps of the level above, and joins gate and drain tracks."""
        cell = self.cell
        top_span = {net: list(xs) for net, xs in self.up.items()}
        bottom_span = {net: list(xs) for net, xs in self.down.items()}
        for net, x in landings.items():
            (top_span if net in self.top_y else bottom_span)[net].append(x)

        # joins on metal3 over the row, well clear of the straps and of each other, since a join
        # beside a reference strap puts its edges on the measured pin current
        taken = []
        for net in self.order(set(self.up) & set(self.down)):
            if net in POWER_NETS:
                continue
            xs = self.up[net] + self.down[net]
            centre = (min(xs) + max(xs)) / 2
            for step in range(200):
                x = snap(centre + STRAP_PITCH * (step // 2 + 1) * (1 if step % 2 else -1) * 0.5)
                if (self.left + 0.5 < x < self.right - 0.5 and all(abs(x - t) >= JOIN_SPACE for t in taken)
                        and all(abs(x - t) >= STRAP_CLEARANCE for t in reserved)):
                    break
            else:
                raise SystemExit(f"{self.name}: no room to join {net}")
            taken.append(x)
            rect(cell, MET3, x - STRAP_WIDTH / 2, self.bottom_y[net] - 0.165, x + STRAP_WIDTH / 2,
                 self.top_y[net] + 0.165)
            via2(cell, x, self.bottom_y[net])
            via2(cell, x, self.top_y[net])
            top_span[net].append(x)
            bottom_span[net].append(x)

        for spans, ys in ((top_span, self.top_y), (bottom_span, self.bottom_y)):
            self.check_twins(spans, ys)
            for net, xs in spans.items():
                half = self.widths[net] / 2
                x0, x1 = (self.left, self.right) if net in POWER_NETS else (min(xs) - 0.3, max(xs) + 0.3)
                rect(cell, MET2, x0, ys[net] - half, x1, ys[net] + half)

    def order(self, nets, side=None):
        if self.tracks is not None and side is not None:
            listed = self.tracks[side]
            if sorted(listed) != sorted(nets):
                raise SystemExit(f"{self.name}: the {('upper', 'lower')[side]} tracks are listed as {listed}, "
                                 f"the devices need {sorted(nets)}")
            return list(listed)
        inner = [net for net in self.inner if net in nets]
        power = [net for net in POWER_NETS if net in nets and net not in inner]
        return inner + power + sorted(net for net in nets if net not in POWER_NETS + tuple(inner))

    def check_twins(self, spans, ys):
        """Twins on one track level must not overlap once landings and joins have lengthened them."""
        for net, twin in self.twins.items():
            if net in spans and twin in spans and ys[net] == ys[twin]:
                a, b = spans[net], spans[twin]
                if not (max(a) + 0.6 + TRACK_SPACE < min(b) or max(b) + 0.6 + TRACK_SPACE < min(a)):
                    raise SystemExit(f"{self.name}: twins {net} and {twin} share a track level but overlap")


# resistor array

def draw_array(top, resistors, x_centre, y_bottom, landings):
    """Places the units in one row with their straps, and returns the y of every strap track."""
    unit = resistors["unit"]
    count = resistors["slots"]
    slots = {}
    for group, positions in resistors["placement"].items():
        chain = resistors["chains"][group]
        if len(chain) != len(positions):
            raise SystemExit(f"{group}: {len(chain)} units in the schematic, {len(positions)} placed")
        start_top = len(chain) % 2 == 0
        for index, (slot, nodes) in enumerate(zip(positions, chain)):
            first_top = start_top == (index % 2 == 0)
            slots[slot] = (nodes[0], nodes[1]) if first_top else (nodes[1], nodes[0])
    slots.update(resistors["dummies"])
    if sorted(slots) != list(range(-count, count + 1)):
        raise SystemExit("resistor slots are not filled exactly once")

    # head metal and implant outline of the generated unit
    head = max(bounds([p])[3] for p in unit.polygons if (p.layer, p.datatype) == MET1)
    outline = bounds([p for p in unit.polygons if (p.layer, p.datatype) == RPM])
    height = outline[3] - outline[1]

    bottom_nets = {}
    top_nets = {}
    for slot, (upper, lower) in slots.items():
        x = x_centre + slot * UNIT_PITCH
        top_nets.setdefault(upper, []).append(x)
        bottom_nets.setdefault(lower, []).append(x)
    for net, x in landings.items():
        (top_nets if net in top_nets else bottom_nets)[net].append(x)

    # vssa outermost on both sides, where the straps from below land on it first; s and the
    # far ends nearest their units and blocks
    def order(nets):
        first = [net for net in ("s", "vrail", "vroff") if net in nets]
        first += sorted(net for net in nets if net.startswith("far"))
        return first + sorted(net for net in nets if net not in first + ["vssa"])

    ys = {}
    y = y_bottom
    for net in ["vssa"] + order(bottom_nets):
        width = POWER_WIDTH if net == "vssa" else SIGNAL_WIDTH
        ys[("bottom", net)] = y + width / 2
        y += width + TRACK_SPACE
    y_centre = y + 0.6 + head
    y = y_centre + head + 0.6
    for net in order(top_nets) + ["vssa"]:
        width = POWER_WIDTH if net == "vssa" else SIGNAL_WIDTH
        ys[("top", net)] = y + width / 2
        y += width + TRACK_SPACE
    y_top = y

    for slot in range(-count, count + 1):
        x = x_centre + slot * UNIT_PITCH
        top.add(gdstk.Reference(unit, (snap(x), snap(y_centre))))
        upper, lower = slots[slot]
        yu, yl = ys[("top", upper)], ys[("bottom", lower)]
        rect(top, MET1, x - 0.25, y_centre + head - 0.3, x + 0.25, yu + 0.16)
        rect(top, MET1, x - 0.25, y_centre - head + 0.3, x + 0.25, yl - 0.16)
        via1(top, x, yu)
        via1(top, x, yl)
    x0 = x_centre - count * UNIT_PITCH + outline[0]
    x1 = x_centre + count * UNIT_PITCH + outline[2]
    rect(top, RPM, x0, y_centre - height / 2, x1, y_centre + height / 2)
    rect(top, PSDM, x0 + 0.09, y_centre - height / 2 + 0.09, x1 - 0.09, y_centre + height / 2 - 0.09)

    # straps, ports out to the left end
    left = x0 - 2.0
    spans = {}
    for (side, net), y in ys.items():
        xs = (top_nets if side == "top" else bottom_nets)[net]
        half = (POWER_WIDTH if net == "vssa" else SIGNAL_WIDTH) / 2
        if net == "vssa":
            xa, xb = left, x1 + 3.0
        elif net in ("s", "vrail", "vroff"):
            xa, xb = left, max(xs) + 0.3
        else:
            xa, xb = min(xs) - 0.3, max(xs) + 0.3
        rect(top, MET2, xa, y - half, xb, y + half)
        spans[(side, net)] = (xa, xb)
    # substrate taps at both ends, under the joins of the two vssa tracks
    for xj in (x0 - 1.0, x1 + 2.5):
        rect(top, MET1, xj - 0.25, ys[("bottom", "vssa")], xj + 0.25, ys[("top", "vssa")])
        via1(top, xj, ys[("bottom", "vssa")])
        via1(top, xj, ys[("top", "vssa")])
        ya, yb = y_centre - head + 2.0, y_centre + head - 2.0
        rect(top, TAP, xj - 0.25, ya, xj + 0.25, yb)
        rect(top, PSDM, xj - 0.375, ya - 0.125, xj + 0.375, yb + 0.125)
        rect(top, LI, xj - 0.165, ya, xj + 0.165, yb)
        yc = ya + 0.25
        while yc < yb - 0.25:
            rect(top, LICON, xj - 0.085, yc - 0.085, xj + 0.085, yc + 0.085)
            rect(top, MCON, xj - 0.085, yc - 0.085, xj + 0.085, yc + 0.085)
            yc += 0.5
    return ys, spans, (left, y_bottom - TRACK_SPACE, x1 + 3.0, y_top)


def array_groups(array):
    return {"rin": array["rin"], "roff": array["roff"], **{f"rf{k}": units for k, units in array["rf"].items()}}


def array_moments(array):
    """Centroid and mean square offset in slots of every resistor of an array table, as fractions."""
    groups = array_groups(array)
    used = sorted([slot for units in groups.values() for slot in units] + list(array["dummies"]))
    if used != list(range(-array["slots"], array["slots"] + 1)):
        raise SystemExit("resistor slots are not filled exactly once")
    return {group: (Fraction(sum(units), len(units)), Fraction(sum(slot * slot for slot in units), len(units)))
            for group, units in groups.items()}


def check_moments(array):
    moments = array_moments(array)
    if len(set(moments.values())) != 1:
        listing = ", ".join(f"{group} {float(centroid):g} {float(square):g}"
                            for group, (centroid, square) in moments.items())
        raise SystemExit(f"the resistors differ in centroid or mean square offset: {listing}")
    return next(iter(moments.values()))


def read_resistors(path, cell):
    chains = {}
    _, instances = read_subckt(path, cell)
    for name, model, nodes, width, length in instances:
        if "res_high_po" not in model:
            continue
        if abs(width - UNIT_W) > 1e-6 or abs(length - UNIT_L) > 1e-6:
            raise SystemExit(f"{name}: w {width} l {length}, the array is drawn for {UNIT_W} x {UNIT_L}")
        group, index = name[1:].rsplit("_", 1)
        chains.setdefault(group, {})[int(index)] = nodes[:2]
    return {group: [units[i] for i in sorted(units)] for group, units in chains.items()}


def cell_name(paths):
    return "quantizer" if paths == 4 else f"quantizer{paths}"


def main():
    counts = [int(word) for word in sys.argv[1:]] or [4]
    unknown = [paths for paths in counts if paths not in ARRAYS]
    if unknown:
        raise SystemExit(f"no resistor array for {unknown} paths, only for {sorted(ARRAYS)}")
    comparator = read_subckt("cells/comparator.spice", "comparator")
    fbpath = read_subckt("cells/fbpath.spice", "fbpath")
    comparator_devices, fbpath_devices = comparator[1], fbpath[1]

    variants = {}
    for *_, model, nodes, width, length in comparator_devices + fbpath_devices:
        generator = model.replace("sky130_fd_pr__", "")
        count, finger_width = split_fingers(width)
        variants[variant_name(generator, finger_width, length)] = (generator, finger_width, length)
    unit_name = variant_name(UNIT_GENERATOR, UNIT_W, UNIT_L)
    variants[unit_name] = (UNIT_GENERATOR, UNIT_W, UNIT_L)
    cells = generate_devices(variants)
    for paths in counts:
        draw(paths, cells, comparator, fbpath)


def draw(paths, cells, comparator, fbpath):
    top_name = cell_name(paths)
    comparator_ports, comparator_devices = comparator
    fbpath_ports, fbpath_devices = fbpath
    schematic = f"cells/{top_name}.spice"
    quantizer_ports, quantizer_instances = read_subckt(schematic, top_name)
    unit_name = variant_name(UNIT_GENERATOR, UNIT_W, UNIT_L)
    array = ARRAYS[paths]
    check_moments(array)
    probed = [f"far{k}" for k in range(paths)] + [f"rf{k}_6" for k in range(paths)]

    # the fbpath's output devices meet at the well gap, to keep the far end short, with the
    # reference gates nearest the gap, and the reference tracks lie between quiet ones
    def touches_out(device):
        return "out" in device[2][:3]
    nmos = [d for d in fbpath_devices if "nfet" in d[1]]
    pmos = [d for d in fbpath_devices if "pfet" in d[1]]
    def reference(device):
        return any(net.startswith("vref") for net in device[2][:3])
    fbpath_row = [[d[0] for d in sorted(nmos, key=lambda d: (touches_out(d), reference(d)))],
                  [d[0] for d in sorted(pmos, key=lambda d: (not touches_out(d), not reference(d)))]]
    blocks = {"comparator": Block("comparator", comparator_ports, comparator_devices, cells, COMPARATOR_ROW,
                                        twins=COMPARATOR_TWINS, tracks=COMPARATOR_TRACKS),
              "fbpath": Block("fbpath", fbpath_ports, fbpath_devices, cells, fbpath_row,
                              inner=("out", "vdda", "vrefp", "vssa", "vrefn", "vcm"))}

    # nets of each path, from the schematic's instances
    nets = {}
    for name, model, nodes, *_ in quantizer_instances:
        if model in blocks:
            index = int(name[-1])
            nets.setdefault(index, {})[model] = dict(zip(blocks[model].ports, nodes))
    if sorted(nets) != list(range(paths)) or any(len(p) != 2 for p in nets.values()):
        raise SystemExit(f"{top_name} must hold {paths} comparators and {paths} fbpaths")

    # straps of one path, the same offsets in every path, mirrored in the odd paths
    shared = ("in2", "vcm", "vdda", "vssa")
    def strap_key(net):
        return "".join(c for c in net if not c.isdigit())
    keys = []
    for index in range(paths):
        for block in ("comparator", "fbpath"):
            for net in nets[index][block].values():
                key = net if net in shared else strap_key(net)
                if key not in keys:
                    keys.append(key)
    keys = [key for key in STRAP_ORDER if key in keys] + [
        key for key in keys if key not in STRAP_ORDER and key not in EDGE_STRAPS]
    offsets, position = {}, 0.0
    for key in keys:
        width = 1.2 if key in POWER_NETS else STRAP_WIDTH
        offsets[key] = (position + width / 2, width)
        position += width + STRAP_SPACE
    span = position - STRAP_SPACE
    offsets = {key: (offset - span / 2, width) for key, (offset, width) in offsets.items()}
    column = max(block.right - block.left for block in blocks.values()) + 2 * EDGE_MARGIN
    for key, side in EDGE_STRAPS.items():
        offsets[key] = (side * (column / 2 - EDGE_MARGIN / 2), STRAP_WIDTH)

    for name, block in blocks.items():
        centre = snap((block.left + block.right) / 2)
        block.centre = centre
        landings = {}
        for port, net in nets[0][name].items():
            if port in block.unused:
                continue
            key = net if net in shared else strap_key(net)
            landings[port] = centre + offsets[key][0]
        block.finish(landings, [centre + offset for offset, _ in offsets.values()])

    library = gdstk.Library(top_name)
    top = library.new_cell(top_name)

    # rows from the bottom edge: port ends, buses, comparators, fbpaths, array
    buses = {}
    y = 3.0
    for net in ("vcm", "vssa", "in2", "vdda"):
        width = 2.0 if net in POWER_NETS else SIGNAL_WIDTH
        buses[net] = y + width / 2
        y += width + 1.5
    rows = {}
    y += 2.0
    for name in ("comparator", "fbpath"):
        block = blocks[name]
        rows[name] = y - block.bottom
        y += block.top - block.bottom + 2.0

    centres = {index: (index - (paths - 1) / 2) * column for index in range(paths)}
    straps = {}
    for index in range(paths):
        mirror = index % 2 == 1
        for name in ("comparator", "fbpath"):
            block = blocks[name]
            x = centres[index] + (block.centre if mirror else -block.centre)
            top.add(gdstk.Reference(block.cell, (snap(x), snap(rows[name])),
                                    rotation=math.pi if mirror else 0, x_reflection=mirror))
            for port, net in nets[index][name].items():
                if port in block.unused:
                    continue
                key = net if net in shared else strap_key(net)
                offset, width = offsets[key]
                xs = centres[index] + (-offset if mirror else offset)
                ys = rows[name] + block.landing(port)
                via2(top, xs, ys, 3 if net in POWER_NETS else 1)
                straps.setdefault((index, net), [xs, width, []])[2].append(ys)

    far_landings = {net: xs for (_, net), (xs, *_) in straps.items() if net.startswith("far")}
    ys_array, spans, array_box = draw_array(
        top, {"unit": cells[unit_name], "chains": read_resistors(schematic, top_name),
              "slots": array["slots"], "dummies": array["dummies"], "placement": array_groups(array)},
        0.0, y, far_landings)

    port_set = set(quantizer_ports)
    for (index, net), (xs, width, ys) in straps.items():
        if net in shared:
            ys.append(buses[net])
            via2(top, xs, buses[net], 3 if net in POWER_NETS else 1)
        if net.startswith("far") or net == "vssa":
            ya = ys_array[("bottom", net)]
            ys.append(ya)
            via2(top, xs, ya, 3 if net == "vssa" else 1)
        bottom = min(ys)
        if net in port_set and net not in shared:
            bottom = 0.0
            label(top, MET3, net, xs, 0.5)
        rect(top, MET3, xs - width / 2, bottom - 0.165, xs + width / 2, max(ys) + 0.165)

    x_left = min(array_box[0], centres[0] - column / 2) - 1.0
    x_right = max(array_box[2], centres[paths - 1] + column / 2) + 1.0
    for net, y_bus in buses.items():
        half = (2.0 if net in POWER_NETS else SIGNAL_WIDTH) / 2
        x_end = x_right if net in POWER_NETS else max(x for (_, n), (x, *_) in straps.items() if n == net) + 0.5
        rect(top, MET2, x_left, y_bus - half, x_end, y_bus + half)
        label(top, MET2, net, x_left + 0.5, y_bus)
    for net in ("vrail", "vroff", "s"):
        label(top, MET2, net, array_box[0] + 0.5, ys_array[("top", net)])
    for (side, net), y_track in ys_array.items():
        if net in probed:
            label(top, MET2, net, spans[(side, net)][0] + 0.3, y_track)
    missing = set(probed) - {net for _, net in ys_array}
    if missing:
        raise SystemExit(f"probed nets not in the array: {sorted(missing)}")

    missing = port_set - {n for (_, n) in straps} - set(buses) - {"vrail", "vroff", "s"}
    if missing:
        raise SystemExit(f"ports not drawn: {sorted(missing)}")

    for cell in top.dependencies(True):
        library.add(cell)
    BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(BUILD / f"{top_name}.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top_name} {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
