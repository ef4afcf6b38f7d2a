# ----------------------------------------------------------------------
#  default_arc.py   index and tables of a pin's arc without when
# ----------------------------------------------------------------------

# A pin with side inputs has one arc per side state, each on its own grid,
# and a default arc without when that holds the slowest of them at every
# point. The default arc costs no runs: its index is the union of its
# states' indices, and each value is the largest of its states' tables read
# at that point by the bilinear interpolation that OpenSTA applies. Within
# a cell of the union grid each state's interpolation is bilinear, so where
# one state is the largest at all four corners the default arc is that
# state's own interpolation there. Where the slowest state changes inside a
# cell, interpolating the maxima overstates the slowest state, so the
# crossing is found on the cell's edges from the states' interpolations and
# added to the index, until the excess fits within the margin that
# refinement left: the bound less the share of it that interpolation used
# in the states' grid cells.

import bisect
import dataclasses
import itertools

import numpy as np

ROUNDS  = 8
SAMPLES = (0.25, 0.5, 0.75)

# Below this share of the value an excess is rounding, not a crossing
ROUNDING = 1e-9

# A crossing this close to a node, as a share of its edge, is the node: on
# sky130_fd_sc_hd__mux2i_2 one landed 4e-24 s past a slew line, and both were
# written as the same 7-digit index value
NEAR_NODE = 0.01


class DefaultArcError(ValueError):
    pass


@dataclasses.dataclass
class State:
    """One side state's grid, the cells that passed refinement with the share of the bound used in each, and its
    tables as {name: rows over slews of values over loads}."""
    slews:  list
    loads:  list
    passed: list
    usages: list
    tables: dict

    def __post_init__(self):
        for name, rows in self.tables.items():
            if len(rows) != len(self.slews) or any(len(row) != len(self.loads) for row in rows):
                raise DefaultArcError(f"table {name} is not {len(self.slews)} x {len(self.loads)}")
        if len(self.passed) != len(self.usages):
            raise DefaultArcError(f"{len(self.passed)} passed cells but {len(self.usages)} usages")

        # Each grid cell lies in at most one passed cell, since refinement checks only the cells outside them
        self.cell_usages = np.ones((len(self.slews) - 1, len(self.loads) - 1))
        slews, loads = np.asarray(self.slews), np.asarray(self.loads)
        for (slew_low, slew_high, load_low, load_high), usage in zip(self.passed, self.usages):
            inside_slews = (slew_low <= slews[:-1]) & (slews[1:] <= slew_high)
            inside_loads = (load_low <= loads[:-1]) & (loads[1:] <= load_high)
            self.cell_usages[np.ix_(inside_slews, inside_loads)] = usage

    def value(self, name, slew, load):
        """The table's bilinear value at a point inside the grid."""
        i, t = bracket(self.slews, slew)
        j, u = bracket(self.loads, load)
        rows = self.tables[name]
        return ((1 - t) * (1 - u) * rows[i][j] + (1 - t) * u * rows[i][j + 1]
                + t * (1 - u) * rows[i + 1][j] + t * u * rows[i + 1][j + 1])

    def usage(self, slew, load):
        """Share of the bound that interpolation used in the passed cell that holds the point; 1 where the cell
        never passed."""
        return self.cell_usages[bracket(self.slews, slew)[0]][bracket(self.loads, load)[0]]

    def on(self, name, slews, loads):
        """The table's bilinear values over a tensor grid of slews and loads inside its own grid, as linear
        interpolation along slew and then along load."""
        rows = np.asarray(self.tables[name], dtype=float)
        along = np.stack([np.interp(slews, self.slews, rows[:, column]) for column in range(rows.shape[1])], axis=1)
        return np.stack([np.interp(loads, self.loads, row) for row in along])

    def usages_on(self, slews, loads):
        """Share of the bound used in the passed cell that holds each point of a tensor grid."""
        rows = np.clip(np.searchsorted(self.slews, slews, side="right") - 1, 0, len(self.slews) - 2)
        columns = np.clip(np.searchsorted(self.loads, loads, side="right") - 1, 0, len(self.loads) - 2)
        return self.cell_usages[np.ix_(rows, columns)]


@dataclasses.dataclass(frozen=True)
class Check:
    """A table whose largest value over the states the default arc must hold, with its bound as a function of the
    value."""
    name:  str
    bound: object


def bracket(axis, value):
    if not axis[0] <= value <= axis[-1]:
        raise DefaultArcError(f"{value:g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    index = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def largest(states, name, slew, load):
    """The slowest state's interpolated value, and which state it is."""
    values = [state.value(name, slew, load) for state in states]
    best = max(range(len(values)), key=values.__getitem__)
    return values[best], best


def cell_excess(states, checks, slews, loads, i, j):
    """Largest share of its margin that interpolating the union nodes overstates inside one union cell, with the
    check and place where it does."""
    worst = (0.0, None, None)
    corners = [(slews[a], loads[b]) for a in (i, i + 1) for b in (j, j + 1)]
    for check in checks:
        nodes = [largest(states, check.name, slew, load)[0] for slew, load in corners]
        for t, u in itertools.product(SAMPLES, SAMPLES):
            slew = slews[i] + t * (slews[i + 1] - slews[i])
            load = loads[j] + u * (loads[j + 1] - loads[j])
            interpolated = ((1 - t) * (1 - u) * nodes[0] + (1 - t) * u * nodes[1] + t * (1 - u) * nodes[2]
                            + t * u * nodes[3])
            truth = largest(states, check.name, slew, load)[0]
            excess = abs(interpolated - truth)
            if excess <= ROUNDING * abs(truth):
                continue
            margin = check.bound(truth) * (1.0 - max(state.usage(slew, load) for state in states))
            share = excess / margin if margin > 0 else float("inf")
            if share > worst[0]:
                worst = (share, check, (slew, load))
    return worst


def inner(axis):
    """The axis with the samples of each interval between its nodes; node k sits at 4 k."""
    axis = np.asarray(axis, dtype=float)
    steps = axis[:-1, None] + np.outer(np.diff(axis), (0.0, *SAMPLES))
    return np.append(steps.ravel(), axis[-1])


def cell_shares(states, checks, slews, loads):
    """Largest share of its margin that interpolating the union nodes overstates at the samples of every union
    cell, over all checks, as the scalar cell_excess finds it cell by cell."""
    fine_slews, fine_loads = inner(slews), inner(loads)
    usage = np.max([state.usages_on(fine_slews, fine_loads) for state in states], axis=0)
    worst = np.zeros((len(slews) - 1, len(loads) - 1))
    for check in checks:
        truth = np.max([state.on(check.name, fine_slews, fine_loads) for state in states], axis=0)
        nodes = truth[::4, ::4]
        along = np.stack([np.interp(fine_slews, slews, nodes[:, column]) for column in range(nodes.shape[1])],
                         axis=1)
        interpolated = np.stack([np.interp(fine_loads, loads, row) for row in along])
        excess = np.abs(interpolated - truth)
        margin = np.vectorize(check.bound, otypes=[float])(truth) * (1.0 - usage)
        with np.errstate(divide="ignore", invalid="ignore"):
            share = np.where(margin > 0, excess / margin, np.inf)
        share[excess <= ROUNDING * np.abs(truth)] = 0.0
        share[::4, :] = 0.0
        share[:, ::4] = 0.0
        cells = share[:-1, :-1].reshape(len(slews) - 1, 4, len(loads) - 1, 4).max(axis=(1, 3))
        worst = np.maximum(worst, cells)
    return worst


def crossings(states, check, slews, loads, i, j):
    """Where the slowest state of the check's table changes along the cell's edges, as the slews and loads to add.
    Along an edge of a union cell each state's value is linear, so the crossing is exact."""
    name = check.name
    add_slews, add_loads = set(), set()
    edges = [((slews[i], loads[b]), (slews[i + 1], loads[b]), 0) for b in (j, j + 1)]
    edges += [((slews[a], loads[j]), (slews[a], loads[j + 1]), 1) for a in (i, i + 1)]
    for start, end, axis in edges:
        _, first = largest(states, name, *start)
        _, last = largest(states, name, *end)
        if first == last:
            continue
        ahead = [states[first].value(name, *place) - states[last].value(name, *place) for place in (start, end)]
        if ahead[0] == ahead[1]:
            continue
        share = ahead[0] / (ahead[0] - ahead[1])
        if NEAR_NODE < share < 1.0 - NEAR_NODE:
            where = start[axis] + share * (end[axis] - start[axis])
            (add_slews if axis == 0 else add_loads).add(where)
    return add_slews, add_loads


def union_index(states, checks, rounds=ROUNDS):
    """The default arc's slews and loads: the union of its states' axes, with the crossings that bring every union
    cell's excess within its margin, and the cells that still miss after the rounds as (slew low, slew high, load
    low, load high, share)."""
    if not states:
        raise DefaultArcError("a default arc needs at least one side state")
    slews = sorted(set().union(*(state.slews for state in states)))
    loads = sorted(set().union(*(state.loads for state in states)))
    if any(state.slews[0] != slews[0] or state.slews[-1] != slews[-1] or state.loads[0] != loads[0]
           or state.loads[-1] != loads[-1] for state in states):
        raise DefaultArcError("the side states' grids do not span the same slews and loads")
    if len(states) == 1:
        return slews, loads, []
    for _ in range(rounds):
        add_slews, add_loads = set(), set()
        for i, j in np.argwhere(cell_shares(states, checks, slews, loads) > 1.0):
            _, check, place = cell_excess(states, checks, slews, loads, i, j)
            found = crossings(states, check, slews, loads, i, j)
            if not any(found):
                found = ({place[0]}, {place[1]})
            add_slews |= found[0]
            add_loads |= found[1]
        if not add_slews and not add_loads:
            break
        slews = sorted(set(slews) | add_slews)
        loads = sorted(set(loads) | add_loads)
    shares = cell_shares(states, checks, slews, loads)
    misses = [(slews[i], slews[i + 1], loads[j], loads[j + 1], float(shares[i, j]))
              for i, j in np.argwhere(shares > 1.0)]
    return slews, loads, misses


def tables_on(states, names, slews, loads):
    """Each named table of the default arc on the union index: the largest of the states' interpolations."""
    return {name: np.max([state.on(name, slews, loads) for state in states], axis=0).tolist() for name in names}
