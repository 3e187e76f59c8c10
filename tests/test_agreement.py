import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import agreement  # noqa: E402
from wrdata import BenchError  # noqa: E402


def test_largest_difference_over_the_rails():
    model = {1.65: -4.0, 1.80: -3.0, 1.95: -2.0}
    transistors = {1.65: -1.0, 1.80: -3.5, 1.95: -2.0}
    assert agreement.agreement(model, transistors) == pytest.approx(3.0)


def test_worst_in_either_order():
    model = {1.65: 1.0, 1.80: 0.0, 1.95: -1.0}
    transistors = {1.65: 1.5, 1.80: 0.0, 1.95: 1.0}
    assert agreement.agreement(model, transistors) == pytest.approx(2.0)
    assert agreement.agreement(transistors, model) == pytest.approx(2.0)


def test_errors_of_opposite_sign_add():
    assert agreement.agreement({1.80: 2.0}, {1.80: -2.0}) == pytest.approx(4.0)


def test_rails_must_match():
    with pytest.raises(BenchError):
        agreement.agreement({1.65: 0.0, 1.80: 0.0}, {1.65: 0.0})
    with pytest.raises(BenchError):
        agreement.agreement({}, {})


def test_deck_sets_its_rail_from_the_parameter():
    deck = open(os.path.join(os.path.dirname(agreement.__file__), "dc_track.sp")).read()
    assert agreement.RAIL_LINE.search(deck)
