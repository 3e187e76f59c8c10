"""Device-group shares of the eight-path variant's rail-referred noise, for its noise bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_post  # noqa: E402

RAW_NAME = "noise8_totals.raw"


def shares(values):
    """Rail-referred rms noise of each group, of OTA1's flicker and in all, in V."""
    result = noise_post.shares(values)
    if not any(device.startswith("r.xquant.") for device in noise_post.generator_totals(values)[1]):
        raise noise_post.PostError("the noise plot holds no resistor of the quantizer")
    result["total"] = values[noise_post.TOTAL]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = shares(noise_post.read_raw(os.path.join(folder, RAW_NAME)))
    except noise_post.PostError as error:
        print(f"noise8_post: {error}", file=sys.stderr)
        return 1
    for group, value in result.items():
        print(f"noise8_{group}_uv = {value * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
