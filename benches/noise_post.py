"""Device-group shares of the rail-referred noise, for the noise bench."""

import math
import os
import re
import sys

RAW_NAME = "noise_totals.raw"
TOTAL = "inoise_total"

# first match wins; paths are those of benches/noise.sp
GROUPS = [
    ("ota1_input_pair", r"^m\.xota1\.xmi[ab]\."),
    ("ota1_current_sources", r"^m\.xota1\.xm(t|sa|sb|sna|snb)\."),
    ("ota1_cascodes", r"^m\.xota1\.xm(pca|pcb|nca|ncb)\."),
    ("ota1_bias", r"^[a-z]\.xota1\."),
    ("rin_roff_rf", r"^r\.xquant\."),
    ("switches", r"^[a-z]\.xquant\."),
    ("r2", r"^[a-z]\.xnet1\."),
    ("integrator2", r"^[a-z]\.(xota2|xnet2)\."),
    ("bias", r"^[a-z]\.xbias\."),
    ("bench_dc_paths", r"^r\.xrdc[12]\."),
    ("sources", r"."),
]

MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RES_PARTS = ("_1overf", "_thermal")
MATCH_TOLERANCE = 0.02


class PostError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    if not os.path.exists(path):
        raise PostError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise PostError(f"{path} is not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise PostError(f"{path} has a garbled variable line: {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise PostError(f"{path} has a garbled value line: {line!r}") from error
    if len(numbers) != count:
        raise PostError(f"{path} has {len(numbers)} values for {count} variables")
    if not all(math.isfinite(number) for number in numbers):
        raise PostError(f"{path} holds a value that is not a number")
    return dict(zip(names, numbers))


def generator_totals(values):
    """Rail-referred total of each device, without its partial sources."""
    if TOTAL not in values:
        raise PostError(f"no {TOTAL} in the noise plot")
    devices = {}
    flicker = {}
    for name, value in values.items():
        if not name.startswith(TOTAL) or name == TOTAL:
            continue
        device = name[len(TOTAL) + 1:]
        if device.startswith("m."):
            head, _, part = device.rpartition(".")
            if part in MOS_PARTS:
                if part == "1overf":
                    flicker[head] = value
                continue
        elif device.endswith(RES_PARTS):
            if device.endswith("_1overf"):
                flicker[device[:-len("_1overf")]] = value
            continue
        elif not device.startswith("r."):
            # top-level resistors are named inoise_total_rNAME
            device = "r." + device[1:]
        devices[device] = value
    if not devices:
        raise PostError("the noise plot holds no device totals")
    return values[TOTAL], devices, flicker


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    raise PostError(f"no group for {device}")


def shares(values):
    """Rail-referred rms noise of each group, and of OTA1's flicker, in V."""
    total, devices, flicker = generator_totals(values)
    power = {group: 0.0 for group, _ in GROUPS}
    for device, value in devices.items():
        power[group_of(device)] += value ** 2
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > MATCH_TOLERANCE * total:
        raise PostError(f"groups add up to {summed:.4g} V, the plot says {total:.4g} V")
    result = {group: math.sqrt(value) for group, value in power.items()}
    result["ota1_flicker"] = math.sqrt(sum(value ** 2 for device, value in flicker.items()
                                           if device.startswith("m.xota1.")))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = shares(read_raw(os.path.join(folder, RAW_NAME)))
    except PostError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for group, value in result.items():
        print(f"noise_{group}_uv = {value * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
