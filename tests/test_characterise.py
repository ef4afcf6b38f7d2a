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


def bump_at(slew_value, load_value, share):
    def function(slew, load):
        value = linear(slew, load)
        return value * (1 + share) if (slew, load) == (slew_value, load_value) else value
    return function


MIDDLE = (SLEWS[1] + SLEWS[2]) / 2


def test_linear_table_needs_nothing():
    assert characterise.refine(group_with([linear])) == ([], [])


def test_checkpoints_of_wide_interval():
    assert characterise.checkpoints(1.0, 3.0) == [2.0]
    assert characterise.checkpoints(1.0, 16.0) == [8.5, 4.0]


def test_candidates_skip_checked_intervals():
    group = group_with([linear])
    assert len(characterise.candidates(group)) == 2 * 3 + 2 * 3
    group.checked |= set(characterise.intervals(SLEWS)) | {(LOADS[0], LOADS[1])}
    assert characterise.candidates(group) == [(slew, (LOADS[1] + LOADS[2]) / 2) for slew in SLEWS]


@pytest.mark.parametrize("share, added", [(0.021, True), (0.019, False)])
def test_midpoint_just_past_tolerance(share, added):
    slews, loads = characterise.refine(group_with([bump_at(MIDDLE, LOADS[2], share)]))
    assert (slews, loads) == (([MIDDLE] if added else []), [])


@pytest.mark.parametrize("order", [0, 1])
def test_twins_share_grid(order):
    """A point needed by either twin alone is added to the one grid both use."""
    tables = [linear, bump_at(MIDDLE, LOADS[2], 0.03)]
    if order:
        tables.reverse()
    slews, loads = characterise.refine(group_with(tables))
    assert (slews, loads) == ([MIDDLE], [])


def test_shift_refined_where_tables_pass():
    """Each table reads within 2 %, but the aged-minus-fresh shift at the midpoint does not."""
    slews, _ = characterise.refine(group_with([linear, bump_at(MIDDLE, LOADS[2], 0.015)]))
    assert slews == [MIDDLE]


def test_off_centre_check_point():
    """A geometric check point is compared with interpolation at its own position, not the middle."""
    table = {(slew, load): {"delay_s": linear(slew, load)} for slew in SLEWS for load in LOADS}
    point = (SLEWS[2], (LOADS[1] * LOADS[2]) ** 0.5)
    table[point] = {"delay_s": linear(*point)}
    assert characterise.interpolation_misses(table, SLEWS, LOADS, 0.02, 1e-15) == (set(), set())
    table[point] = {"delay_s": linear(*point) * 1.03}
    assert characterise.interpolation_misses(table, SLEWS, LOADS, 0.02, 1e-15) == (set(), {point[1]})


def test_settle_estimate_is_linear_in_load():
    estimate = characterise.Estimate((1e-15, 10e-12, 10e-12), (11e-15, 110e-12, 210e-12))
    assert estimate.settle_s(6e-15) == pytest.approx(2 * 60e-12 + 4 * 110e-12 + 20e-12)


def test_keys_cover_every_member_from_a_generator():
    group = group_with([linear, linear])
    found = characterise.keys(group, itertools.product(SLEWS[:2], LOADS[:1]))
    assert [key[0] for key in found] == [0, 0, 1, 1]
