"""Tune bench: the tuner-only deck at one corner or mismatch sample, then the loop's products at its code."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import block_figures  # noqa: E402
import decks  # noqa: E402
from bank_code import code_parameters, run_tuner  # noqa: E402
from wrdata import BenchError  # noqa: E402

# decision search: the charge's lead in ns moves by at least LEAD_STEP_NS (about 5 mV at the
# replica's end) until the comparison turns, then halves until the two readings are RESOLUTION_MV apart
LEAD_STEP_NS = 0.25
RESOLUTION_MV = 0.1
DECISION_TRIALS = 20
DECISION_FIGURES = ["excess_mv", "tap_mv", "drift_mv", "resolve_ns", "swing_low_mv", "swing_high_mv", "above"]

# typical corner's products at code 13, without mismatch, from this bench's passives deck at tt_1v80_27c
TARGET_NS = {"rin_c1": 39.503, "r3_c2": 50.196, "r4_c2": 4.4997}

PRODUCTS = {"rin_c1": ("rin_kohm", "c1_pf"), "r3_c2": ("r3_kohm", "c2_pf"), "r4_c2": ("r4_kohm", "c2_pf")}


def run_decision(folder, header, netlist, code, lead_ns):
    """The decision deck's figures for one trial at code, with the charge started lead_ns early."""
    decks.write_deck("tune_decision.sp", folder, "tune_decision", header, netlist,
                           parameters=code_parameters(code) + [f".param lead = {lead_ns:.6f}"])
    return read_decision(decks.simulate(folder, "tune_decision"))


def read_decision(log):
    """Figures of one decision trial, above as +1, -1 or 0 when both outputs still agree."""
    figures = block_figures.read_printed(log, DECISION_FIGURES)
    if figures["above"] not in (1, 0, -1):
        raise BenchError(f"{log} prints above {figures['above']:g}, not +1, 0 or -1")
    return figures


def decision_error(trial, step_ns=LEAD_STEP_NS, resolution_mv=RESOLUTION_MV, limit=DECISION_TRIALS):
    """Replica less tap in mV at which the comparison turns, and the trials as (lead_ns, figures).

    trial(lead_ns) gives one trial's figures, excess_mv before the comparator's clock and above
    as +1, -1 or 0.  A comparator without error turns at 0 mV.  A trial with no decision while
    the search halves sits on the threshold, and its excess is the result.
    """
    trials = []

    def run(lead, halving=False):
        if len(trials) == limit:
            raise BenchError(f"the comparison did not settle on a threshold within {limit} trials")
        figures = trial(lead)
        trials.append((lead, figures))
        if figures["above"] == 0 and not halving:
            raise BenchError(f"no decision at a lead of {lead:g} ns")
        return figures

    # step away from the first reading until the decision turns, jumping to where the last two
    # readings put the tap and half a step beyond once they give a slope
    lead = 0.0
    first = run(lead)
    direction = -1 if first["above"] > 0 else 1
    near, far = (lead, first), None
    lead = direction * step_ns
    while far is None:
        figures = run(lead)
        if figures["above"] != first["above"]:
            far = (lead, figures)
            break
        slope = (figures["excess_mv"] - near[1]["excess_mv"]) / (lead - near[0])
        near = (lead, figures)
        jump = step_ns
        if slope > 0:
            jump = max(step_ns, abs(figures["excess_mv"]) / slope + step_ns / 2)
        lead += direction * jump

    # halve between the last reading of each side
    while abs(far[1]["excess_mv"] - near[1]["excess_mv"]) > resolution_mv:
        lead = (near[0] + far[0]) / 2
        figures = run(lead, halving=True)
        if figures["above"] == 0:
            return figures["excess_mv"], trials
        if figures["above"] == first["above"]:
            near = (lead, figures)
        else:
            far = (lead, figures)
    return (near[1]["excess_mv"] + far[1]["excess_mv"]) / 2, trials


def measure_decision(folder, header, netlist, code):
    """The decision error at code and the lead-free trial's figures, each trial in folder/decision/N."""
    count = []

    def trial(lead):
        trial_folder = os.path.join(folder, "decision", str(len(count)))
        os.makedirs(trial_folder, exist_ok=True)
        count.append(lead)
        return run_decision(trial_folder, header, netlist, code, lead)

    error_mv, trials = decision_error(trial)
    first = trials[0][1]
    return {"decision_error_mv": error_mv, "decision_trials": len(trials), "tap_mv": first["tap_mv"],
            "drift_mv": first["drift_mv"],
            "resolve_ns": first["resolve_ns"], "swing_low_mv": first["swing_low_mv"],
            "swing_high_mv": first["swing_high_mv"]}


def measure_products(folder, header, netlist, code):
    """Rin C1, R3 C2 and R4 C2 in ns at code, from the passives deck of the loop's own cells run in folder."""
    decks.write_deck("passives.sp", folder, "passives", header, netlist, parameters=code_parameters(code))
    log = decks.simulate(folder, "passives")
    return products_from(block_figures.read_printed(log, ["rin_kohm", "r3_kohm", "r4_kohm", "c1_pf", "c2_pf"]))


def products_from(values):
    return {name: values[resistor] * values[capacitor] for name, (resistor, capacitor) in PRODUCTS.items()}


def residuals(products, targets=TARGET_NS):
    """Each product's residual against its target in %, and the worst magnitude as residual_pct."""
    result = {}
    for name in PRODUCTS:
        if name not in products:
            raise BenchError(f"no {name} product")
        if not products[name] > 0:
            raise BenchError(f"{name} product is {products[name]!r}")
        result[f"residual_{name}_pct"] = 100 * (products[name] / targets[name] - 1)
    result["residual_pct"] = max(abs(value) for value in result.values())
    return result


def main():
    try:
        folder, header, netlist = decks.signoff_files()
        code, tuned_ns = run_tuner(folder, header, netlist)
        decision = measure_decision(folder, header, netlist, code)
        products = measure_products(folder, header, netlist, code)
        print(f"code = {code}")
        print(f"tuned_ns = {tuned_ns:.6g}")
        for name, value in decision.items():
            print(f"{name} = {value:.6g}")
        for name, value in products.items():
            print(f"{name}_ns = {value:.6g}")
        for name, value in residuals(products).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
