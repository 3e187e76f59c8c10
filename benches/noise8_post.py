"""Device-group shares of the eight-path front end's rail-referred noise, for both far-end schemes."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_post  # noqa: E402

SCHEMES = ("held", "dump")
# the noise deck's groups, with both copies of the quantizer
GROUPS = [(group, pattern.replace(r"xquant\.", r"xquant[01]\.")) for group, pattern in noise_post.GROUPS]


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    raise noise_post.PostError(f"no group for {device}")


def shares(values):
    """Rail-referred rms noise of each group, and of OTA1's flicker, in V."""
    total, devices, flicker = noise_post.generator_totals(values)
    power = {group: 0.0 for group, _ in GROUPS}
    for device, value in devices.items():
        power[group_of(device)] += value ** 2
    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > noise_post.MATCH_TOLERANCE * total:
        raise noise_post.PostError(f"groups add up to {summed:.4g} V, the plot says {total:.4g} V")
    if not any(device.startswith("r.xquant1.") for device in devices):
        raise noise_post.PostError("the noise plot holds no resistor of the second quantizer")
    result = {group: math.sqrt(value) for group, value in power.items()}
    result["ota1_flicker"] = math.sqrt(sum(value ** 2 for device, value in flicker.items()
                                           if device.startswith("m.xota1.")))
    result["total"] = total
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = {scheme: shares(noise_post.read_raw(os.path.join(folder, f"noise8_{scheme}.raw")))
                   for scheme in SCHEMES}
    except noise_post.PostError as error:
        print(f"noise8_post: {error}", file=sys.stderr)
        return 1
    for scheme, result in results.items():
        for group, value in result.items():
            print(f"noise8_{scheme}_{group}_uv = {value * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
