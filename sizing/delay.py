#!/usr/bin/env python3
"""Measure the transistor-level gates of sizing/delay.sp at three corners and write sizing/delay_*.txt."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "sizing" / "delay.sp"
WORK = ROOT / "build" / "delay"

CORNERS = [
    ("tt_1v80_27c", "tt", 1.80, 27),
    ("ss_1v71_0c", "ss", 1.71, 0),
    ("ff_1v89_100c", "ff", 1.89, 100),
]

# unit sizes in um, scaled by 1, 2, 4 and 8
UNIT = {"inv": (0.5, 1.0), "nand2": (1.0, 1.0), "nor2": (0.5, 2.0), "tg": (0.5, 1.0)}
SCALES = (1, 2, 4, 8)
LOADS = ("fo4", "10f", "40f")
RON_LEVELS = (0.3, 0.9, 1.5)
INVERTING = {"inv": True, "nand2": True, "nor2": True, "tg": False}


def gate_line(name, gate, a, y, wn, wp):
    sizes = f"wn={wn:g} wp={wp:g}"
    if gate == "inv":
        return f"x{name} {a} {y} vdd 0 inv {sizes}"
    if gate == "nand2":
        return f"x{name} {a} vdd {y} vdd 0 nand2 {sizes}"
    if gate == "nor2":
        return f"x{name} {a} 0 {y} vdd 0 nor2 {sizes}"
    return f"x{name} {a} {y} vdd 0 vdd 0 tg {sizes}"


def circuits():
    lines, cases = [], []
    for gate, (wn0, wp0) in UNIT.items():
        for scale in SCALES:
            wn, wp = wn0 * scale, wp0 * scale
            iwn, iwp = UNIT["inv"][0] * scale, UNIT["inv"][1] * scale
            load_gate = "inv" if gate == "tg" else gate
            lwn, lwp = (iwn, iwp) if gate == "tg" else (wn, wp)
            for load in LOADS:
                tag = f"{gate}_x{scale}_{load}"
                a, y = f"a_{tag}", f"y_{tag}"
                lines.append(f"* {tag}")
                lines.append(gate_line(f"pre_{tag}", "inv", "src", a, iwn, iwp))
                for k in range(3):
                    lines.append(gate_line(f"side{k}_{tag}", load_gate, a, f"s{k}_{tag}", lwn, lwp))
                lines.append(gate_line(f"dut_{tag}", gate, a, y, wn, wp))
                if load == "fo4":
                    for k in range(4):
                        lines.append(gate_line(f"ld{k}_{tag}", load_gate, y, f"l{k}_{tag}", lwn, lwp))
                else:
                    lines.append(f"c_{tag} {y} 0 {load}")
                # src rises at 1 ns, so a falls first
                first, second = ("rise", "fall") if INVERTING[gate] else ("fall", "rise")
                lines.append(f".meas tran d1_{tag} trig v({a}) val={{vdd/2}} fall=1 targ v({y}) val={{vdd/2}} {first}=1")
                lines.append(f".meas tran d2_{tag} trig v({a}) val={{vdd/2}} rise=1 targ v({y}) val={{vdd/2}} {second}=1")
                lines.append(f".meas tran tr_{tag} trig v({y}) val={{0.2*vdd}} rise=1 targ v({y}) val={{0.8*vdd}} rise=1")
                lines.append(f".meas tran tf_{tag} trig v({y}) val={{0.8*vdd}} fall=1 targ v({y}) val={{0.2*vdd}} fall=1")
                cases.append((gate, scale, wn, wp, load, tag, first))

            # input capacitance from the charge of a 1 ns ramp, output loaded by one copy
            tag = f"{gate}_x{scale}"
            lines.append(f"vc_{tag} c_{tag} 0 pwl(0 0 1n 0 2n {{vdd}})")
            if gate == "tg":
                lines.append(f"xcin_{tag} c_{tag} cy_{tag} vdd 0 vdd 0 tg wn={wn:g} wp={wp:g}")
                lines.append(f"ccin_{tag} cy_{tag} 0 1f")
            else:
                lines.append(gate_line(f"cin_{tag}", gate, f"c_{tag}", f"cy_{tag}", wn, wp))
                lines.append(gate_line(f"cinl_{tag}", gate, f"cy_{tag}", f"cz_{tag}", wn, wp))
            lines.append(f".meas tran q_{tag} integ i(vc_{tag}) from=0.9n to=3n")

        if gate == "tg":
            for scale in SCALES:
                for level in RON_LEVELS:
                    tag = f"ron_x{scale}_{int(level * 10)}"
                    wn, wp = wn0 * scale, wp0 * scale
                    lines.append(f"vra_{tag} ra_{tag} 0 {level}")
                    lines.append(f"vrb_{tag} rb_{tag} 0 {level + 0.01}")
                    lines.append(f"x{tag} ra_{tag} rb_{tag} vdd 0 vdd 0 tg wn={wn:g} wp={wp:g}")
                    lines.append(f".meas tran i_{tag} find i(vrb_{tag}) at=6n")
    return lines, cases


def run_corner(corner, lines):
    name, process, vdd, temp = corner
    deck = WORK / f"{name}.sp"
    body = BODY.read_text().splitlines()
    header = [
        f"* gate delays at {name}",
        f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".options savecurrents=0",
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
    ]
    text = header + body[1:-1] + lines + [".end"]
    deck.write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=WORK)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    if result.returncode != 0 or not values:
        sys.exit(f"ngspice failed at {name}, see {WORK / (name + '.log')}")
    return values


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    lines, cases = circuits()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip([c[0] for c in CORNERS], pool.map(lambda c: run_corner(c, lines), CORNERS)))

    title = "# generated by `python3 sizing/delay.py` from sizing/delay.sp; do not edit"
    note = ("# delays 50 % to 50 %, slews 20 % to 80 %, in ps; input edge from an inverter of the same"
            " scale loaded by four gates; nand2 switches the input nearest the output with the other high,"
            " nor2 likewise with the other low; tg passes an edge with its gates on and fo4 means four"
            " inverters of its scale; cin is the switching input's capacitance in fF")
    for gate in UNIT:
        rows = [title, note,
                f"{'corner':<14}{'size':>5}{'wn':>6}{'wp':>6}{'load':>6}{'tplh':>8}{'tphl':>8}{'trise':>8}{'tfall':>8}{'cin':>7}"]
        for corner, process, vdd, temp in CORNERS:
            values = results[corner]
            for g, scale, wn, wp, load, tag, first in cases:
                if g != gate:
                    continue
                try:
                    d1, d2 = values[f"d1_{tag}"], values[f"d2_{tag}"]
                    rise, fall = values[f"tr_{tag}"], values[f"tf_{tag}"]
                    charge = values[f"q_{gate}_x{scale}"]
                except KeyError as missing:
                    sys.exit(f"measure {missing} missing at {corner}")
                tplh, tphl = (d1, d2) if first == "rise" else (d2, d1)
                cin = abs(charge) / vdd * 1e15
                rows.append(f"{corner:<14}{'x' + str(scale):>5}{wn:6.2f}{wp:6.2f}{load:>6}"
                            f"{tplh * 1e12:8.1f}{tphl * 1e12:8.1f}{rise * 1e12:8.1f}{fall * 1e12:8.1f}{cin:7.2f}")
        if gate == "tg":
            rows.append("")
            rows.append("# on-resistance in ohm with both gates on, 10 mV across, at the signal level given")
            rows.append(f"{'corner':<14}{'size':>5}" + "".join(f"{'r_' + str(v):>9}" for v in RON_LEVELS))
            for corner, *_ in CORNERS:
                for scale in SCALES:
                    cells = []
                    for level in RON_LEVELS:
                        current = results[corner][f"i_ron_x{scale}_{int(level * 10)}"]
                        cells.append(f"{0.01 / abs(current):9.0f}")
                    rows.append(f"{corner:<14}{'x' + str(scale):>5}" + "".join(cells))
        (ROOT / "sizing" / f"delay_{gate}.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
