import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import quantizer  # noqa: E402

# mean square offset of each array, in slots squared, as its table's comment states
SECOND_MOMENT = {4: 130, 8: 430}


@pytest.mark.parametrize("paths", sorted(quantizer.ARRAYS))
def test_every_resistor_shares_centroid_and_second_moment(paths):
    moments = quantizer.array_moments(quantizer.ARRAYS[paths])
    assert len(moments) == paths + 2
    for group, (centroid, square) in moments.items():
        assert centroid == 0, group
        assert square == SECOND_MOMENT[paths], group
    assert quantizer.check_moments(quantizer.ARRAYS[paths]) == (0, SECOND_MOMENT[paths])


@pytest.mark.parametrize("paths", sorted(quantizer.ARRAYS))
def test_tables_hold_the_schematic_units(paths):
    name = quantizer.cell_name(paths)
    chains = quantizer.read_resistors(ROOT / "cells" / f"{name}.spice", name)
    groups = quantizer.array_groups(quantizer.ARRAYS[paths])
    assert sorted(chains) == sorted(groups)
    for group, units in groups.items():
        assert len(chains[group]) == len(units), group
    assert len(groups["rin"]) == 6 and len(groups["roff"]) == 4
    assert all(len(groups[f"rf{k}"]) == 7 for k in range(paths))


def test_eight_path_chains_run_in_slot_order_from_their_outer_unit():
    for k in range(8):
        units = quantizer.RF8[k]
        assert list(units) == sorted(units, reverse=k >= 4), k
    starts = [quantizer.RF8[k][0] for k in range(8)]
    assert starts == sorted(starts)
    assert all(start < 0 for start in starts[:4]) and all(start > 0 for start in starts[4:])


def test_four_path_table_is_unchanged():
    assert quantizer.RIN == (-19, -5, -2, 2, 5, 19)
    assert quantizer.ROFF == (-14, -8, 8, 14)
    assert quantizer.RF[0] == (-18, -10, -6, 1, 4, 12, 17)
    assert quantizer.RF[3] == tuple(-slot for slot in quantizer.RF[0])


def swapped(paths, first, second):
    """A copy of a table with one unit of first and one of second exchanged."""
    array = copy.deepcopy(quantizer.ARRAYS[paths])
    a, b = list(array["rf"][first]), list(array["rf"][second])
    a[1], b[1] = b[1], a[1]
    array["rf"][first], array["rf"][second] = tuple(a), tuple(b)
    return array


@pytest.mark.parametrize("paths,first,second", [(4, 0, 1), (4, 1, 0), (8, 2, 5), (8, 5, 2)])
def test_unequal_moments_fail(paths, first, second):
    with pytest.raises(SystemExit, match="differ"):
        quantizer.check_moments(swapped(paths, first, second))


@pytest.mark.parametrize("paths", sorted(quantizer.ARRAYS))
def test_slot_used_twice_or_left_empty_fails(paths):
    array = copy.deepcopy(quantizer.ARRAYS[paths])
    units = list(array["rin"])
    units[0] = array["roff"][0]
    array["rin"] = tuple(units)
    with pytest.raises(SystemExit, match="exactly once"):
        quantizer.array_moments(array)
    array = copy.deepcopy(quantizer.ARRAYS[paths])
    del array["dummies"][0]
    with pytest.raises(SystemExit, match="exactly once"):
        quantizer.array_moments(array)


def test_unknown_path_count_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["quantizer.py", "6"])
    with pytest.raises(SystemExit, match="no resistor array"):
        quantizer.main()
