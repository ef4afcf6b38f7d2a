# ----------------------------------------------------------------------
#  test_default_arc.py   union index and maxima of side states
# ----------------------------------------------------------------------

import pytest

from jiage import default_arc
from jiage.default_arc import Check, DefaultArcError, State


def state(slews, loads, function, usage=0.0):
    """A side state whose one table, "delay", holds function at its grid, every cell passed at the given usage."""
    cells = [(slews[i], slews[i + 1], loads[j], loads[j + 1]) for i in range(len(slews) - 1)
             for j in range(len(loads) - 1)]
    return State(list(slews), list(loads), cells, [usage] * len(cells),
                 {"delay": [[function(slew, load) for load in loads] for slew in slews]})


def within(share):
    return Check("delay", lambda value: share * abs(value))


# Maxima on the union index

@pytest.mark.parametrize("order", [0, 1])
def test_unequal_states_in_both_orders(order):
    """The larger state at each node, whichever comes first: the first state is larger at low slew, the second
    at high slew, and the crossing lies on a node, so no line is added."""
    states = [state([0.0, 1.0, 2.0], [0.0, 1.0], lambda s, l: 10.0 - 2 * s + l),
              state([0.0, 1.0, 2.0], [0.0, 1.0], lambda s, l: 6.0 + 2 * s + l)]
    if order:
        states.reverse()
    slews, loads, misses = default_arc.union_index(states, [within(0.05)])
    assert (slews, loads, misses) == ([0.0, 1.0, 2.0], [0.0, 1.0], [])
    tables = default_arc.tables_on(states, ["delay"], slews, loads)
    assert tables["delay"] == [[10.0, 11.0], [8.0, 9.0], [10.0, 11.0]]


def test_union_point_off_one_grid_in_its_last_interval():
    """The union node (1.5 s, 1.5 l) is off the first state's grid and in its last interval on both axes. Its
    corners there, 14, 25, 24 and 43, all differ, and a quarter of each gives 26.5."""
    first = state([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], lambda s, l: 1 + 2 * s + 3 * l + 8 * s * l)
    second = state([0.0, 1.5, 2.0], [0.0, 1.5, 2.0], lambda s, l: 0.5 * s + l)
    slews, loads, misses = default_arc.union_index([first, second], [within(0.05)])
    assert slews == [0.0, 1.0, 1.5, 2.0] and loads == [0.0, 1.0, 1.5, 2.0] and not misses
    value = default_arc.tables_on([first, second], ["delay"], slews, loads)["delay"][2][2]
    assert value == pytest.approx(0.25 * (14 + 25 + 24 + 43)) == pytest.approx(26.5)


def trading(gap):
    """Two states that trade places at half the slew of a one-cell grid, each 1 + gap above the other at an end."""
    return [state([0.0, 1.0], [0.0, 1.0], lambda s, l: 100.0 + gap * s),
            state([0.0, 1.0], [0.0, 1.0], lambda s, l: 100.0 + gap - gap * s)]


def test_states_trading_places_get_their_crossing():
    """Interpolating the maxima, 120 at both ends, overstates the slowest state at the cell's centre by 10 against
    a bound of 5.5; the crossing at 0.5 is added and the default arc then meets the slowest state there."""
    states = trading(20.0)
    share, _, place = default_arc.cell_excess(states, [within(0.05)], [0.0, 1.0], [0.0, 1.0], 0, 0)
    assert share == pytest.approx(10.0 / (0.05 * 110.0)) and place[0] == 0.5
    slews, loads, misses = default_arc.union_index(states, [within(0.05)])
    assert slews == [0.0, 0.5, 1.0] and loads == [0.0, 1.0] and not misses
    table = default_arc.tables_on(states, ["delay"], slews, loads)["delay"]
    assert table[1] == [pytest.approx(110.0)] * 2


@pytest.mark.parametrize("gap, added", [(0.0099, False), (0.0101, True)])
def test_crossing_next_to_a_node_is_the_node(gap, added):
    """Two states that trade places a share gap of the edge past its low node: within 1 % the node stands for the
    crossing, past it the crossing is a line of its own."""
    states = [state([0.0, 1.0], [0.0, 1.0], lambda s, l: 100.0 + 20 * (s - gap)),
              state([0.0, 1.0], [0.0, 1.0], lambda s, l: 100.0 - 20 * (s - gap))]
    check = within(0.05)
    add_slews, add_loads = default_arc.crossings(states, check, [0.0, 1.0], [0.0, 1.0], 0, 0)
    assert not add_loads and len(add_slews) == added
    assert all(value == pytest.approx(gap) for value in add_slews)


@pytest.mark.parametrize("usage, added", [(0.80, False), (0.82, True)])
def test_margin_left_by_refinement(usage, added):
    """An excess of 1 at the centre against 5 % of 101: within the margin while refinement used 80 % of the bound
    there (1.01), past it at 82 % (0.909)."""
    states = [state([0.0, 1.0], [0.0, 1.0], lambda s, l: 100.0 + 2 * s, usage),
              state([0.0, 1.0], [0.0, 1.0], lambda s, l: 102.0 - 2 * s, usage)]
    slews, _, misses = default_arc.union_index(states, [within(0.05)])
    assert (0.5 in slews) is added and not misses


def test_crossing_left_after_the_rounds_is_listed():
    slews, loads, misses = default_arc.union_index(trading(20.0), [within(0.05)], rounds=0)
    assert (slews, loads) == ([0.0, 1.0], [0.0, 1.0])
    assert len(misses) == 1 and misses[0][:4] == (0.0, 1.0, 0.0, 1.0) and misses[0][4] > 1


def test_shares_of_every_cell_match_the_cell_by_cell_search():
    """The array form that screens every union cell gives the scalar search's share in each, on two states with
    their own grids and usages, a curved delay each and a crossing inside several cells."""
    first = state([0.0, 0.4, 1.0, 2.0], [0.0, 1.0, 3.0], lambda s, l: 10.0 + 4 * s * s + l, usage=0.3)
    second = state([0.0, 1.5, 2.0], [0.0, 0.5, 2.0, 3.0], lambda s, l: 13.0 - 2 * s + 0.5 * l * l, usage=0.6)
    states = [first, second]
    slews, loads = [0.0, 0.4, 1.0, 1.5, 2.0], [0.0, 0.5, 1.0, 2.0, 3.0]
    shares = default_arc.cell_shares(states, [within(0.01)], slews, loads)
    found = [[default_arc.cell_excess(states, [within(0.01)], slews, loads, i, j)[0] for j in range(4)]
             for i in range(4)]
    assert shares.ravel().tolist() == pytest.approx([share for row in found for share in row])
    assert shares.max() > 1.0 and shares.min() == 0.0


# Inputs that cannot be used

def test_table_of_the_wrong_size_fails():
    with pytest.raises(DefaultArcError, match="not 2 x 2"):
        State([0.0, 1.0], [0.0, 1.0], [], [], {"delay": [[1.0, 2.0]]})


def test_usages_without_their_cells_fail():
    with pytest.raises(DefaultArcError, match="1 passed cells but 0 usages"):
        State([0.0, 1.0], [0.0, 1.0], [(0.0, 1.0, 0.0, 1.0)], [], {"delay": [[1.0, 2.0], [3.0, 4.0]]})


def test_states_over_other_ranges_fail():
    states = [state([0.0, 1.0], [0.0, 1.0], lambda s, l: 1.0), state([0.0, 2.0], [0.0, 1.0], lambda s, l: 1.0)]
    with pytest.raises(DefaultArcError, match="do not span the same"):
        default_arc.union_index(states, [within(0.05)])


def test_no_state_fails():
    with pytest.raises(DefaultArcError, match="at least one side state"):
        default_arc.union_index([], [within(0.05)])
