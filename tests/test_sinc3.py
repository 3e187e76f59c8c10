import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import sinc3  # noqa: E402


def test_weights_are_the_triple_box():
    weights = sinc3.weights()
    assert len(weights) == 46
    assert weights.sum() == 4096
    assert list(weights[:5]) == [1, 3, 6, 10, 15]
    assert list(weights[22:24]) == [192, 192]
    assert np.array_equal(weights, weights[::-1])


def test_all_ones_reach_full_scale_after_three_words():
    assert list(sinc3.words(np.ones(64, dtype=int))) == [816, 3536, 4096, 4096]


def test_half_ones_read_2048():
    assert list(sinc3.words(np.tile([1, 0], 64))[3:]) == [2048] * 5


def test_first_sample_is_the_oldest():
    # a one at sample 15 is the newest of the first word and the 17th of the second
    bits = np.zeros(48, dtype=int)
    bits[15] = 1
    assert list(sinc3.words(bits)) == [1, 150, 105]


def test_words_agree_with_a_numpy_cascade():
    bits = np.random.default_rng(5).integers(0, 2, 800)
    box = np.ones(16, dtype=np.int64)
    full = np.convolve(np.convolve(np.convolve(bits, box), box), box)
    assert np.array_equal(sinc3.words(bits), full[15:len(bits):16])


def test_partial_block_gives_no_word():
    assert len(sinc3.words(np.ones(47, dtype=int))) == 2


def test_bits_other_than_zero_and_one_fail():
    with pytest.raises(ValueError):
        sinc3.words([0, 1, 2, 1])


def test_word_reads_as_rail():
    assert sinc3.rail(2048) == pytest.approx(1.80)
    assert sinc3.rail(4096) == pytest.approx(2.30)
