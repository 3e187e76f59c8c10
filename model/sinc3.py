"""Integer sinc-cubed decimator of the model, by direct convolution.

Word n is the weighted sum of the 46 samples up to sample 16 n + 15, with the
weights of three cascaded 16-sample boxes.  Samples before the first count as
zero, which is what a decimator cleared by its reset gives.
"""

import numpy as np

RATIO = 16
LENGTH = 3 * (RATIO - 1) + 1
WORD_BITS = 13


def weights():
    """The 46 weights, oldest sample last, each the number of ways to split its lag over three boxes."""
    taps = []
    for lag in range(LENGTH):
        taps.append(sum(1 for first in range(RATIO) for second in range(RATIO)
                        if 0 <= lag - first - second < RATIO))
    return np.array(taps, dtype=np.int64)


def words(bits):
    """One word for every complete block of 16 samples."""
    samples = np.asarray(bits, dtype=np.int64)
    if samples.ndim != 1 or np.any((samples != 0) & (samples != 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    taps = weights()
    result = []
    for last in range(RATIO - 1, len(samples), RATIO):
        total = 0
        for lag, weight in enumerate(taps):
            if last - lag >= 0:
                total += int(weight) * int(samples[last - lag])
        result.append(total)
    return np.array(result, dtype=np.int64)


def rail(word):
    """Rail voltage that a word stands for."""
    return 1.30 + np.asarray(word) / 4096 * 1.00
