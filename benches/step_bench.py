"""Step bench: a bit change's step into S on transistors and on the model, at the code of its own tuner deck.

Usage: python3 benches/step_bench.py [--paths 8]
"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import amplifier  # noqa: E402
import bank_code  # noqa: E402
import block_figures  # noqa: E402
import blocks  # noqa: E402
import decks  # noqa: E402
import kd1s  # noqa: E402
import model_bench  # noqa: E402
import ota1_branches  # noqa: E402
import step_post  # noqa: E402
from wrdata import BenchError  # noqa: E402

DECKS = ("step", "step_alone", "ota1_branches", "loop", "passives")
# each configuration's deck templates by the names that its run folder gives them, its paths and
# period, C1's units a code step, and the span over which a window's lag is read
CONFIGURATIONS = {
    4: {"templates": {"step": "step.sp", "ota1_branches": "ota1_branches.sp", "loop": "loop.sp",
                      "passives": "passives.sp"},
        "period": 5e-9, "c1_units": 4, "lag_window": step_post.LAG_WINDOW},
    8: {"templates": {"step": "step8.sp", "ota1_branches": "ota1_branches8.sp", "loop": "loop8.sp",
                      "passives": "passives8.sp"},
        "period": 2.5e-9, "c1_units": 2, "lag_window": step_post.LAG_WINDOW8},
}
PASSIVES = ["r2_kohm", "clead1_pf", "c1_pf", "r3_kohm", "r4_kohm", "clead2_pf", "c2_pf", "unit_kohm",
            "cmid1_ff", "cmid2_ff"]


def without_assist(path, name):
    """A copy of a written step deck without the assistant, beside it, named name.

    Its table keeps the assistant's column, filled with VCM, so that both decks read alike.
    """
    with open(path) as handle:
        statements = []
        for line in handle.read().splitlines():
            if line.startswith("+") and statements:
                statements[-1].append(line)
            else:
                statements.append([line])
    lines = []
    for statement in statements:
        words = " ".join(part.lstrip("+") for part in statement).split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in ("assist", "assist8"):
            continue
        if words and words[0].lower() == ".ic" and "xassist." in " ".join(words).lower():
            continue
        lines += [line.replace("wrdata step.txt", f"wrdata {name}.txt").replace("v(xassist.x)", "v(vcm)")
                  for line in statement]
    copy = os.path.join(os.path.dirname(path), f"{name}.sp")
    with open(copy, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return copy


def run_decks(folder, header, netlist, parameters, assisted, templates=CONFIGURATIONS[4]["templates"]):
    """The step decks with and without the assistant, and the branch, loop and passives decks, side by side.

    The loop and branch decks run without mismatch.  A netlist without the assistant
    gives both step decks without it.
    """
    nominal = decks.without_mismatch(folder, header)
    path = decks.write_deck(templates["step"], folder, "step", header, netlist, parameters=parameters)
    without_assist(path, "step_alone")
    if not assisted:
        without_assist(path, "step")
    decks.write_deck(templates["ota1_branches"], folder, "ota1_branches", nominal, netlist, parameters=parameters)
    decks.write_deck(templates["loop"], folder, "loop", nominal, netlist,
                     parameters=list(parameters) + [model_bench.CODE_ALONE])
    decks.write_deck(templates["passives"], folder, "passives", header, netlist, parameters=parameters)
    decks.finish_all([decks.start(folder, name) for name in DECKS])


def model_loop(folder, figures, code, assist, paths=kd1s.PATHS, period=kd1s.PERIOD, c1_units=4):
    """The model's loop at the step deck's network: both amplifiers fitted, OTA1 as its branches.

    Every far end loads S through the deck's Rf and lags as the deck measured.  Ra is
    built of Rf's units over 6 of its 7 lengths, and a line's lag goes with the square of
    its length, so the assistant's current lags x by (6/7)^2 of the paths' lag.
    """
    figures = dict(figures)
    figures.update(block_figures.read_printed(os.path.join(folder, "passives.log"), PASSIVES))
    figures.update(block_figures.read_printed(os.path.join(folder, "loop.log"), ["s_offset_mv"]))
    figures.update(model_bench.amplifier_figures(os.path.join(folder, "amplifiers.txt"), figures))
    figures.update(ota1_branches.figures(folder))
    assisted = assist is not None
    if assisted:
        figures.update(block_figures.assist_figures(figures, code, assist, c1_units))
        figures.update(model_bench.out1_figures(folder))
    figures = model_bench.printed(figures)
    lag = max(0.0, 1e-9 * figures["lag_ns"])
    rf = 1e3 * figures["path_kohm"]
    network = blocks.network_values(figures, lag, rf)
    if network["branches"] is None:
        raise BenchError("the branch sweep gave no branch figures")
    rf_error = rf / (kd1s.Loop.rf_units * network["unit"]) - 1
    base = kd1s.nominal(paths, period)
    return base.with_values(rf_error=np.full(paths, rf_error), lag=np.full(paths, lag), **network), figures


def model_figures(loop, changes, edges, stop):
    """S's peak and area on the model, its far ends and x stepped when and where the deck's moved."""
    time, deviation = kd1s.s_response(loop, changes["paths"], stop, assist_changes=changes["assist"])
    return step_post.edge_figures(time, deviation, edges)


def main(arguments=()):
    parser = argparse.ArgumentParser()
    parser.add_argument("--paths", type=int, choices=sorted(CONFIGURATIONS), default=kd1s.PATHS)
    options = parser.parse_args(list(arguments))
    configuration = CONFIGURATIONS[options.paths]
    paths = options.paths
    shown = set()

    def report(values):
        for name, value in values.items():
            if name not in shown:
                print(f"{name} = {value:.6g}", flush=True)
                shown.add(name)

    try:
        folder, header, netlist = decks.signoff_files()
        code = bank_code.bench_code()
        assist = block_figures.assist_block(netlist)
        run_decks(folder, header, netlist, bank_code.code_parameters(code), assist is not None,
                  configuration["templates"])
        results = {}
        for name, prefix in (("step", ""), ("step_alone", "alone_")):
            transistors, changes, edges = step_post.transistor_figures(folder, name, paths,
                                                                       configuration["lag_window"])
            report({f"{prefix}{figure}": value for figure, value in transistors.items()})
            report(step_post.summary(transistors, prefix))
            results[name] = (transistors, changes, edges)
        # the transistors' S stands on its own, but the model is driven by x's moves
        if assist is not None and not results["step"][1]["assist"]:
            raise BenchError("the assistant's x never swings between the references")
        transistors = results["step"][0]
        loop, figures = model_loop(folder, transistors, code, assist, paths, configuration["period"],
                                   configuration["c1_units"])
        report({name: figures[name] for name in ("ota1_direct_ms", "ota1_mirror_ms", "ota1_direct_clip_ua",
                                                  "ota1_mirror_clip_ua", "ota1_mirror_pole_mhz", "fit1_db",
                                                  "fit1_deg")})
        report({"assisted": float(assist is not None)})
        if assist is not None:
            report({name: figures[name] for name in ("assist_kohm", "assist_pf", "fitz1_db", "fitz1_deg")})
            report({"assist_lag_ns": 1e9 * loop.assist_lag})
        alone = results["step_alone"][0]
        unit = loop.rf_units * loop.unit
        for name, prefix, used in (("step", "", loop),
                                   ("step_alone", "alone_", loop.with_values(
                                       assist_ohm=0.0, assist_farad=0.0,
                                       rf_error=np.full(paths, 1e3 * alone["path_kohm"] / unit - 1),
                                       lag=np.full(paths, max(0.0, 1e-9 * alone["lag_ns"]))))):
            transistors, changes, edges = results[name]
            stop = max(until for _, until in edges.values())
            model = model_figures(used, changes, edges, stop)
            report({f"{prefix}model_{figure}": value for figure, value in model.items()})
            report(step_post.summary(model, f"{prefix}model_"))
            report({f"{prefix}{figure}": value for figure, value in step_post.errors(transistors, model).items()})
    except (BenchError, blocks.FigureError, amplifier.FitError, kd1s.ModelError, OSError) as error:
        print(f"step_bench: {error}", file=sys.stderr)
        # every row of a figure not printed fails
        return 0 if shown else 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
