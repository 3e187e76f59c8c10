"""Reference and hold gates of the quantizer's feedback paths, found by their terminals."""

import re

from wrdata import BenchError

PATHS = 4
TOP = "quantizer"
INSTANCE = "xquant"
KINDS = ("vrefp", "vrefn", "hold")
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GATES_FILE = "gates.txt"


def statements(text):
    """Lines of a netlist with continuations joined, comments dropped and in lower case."""
    joined = []
    for raw in text.lower().splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line).split() for line in joined]


def nodes_and_name(tokens):
    """An instance's nodes and its subcircuit or model name, the last token before any parameter."""
    plain = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(plain) < 2:
        raise BenchError(f"instance {tokens[0]} has no nodes")
    return plain[:-1], plain[-1]


def read_subcircuits(text):
    """Ports and instances of every .subckt in a netlist."""
    cells = {}
    current = None
    for tokens in statements(text):
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise BenchError(f".subckt {tokens[1]} opens inside {current}")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            cells[current] = {"ports": ports, "instances": []}
        elif head == ".ends":
            if current is None:
                raise BenchError(".ends without a .subckt")
            current = None
        elif current is not None and head.startswith("x"):
            nodes, name = nodes_and_name(tokens)
            cells[current]["instances"].append((head, nodes, name))
    if current is not None:
        raise BenchError(f".subckt {current} is never closed")
    return cells


def devices(cells, cell, nets, path):
    """Every MOSFET under cell, as (instance path, model, drain, source), nets in the top's names."""
    found = []
    for name, nodes, target in cells[cell]["instances"]:
        mapped = [nets.get(node, "/".join(path + [node])) for node in nodes]
        if target in cells:
            ports = cells[target]["ports"]
            if len(ports) != len(nodes):
                raise BenchError(f"{'.'.join(path + [name])} gives {target} {len(nodes)} nodes, not {len(ports)}")
            found += devices(cells, target, dict(zip(ports, mapped)), path + [name])
        elif FET.match(target):
            if len(nodes) != 4:
                raise BenchError(f"{'.'.join(path + [name])} has {len(nodes)} terminals, not 4")
            found.append((path + [name], target, mapped[0], mapped[2]))
    return found


def find_gates(text, top=TOP, paths=PATHS):
    """Fingers of each path's VREFP, VREFN and hold gates, keyed by (kind, path).

    A finger is any MOSFET whose drain and source are the gate's two nets, in either
    order, at any depth below the top cell, so that names and hierarchy don't matter.
    """
    cells = read_subcircuits(text)
    if top not in cells:
        raise BenchError(f"the netlist has no .subckt {top}")
    nets = {port: port for port in cells[top]["ports"]}
    ends = {}
    for path in range(paths):
        far = f"far{path}"
        ends[frozenset((f"vrefp{path}", far))] = ("vrefp", path)
        ends[frozenset((f"vrefn{path}", far))] = ("vrefn", path)
        ends[frozenset(("vcm", far))] = ("hold", path)
    gates = {(kind, path): [] for path in range(paths) for kind in KINDS}
    for path, model, drain, source in devices(cells, top, nets, []):
        key = ends.get(frozenset((drain, source)))
        if key:
            gates[key].append((tuple(path), model))
    empty = [f"{kind} gate of path {path}" for (kind, path), fingers in gates.items() if not fingers]
    if empty:
        raise BenchError(f"no device found for the {', '.join(empty)}")
    return gates


def find_gates_in(path, top=TOP, paths=PATHS):
    with open(path) as handle:
        return find_gates(handle.read(), top, paths)


def vector(finger, instance=INSTANCE):
    """The channel-current vector of one finger, inside the kit's device wrapper."""
    path, model = finger
    return f"@m.{instance}.{'.'.join(path)}.m{model}[id]"


def deck_lines(gates, per_line=6):
    """Lines before run and before .endc that write each gate's channel current, its fingers' magnitudes summed.

    ngspice stops at a finger that has no vector, so the gates file is then never written.
    """
    saves = []
    sums = []
    for (kind, path), fingers in sorted(gates.items()):
        vectors = [vector(finger) for finger in fingers]
        saves += [" ".join(vectors[index:index + per_line]) for index in range(0, len(vectors), per_line)]
        sums.append(f"let gate_{kind}{path} = " + " + ".join(f"abs({name})" for name in vectors))
    names = " ".join(f"gate_{kind}{path}" for kind, path in sorted(gates))
    return [f"save {line}" for line in saves], sums + [f"wrdata {GATES_FILE} {names}"]


def columns(paths=PATHS):
    """Column names of the gates file, in the order that deck_lines writes them."""
    return [f"{kind}{path}" for kind, path in sorted((kind, path) for kind in KINDS for path in range(paths))]
