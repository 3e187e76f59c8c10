import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_droop  # noqa: E402


def found_words(volts, start=1.0e-6, period=80e-9):
    """droop_post's word tuples, one word each period, at the given rail readings."""
    return [(start + index * period, round((volt - 1.30) * 4096), 1.70, 0) for index, volt in enumerate(volts)]


def test_first_word_that_stays_within_10_mv():
    # before the step, then 40 mV, 12 mV, 8 mV off and settled
    found = found_words([1.80, 1.74, 1.712, 1.708, 1.701, 1.699, 1.700])
    assert plot_droop.settled_word(found, 1.05e-6, 1.70) == pytest.approx(1.0e-6 + 3 * 80e-9)


def test_a_later_excursion_moves_the_settled_word():
    found = found_words([1.80, 1.705, 1.703, 1.715, 1.702, 1.700])
    assert plot_droop.settled_word(found, 1.05e-6, 1.70) == pytest.approx(1.0e-6 + 4 * 80e-9)
    # the same words read against a rail 20 mV higher never settle at the end
    with pytest.raises(plot_droop.droop.DroopError):
        plot_droop.settled_word(found, 1.05e-6, 1.72 + 0.02)


def test_no_word_after_the_step_fails():
    with pytest.raises(plot_droop.droop.DroopError):
        plot_droop.settled_word(found_words([1.80, 1.80]), 5e-6, 1.70)
