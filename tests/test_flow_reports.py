import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(ROOT, "benches", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_route_report_with_three_violations_counts_three():
    assert flow.route_drc_violations(case("flow_route_drc_three.rpt"), case("flow_route_three.log")) == 3


def test_empty_route_report_of_a_clean_route_counts_none():
    assert flow.route_drc_violations("", case("flow_route_clean.log")) == 0


def test_route_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations(case("flow_route_drc_three.rpt"), case("flow_route_clean.log"))
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations("", case("flow_route_three.log"))


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations(case("flow_route_drc_garbled.rpt"), case("flow_route_three.log"))


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations("", case("flow_route_unfinished.log"))


def test_antenna_count_is_the_nets():
    assert flow.antenna_violations(case("flow_sta_known.log")) == 2
    assert flow.antenna_violations(case("flow_sta_swapped.log")) == 0


def test_missing_antenna_check_fails():
    text = "\n".join(line for line in case("flow_sta_known.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


def test_known_slacks_and_their_corners():
    worst = flow.worst_slacks(flow.slack_values(case("flow_sta_known.log"), ""))
    assert worst["setup"] == (pytest.approx(0.1730), "slow")
    assert worst["hold"] == (pytest.approx(0.1840), "fast")


def test_worst_is_found_at_either_corner_and_keeps_its_sign():
    worst = flow.worst_slacks(flow.slack_values(case("flow_sta_swapped.log"), ""))
    assert worst["setup"] == (pytest.approx(-0.0500), "fast")
    assert worst["hold"] == (pytest.approx(-0.0200), "slow")


def test_input_slacks_are_read_apart():
    values = flow.slack_values(case("flow_sta_known.log"), "input_")
    assert values[("setup", "slow")] == pytest.approx(0.2110)
    assert values[("hold", "fast")] == pytest.approx(0.6422)


def test_comparator_slacks_are_read_apart_from_the_bits():
    values = flow.slack_values(case("flow_sta_known.log"), "comparator_")
    assert values[("setup", "slow")] == pytest.approx(7.9310)
    assert values[("hold", "slow")] == pytest.approx(0.8820)
    assert values[("hold", "fast")] == pytest.approx(0.7561)
    assert flow.slack_values(case("flow_sta_known.log"), "input_")[("hold", "slow")] == pytest.approx(0.3416)


def test_missing_comparator_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slack_values(case("flow_sta_swapped.log"), "comparator_")


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.slack_values(case("flow_sta_no_fast.log"), "")


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.slack_values(case("flow_sta_unconstrained.log"), "")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slack_values(case("flow_sta_garbled.log"), "")


def test_slack_printed_twice_fails():
    text = case("flow_sta_known.log") + "setup_slack_slow_ns = 0.5000\n"
    with pytest.raises(flow.FlowError):
        flow.slack_values(text, "")


def test_ratio_register_slacks_are_read_apart():
    values = flow.slack_values(case("flow_sta_ratio.log"), "ratio_")
    assert values[("setup", "slow")] == pytest.approx(15.5421)
    assert values[("hold", "slow")] == pytest.approx(1.4373)
    assert values[("hold", "fast")] == pytest.approx(0.4003)
    assert flow.worst_slacks(values)["hold"] == (pytest.approx(0.4003), "fast")
    assert flow.slack_values(case("flow_sta_ratio.log"), "input_")[("setup", "slow")] == pytest.approx(0.0982)


def test_missing_ratio_register_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slack_values(case("flow_sta_known.log"), "ratio_")


def test_ratio_ports_on_their_false_path_pass():
    flow.ratio_false_path(case("flow_sta_ratio.log"))


@pytest.mark.parametrize("lines", ["ratio_port_paths = 4\n", "", "ratio_port_paths = 0\nratio_port_paths = 0\n",
                                   "ratio_port_paths = none\n", "ratio_port_paths = -1\n"])
def test_timed_missing_repeated_or_garbled_ratio_port_paths_fail(lines):
    text = "\n".join(line for line in case("flow_sta_ratio.log").splitlines() if "ratio_port_paths" not in line)
    with pytest.raises(flow.FlowError):
        flow.ratio_false_path(text + "\n" + lines)


def test_design_picks_its_own_configuration():
    assert flow.CONFIGS[flow.arguments(["folder"]).design] == os.path.join(ROOT, "flow", "config.mk")
    assert flow.CONFIGS[flow.arguments(["--design", "core_logic8", "folder"]).design] == \
        os.path.join(ROOT, "flow", "config8.mk")


def test_unknown_design_is_refused():
    with pytest.raises(SystemExit):
        flow.arguments(["--design", "core_logic4", "folder"])


def config_values(name):
    values = {}
    with open(os.path.join(ROOT, "flow", name)) as handle:
        for line in handle:
            key, equals, value = line.removeprefix("export ").partition(" = ")
            if equals:
                values[key.strip()] = value.strip()
    return values


def test_variant_configuration_names_its_top_and_its_constraints():
    values = config_values("config8.mk")
    assert values["DESIGN_NAME"] == "core_logic8"
    assert values["SDC_FILE"] == "$(DESIGN_DIR)/core_logic8.sdc"
    assert "$(DESIGN_DIR)/../rtl/core_logic8.sv" in values["VERILOG_FILES"].split()
    # every other setting as on the four-path top, so that both flows are timed alike
    four = config_values("config.mk")
    assert {key: value for key, value in values.items() if key not in ("DESIGN_NAME", "SDC_FILE", "VERILOG_FILES")} \
        == {key: value for key, value in four.items() if key not in ("DESIGN_NAME", "SDC_FILE", "VERILOG_FILES")}


def test_variant_strobes_rise_at_their_states_after_clk50():
    # state k starts 2.5 k ns into the frame; clk50 rises at state 3, retime0 at state 5 and
    # retime1 at state 1 of the next frame
    clocks = {}
    with open(os.path.join(ROOT, "flow", "core_logic8.sdc")) as handle:
        for line in handle:
            words = line.replace("{", " ").replace("}", " ").split()
            if words[:1] == ["create_clock"]:
                name = words[words.index("-name") + 1]
                start = float(words[words.index("-waveform") + 1])
                period = float(words[words.index("-period") + 1])
                clocks[name] = (start, period)
    assert set(clocks) == {"clk50", "retime0", "retime1"}
    assert all(period == 20.0 for _, period in clocks.values())
    state = {"clk50": 3, "retime0": 5, "retime1": 8 + 1}
    for name, (start, _) in clocks.items():
        assert start - clocks["clk50"][0] == 2.5 * (state[name] - state["clk50"])
