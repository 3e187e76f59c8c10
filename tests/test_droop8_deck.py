import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def joined_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def vectors(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def wrapper_ports():
    """Each core_logic8 port of the cosim wrapper with its bits of din or dout, most significant first."""
    with open(os.path.join(ROOT, "rtl", "core_logic8_cosim.sv")) as handle:
        text = handle.read()
    ports = {}
    for name, vector, high, low in re.findall(r"\.(\w+)\s*\((din|dout)\[(\d+)(?::(\d+))?\]\)", text):
        ports[name] = (vector, list(range(int(high), int(low or high) - 1, -1)))
    return ports


def test_droop8_deck_drives_every_core_logic8_pin_by_name():
    # d_cosim takes a vector's first element as its most significant bit, as in the four-path deck
    lines = joined_lines(os.path.join(ROOT, "benches", "droop8.sp"))
    bridge = next(line for line in lines if line.startswith("abits "))
    logic = next(line for line in lines if line.startswith("alogic "))
    analog_in, digital_in = vectors(bridge)
    digital_inputs, digital_outputs = vectors(logic)
    assert digital_inputs == digital_in
    ports = wrapper_ports()
    width = {"din": 16, "dout": 26}
    assert len(digital_in) == width["din"] and len(digital_outputs) == width["dout"]
    expected_in = {"clk50": ["clk50"], "rst_n": ["rst_n"], "cmp": ["cmp"], "cmpb": ["cmpb"],
                   "retime0": ["retime0"], "retime1": ["retime1"], "bits": [f"b{bit}" for bit in range(7, -1, -1)],
                   "ratio": ["ratio1", "ratio0"]}
    for port, nets in expected_in.items():
        vector, bits = ports[port]
        assert vector == "din"
        assert [analog_in[width["din"] - 1 - bit] for bit in bits] == nets, port
    expected_out = {"tuned": ["dtuned"], "code": [f"dcode{bit}" for bit in range(4, -1, -1)], "strobe": ["dstrobe"],
                    "charge": ["dcharge"], "reset": ["dreset"], "valid": ["dvalid"],
                    "word": [f"dw{bit}" for bit in range(15, -1, -1)]}
    for port, nets in expected_out.items():
        vector, bits = ports[port]
        assert vector == "dout"
        assert [digital_outputs[width["dout"] - 1 - bit] for bit in bits] == nets, port


def test_droop8_deck_divides_by_16_and_releases_reset_after_the_references():
    lines = joined_lines(os.path.join(ROOT, "benches", "droop8.sp"))
    assert "vratio1 ratio1 0 0" in lines and "vratio0 ratio0 0 0" in lines
    assert "vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})" in lines
    assert any(line.startswith(".model logic d_cosim") and "core_logic8_cosim.so" in line for line in lines)
