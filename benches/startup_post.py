"""Reference-pin currents and bit settling time, for the start-up bench."""

import os
import sys

import numpy as np

from wrdata import BenchError, read_wrdata

OFFSET = 1.30
FULL_SCALE = 1.00
# a settled loop's sliding mean still peaks near 21 mV off the rail at tt, so 30 mV marks the end
# of start-up and not the word noise
TOLERANCE = 0.030
BOX = 16
# the source currents ring from one time point to the next under the trapezoidal rule
PEAK = 1e-9
AVERAGE = 20e-9
REFERENCES = ["vrefp", "vrefn", "vcm"]
PINS = ["vdda"] + REFERENCES + [f"{pin}_src" for pin in REFERENCES]
COLUMNS = ["ck0", "ck1", "ck2", "ck3", "b0", "b1", "b2", "b3", "vrail", "vdda"]


def references_up(columns):
    """First time after which every reference source stays within 1 % of its last value."""
    time = columns["time"]
    late = np.ones(len(time), dtype=bool)
    for pin in REFERENCES:
        source = columns[f"{pin}_src"]
        late &= np.abs(source - source[-1]) <= 0.01 * abs(source[-1])
    if not late[-1] or np.all(late):
        raise BenchError("the reference sources do not ramp up during the run")
    return float(time[len(late) - int(np.argmin(late[::-1]))])


def moving_mean(time, current, span):
    """Mean current over the span that ends at each time point (zero charge before the start)."""
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    earlier = np.interp(time - span, time, charge, left=0.0)
    return (charge - earlier) / span


def pin_currents(columns):
    """{figure: value in A}: each reference pin's 1 ns peak over the run, and its 1 ns peak
    and largest 20 ns mean before the references are up."""
    time = columns["time"]
    powering = time < references_up(columns)
    found = {}
    for pin in REFERENCES:
        peak = np.abs(moving_mean(time, columns[pin], PEAK))
        mean = np.abs(moving_mean(time, columns[pin], AVERAGE))
        found[f"{pin}_peak"] = float(np.max(peak))
        found[f"{pin}_powerup_peak"] = float(np.max(peak[powering]))
        found[f"{pin}_powerup_mean"] = float(np.max(mean[powering]))
    return found


def samples(columns):
    """Bit of the path whose clock is high, NaN where not exactly one clock is high."""
    half = columns["vdda"] / 2
    clocks = np.stack([columns[f"ck{k}"] > half for k in range(4)], axis=1)
    bits = np.stack([columns[f"b{k}"] > half for k in range(4)], axis=1)
    path = np.argmax(clocks, axis=1)
    value = bits[np.arange(len(path)), path].astype(float)
    value[clocks.sum(axis=1) != 1] = np.nan
    return value


def sinc3_weights():
    box = np.ones(BOX)
    weights = np.convolve(np.convolve(box, box), box)
    return weights / weights.sum()


def settle_time(columns):
    """Time of the last sample of the first good mean after which no mean misses."""
    bits = samples(columns)
    weights = sinc3_weights()
    if len(bits) < 2 * len(weights):
        raise BenchError(f"{len(bits)} samples are too few to judge settling")
    means = np.convolve(np.nan_to_num(bits, nan=0.5), weights[::-1], mode="valid")
    known = np.convolve(np.isnan(bits).astype(float), np.ones(len(weights)), mode="valid") == 0
    ends = np.arange(len(weights) - 1, len(bits))
    rail = columns["vrail"][ends]
    good = known & (np.abs(OFFSET + FULL_SCALE * means - rail) <= TOLERANCE)
    if not good[-1]:
        raise BenchError("the bits have not settled by the end of the run")
    first = len(good) - int(np.argmin(good[::-1])) if not np.all(good) else 0
    return float(columns["time"][ends[first]])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        pins = read_wrdata(os.path.join(folder, "pins.txt"), PINS, least_rows=2)
        currents = pin_currents(pins)
        powered = references_up(pins)
        settled = settle_time(read_wrdata(os.path.join(folder, "bits.txt"), COLUMNS))
    except BenchError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for name, value in currents.items():
        print(f"{name}_ua = {value * 1e6:.3f}")
    for kind in ("peak", "powerup_peak", "powerup_mean"):
        print(f"ref_{kind}_ua = {max(currents[f'{pin}_{kind}'] for pin in REFERENCES) * 1e6:.3f}")
    print(f"refs_up_ns = {powered * 1e9:.1f}")
    print(f"settle_ns = {settled * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
