"""Integer sinc-cubed decimator of the model, by direct convolution.

Word n is the weighted sum of the 3 (R - 1) + 1 samples up to sample R n + R - 1, with
the weights of three cascaded R-sample boxes (46 samples up to 16 n + 15 at the
default R of 16).  Samples before the first count as zero, which is what a decimator
cleared by its reset gives.
"""

import numpy as np

RATIO = 16
RATIOS = (8, 16, 32)
LENGTH = 3 * (RATIO - 1) + 1
WORD_BITS = 13
OUTPUT_BITS = 16


def checked_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise ValueError(f"a ratio must be a positive integer, not {ratio!r}")
    return int(ratio)


def word_bits(ratio=RATIO):
    """Bits that hold every word, from 0 to ratio cubed."""
    return (checked_ratio(ratio) ** 3).bit_length()


def weights(ratio=RATIO):
    """The 3 (ratio - 1) + 1 weights, oldest sample last, each the number of ways to split its lag over three boxes."""
    ratio = checked_ratio(ratio)
    taps = []
    for lag in range(3 * (ratio - 1) + 1):
        taps.append(sum(1 for first in range(ratio) for second in range(ratio)
                        if 0 <= lag - first - second < ratio))
    return np.array(taps, dtype=np.int64)


def words(bits, ratio=RATIO):
    """One word for every complete block of ratio samples."""
    samples = np.asarray(bits, dtype=np.int64)
    if samples.ndim != 1 or np.any((samples != 0) & (samples != 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    ratio = checked_ratio(ratio)
    taps = weights(ratio)
    result = []
    for last in range(ratio - 1, len(samples), ratio):
        total = 0
        for lag, weight in enumerate(taps):
            if last - lag >= 0:
                total += int(weight) * int(samples[last - lag])
        result.append(total)
    return np.array(result, dtype=np.int64)


def rail(word, ratio=RATIO):
    """Rail voltage that a word stands for."""
    return 1.30 + np.asarray(word) / checked_ratio(ratio) ** 3 * 1.00
