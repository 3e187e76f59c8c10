"""SQNR, third harmonic and half-band noise of the tone deck's bits, by the procedure that the model's tone records follow."""

import os
import sys

import numpy as np

import bitmean
from block_figures import read_printed
from wrdata import BenchError, read_wrdata

PERIOD = 5e-9
OSR = 64
SIGNAL_BINS = (0, 1, 2)
# a tone on bin 1 under a Hann window puts a quarter of bin 1's power into bin 2
SIDE_SHARE = (0.15, 0.35)
TONE_FIGURES = ["record_samples", "tone_frequency_hz", "tone_phase_deg"]


def hann(length):
    """Periodic Hann window, which keeps a tone on a whole bin inside its bin and the two beside it."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def band_edge(length, osr=OSR):
    edge = length // (2 * osr)
    if edge <= SIGNAL_BINS[-1]:
        raise BenchError(f"a record of {length} samples has no noise bin below its band edge at OSR {osr}")
    return edge


def spectrum(record, osr=OSR):
    """Hann power spectrum of a record holding one tone cycle, up to the band edge of the OSR.

    The tone must sit on bin 1, so bin 1 is the band's largest and bin 2 holds a quarter of
    its power.
    """
    data = np.asarray(record, dtype=float)
    if data.ndim != 1 or not np.all(np.isfinite(data)):
        raise BenchError("the record is not one row of numbers")
    edge = band_edge(len(data), osr)
    power = np.abs(np.fft.rfft((data - data.mean()) * hann(len(data)))) ** 2
    largest = int(np.argmax(power[1:edge + 1])) + 1
    if largest != 1:
        raise BenchError(f"the record's largest bin in its band is {largest}, not the tone's bin 1")
    share = power[2] / power[1]
    if not SIDE_SHARE[0] < share < SIDE_SHARE[1]:
        raise BenchError(f"bin 2 holds {share:.3f} of bin 1's power, so the tone is not on bin 1 "
                         f"under a Hann window")
    return power[:edge + 1]


def signal_power(power):
    # at bin 1 the tone's negative-frequency image falls into bin 0 as well, and the two add there
    # by the tone's phase (0 to 2.5 dB on the signal), so bin 0 is taken as bin 2's mirror
    return power[1] + 2 * power[2]


def halves(edge):
    """The noise bins of the band's lower and upper half, 3 to 9 and 10 to 16 for 2048 samples."""
    middle = edge // 2 + 1
    return range(SIGNAL_BINS[-1] + 1, middle + 1), range(middle + 1, edge + 1)


def sndr_db(record, osr=OSR):
    """SNDR of a record holding one tone cycle: mean removed, Hann window, signal in bins 0 to 2,
    noise in bins 3 to the band edge of the OSR."""
    return spectrum_sndr_db(spectrum(record, osr))


def spectrum_sndr_db(power):
    noise = power[SIGNAL_BINS[-1] + 1:].sum()
    if not noise > 0:
        raise BenchError("the record has no noise in its band")
    return float(10 * np.log10(signal_power(power) / noise))


def tone_figures(record, osr=OSR):
    """SNDR, the third harmonic (bin 3) against the tone's bin 1, and each half band's noise
    against the signal, all in dB."""
    power = spectrum(record, osr)
    signal = signal_power(power)
    low, high = halves(len(power) - 1)
    figures = {"sndr_db": spectrum_sndr_db(power), "hd3_dbc": float(10 * np.log10(power[3] / power[1]))}
    for name, bins in (("noise_low_dbc", low), ("noise_high_dbc", high)):
        figures[name] = float(10 * np.log10(power[list(bins)].sum() / signal))
    return figures


def with_noise_db(sqnr, noise_uv, samples, amplitude=0.200, osr=OSR):
    """SQNR of a noiseless record with the in-band rail noise added in power, the record's noise
    bins taking their share of the band as the model's white rail noise does."""
    edge = band_edge(samples, osr)
    share = (edge - SIGNAL_BINS[-1]) / edge
    noise = share * (1e-6 * noise_uv) ** 2 / (0.5 * amplitude ** 2)
    return float(-10 * np.log10(10 ** (-sqnr / 10) + noise))


def read_tone(folder, period=PERIOD, osr=OSR):
    """Record length, tone frequency and phase that the deck wrote; the tone must sit on bin 1."""
    printed = read_printed(os.path.join(folder, "tone.txt"), TONE_FIGURES)
    samples = printed["record_samples"]
    if samples != int(samples) or samples < 2 * osr:
        raise BenchError(f"tone.txt gives a record of {samples:g} samples")
    cycles = printed["tone_frequency_hz"] * samples * period
    # ngspice passes the frequency on in six digits, 195312 Hz for a record of 1024 samples
    if abs(cycles - 1) > 1e-5:
        raise BenchError(f"the deck's tone makes {cycles:.4f} cycles in its record, not one")
    return int(samples), printed["tone_frequency_hz"], printed["tone_phase_deg"]


def transistor_record(folder, samples, paths=4):
    """The deck's bits in sampling order, exactly samples of them."""
    columns = read_wrdata(os.path.join(folder, "bits.txt"), bitmean.columns_for(paths))
    bits = bitmean.bit_sequence(columns, paths)
    # the rows run from the record's start to its stop time, both included
    if len(bits) not in (samples, samples + 1):
        raise BenchError(f"bits.txt holds {len(bits)} samples, not the record's {samples}")
    return bits[:samples]


def main(paths=4, period=PERIOD, osr=OSR):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        samples, frequency, phase = read_tone(folder, period, osr)
        figures = tone_figures(transistor_record(folder, samples, paths), osr)
    except BenchError as error:
        print(f"tone_post: {error}", file=sys.stderr)
        return 1
    print(f"record_samples = {samples}")
    print(f"tone_khz = {frequency * 1e-3:.4f}")
    print(f"tone_phase_deg = {phase:.2f}")
    # ngspice's devices are silent in a transient, so the transistors' record holds no noise
    print(f"sqnr_db = {figures['sndr_db']:.3f}")
    for name in ("hd3_dbc", "noise_low_dbc", "noise_high_dbc"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
