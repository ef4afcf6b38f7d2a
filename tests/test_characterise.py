# ----------------------------------------------------------------------
#  test_characterise.py   grid refinement and twin grids
# ----------------------------------------------------------------------

import itertools

import pytest

from jiage import characterise
from jiage.kit import CellView, Pin
from jiage.logic import Arc

SLEWS = [1e-11, 3e-11, 9e-11]
LOADS = [1e-15, 4e-15, 16e-15]


def result(delay_s):
    edge = {"delay_s": delay_s, "transition_s": 20e-12}
    return {"rise": dict(edge), "fall": dict(edge)}


def linear(slew, load):
    return 10e-12 + 0.5 * slew + 2e3 * load


def group_with(tables):
    """A one-arc group whose members' delays come from the given functions of slew and load."""
    arc = Arc("A", "Y", "negative_unate", {})
    view = CellView("inv", [Pin("A", "input"), Pin("Y", "output", "(!A)")], 1.0, SLEWS, LOADS, SLEWS)
    group = characterise.Group(None, "inv", view, [None] * len(tables), [arc], list(SLEWS), list(LOADS))
    points = set(itertools.product(SLEWS, LOADS)) | set(characterise.candidates(group))
    for member, function in enumerate(tables):
        for slew, load in points:
            group.results[(member, "A", 0, "Y", slew, load)] = result(function(slew, load))
    return group


def bump_at(slew_value, share):
    def function(slew, load):
        value = linear(slew, load)
        return value * (1 + share) if slew == slew_value and load in LOADS else value
    return function


def test_linear_table_needs_nothing():
    assert characterise.refine(group_with([linear])) == ([], [])


@pytest.mark.parametrize("share, added", [(0.021, True), (0.019, False)])
def test_midpoint_just_past_tolerance(share, added):
    middle = (SLEWS[1] + SLEWS[2]) / 2
    slews, loads = characterise.refine(group_with([bump_at(middle, share)]))
    assert (slews == [middle]) is added
    assert loads == []


@pytest.mark.parametrize("order", [0, 1])
def test_twins_share_grid(order):
    """A point needed by either twin alone is added to the one grid both use."""
    middle = (SLEWS[0] + SLEWS[1]) / 2
    tables = [linear, bump_at(middle, 0.03)]
    if order:
        tables.reverse()
    group = group_with(tables)
    slews, _ = characterise.refine(group)
    assert middle in slews


def test_shift_refined_where_tables_pass():
    """Each table reads within 2 %, but the aged-minus-fresh shift at the midpoint does not."""
    middle = (SLEWS[1] + SLEWS[2]) / 2
    slews, _ = characterise.refine(group_with([linear, bump_at(middle, 0.015)]))
    assert slews == [middle]


def test_settle_estimate_is_linear_in_load():
    estimate = characterise.Estimate((1e-15, 10e-12, 10e-12), (11e-15, 110e-12, 210e-12))
    assert estimate.settle_s(6e-15) == pytest.approx(2 * 60e-12 + 4 * 110e-12 + 20e-12)


def test_centre_checked_off_both_axes():
    """A cell whose edges interpolate well but whose centre does not gets split in both axes."""
    slew_mid, load_mid = (SLEWS[1] + SLEWS[2]) / 2, (LOADS[0] + LOADS[1]) / 2

    def dip(slew, load):
        value = linear(slew, load)
        return value * 0.9 if (slew, load) == (slew_mid, load_mid) else value

    slews, loads = characterise.refine(group_with([dip]))
    assert (slews, loads) == ([slew_mid], [load_mid])
