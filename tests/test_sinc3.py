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


@pytest.mark.parametrize("ratio, length, middle", [(8, 22, 48), (32, 94, 768)])
def test_weights_at_the_other_ratios(ratio, length, middle):
    weights = sinc3.weights(ratio)
    assert len(weights) == length
    assert weights.sum() == ratio ** 3
    assert list(weights[:5]) == [1, 3, 6, 10, 15]
    assert list(weights[length // 2 - 1:length // 2 + 1]) == [middle, middle] == [weights.max()] * 2
    assert np.array_equal(weights, weights[::-1])


@pytest.mark.parametrize("ratio", [8, 16, 32])
def test_words_at_each_ratio_agree_with_a_numpy_cascade(ratio):
    bits = np.random.default_rng(ratio).integers(0, 2, 40 * ratio + 3)
    box = np.ones(ratio, dtype=np.int64)
    full = np.convolve(np.convolve(np.convolve(bits, box), box), box)
    assert np.array_equal(sinc3.words(bits, ratio), full[ratio - 1:len(bits):ratio])


@pytest.mark.parametrize("ratio, bits", [(8, 10), (16, 13), (32, 16)])
def test_full_scale_fills_the_word_width(ratio, bits):
    words = sinc3.words(np.ones(4 * ratio, dtype=int), ratio)
    assert list(words[2:]) == [ratio ** 3] * 2
    assert sinc3.word_bits(ratio) == bits == int(words[-1]).bit_length()


def test_default_ratio_is_16():
    bits = np.random.default_rng(9).integers(0, 2, 160)
    assert np.array_equal(sinc3.words(bits), sinc3.words(bits, 16))
    assert sinc3.word_bits() == sinc3.WORD_BITS == 13
    assert len(sinc3.weights()) == sinc3.LENGTH


@pytest.mark.parametrize("ratio, word", [(8, 256), (16, 2048), (32, 16384)])
def test_half_scale_reads_1v80_at_each_ratio(ratio, word):
    assert sinc3.rail(word, ratio) == pytest.approx(1.80)
    assert sinc3.rail(word // 2, ratio) == pytest.approx(1.55)


@pytest.mark.parametrize("ratio", [0, -16, 2.5, "16", True, None])
def test_ratio_that_is_no_positive_integer_fails(ratio):
    with pytest.raises(ValueError):
        sinc3.words([0, 1, 1, 0], ratio)
    with pytest.raises(ValueError):
        sinc3.rail(100, ratio)
