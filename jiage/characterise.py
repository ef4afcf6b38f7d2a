# ----------------------------------------------------------------------
#  characterise.py   delay, slew, energy, capacitance and leakage
# ----------------------------------------------------------------------

import dataclasses
import itertools
import math

import numpy as np

from jiage import spice
from jiage.netlist import read_subcircuit

SLEW_SHARE = 0.6
PROBE_WINDOW_S = 100e-9
STEPS_PER_WINDOW = 800
SETTLE_EXTENSION = 4.0
MIDPOINT_TOLERANCE = 0.02
MIDPOINT_FLOOR_S = 1e-12
SHIFT_TOLERANCE = 0.10
SHIFT_FLOOR_S = 0.5e-12
REFINE_ROUNDS = 6
POINTS_PER_DECK = 32
SETTLED_SHARE = 0.02


@dataclasses.dataclass
class Member:
    """One corner of a group that shares its grid: a fresh corner, or an aged corner and its fresh twin."""
    corner: object
    netlist: object


@dataclasses.dataclass
class Point:
    slew: float
    load: float
    state: int
    output: str


# Deck text

def edge_plan(slew_s, settle_s):
    """Input rises at t1 and falls at t2, each ramp lasting slew / 0.6 from rail to rail."""
    ramp = slew_s / SLEW_SHARE
    start = max(10e-12, 0.05 * ramp)
    second = start + ramp + settle_s
    stop = second + ramp + settle_s
    return ramp, start, second, stop


class Estimate:
    """Settling time after the input ramp, from probes at the smallest and largest load, linear in load between."""

    def __init__(self, small, large):
        self.small, self.large = small, large

    def settle_s(self, load_f):
        share = (load_f - self.small[0]) / (self.large[0] - self.small[0])
        delay, transition = (low + share * (high - low) for low, high in zip(self.small[1:], self.large[1:]))
        return 2 * delay + 4 * transition + 20e-12


def point_fields(corner, arc_edges, point, name, settle_s):
    ramp, start, second, stop = edge_plan(point.slew, settle_s)
    supply = corner.supply_v
    step = stop / STEPS_PER_WINDOW
    edges = []
    for tag, input_edge, output_edge, begin, end in (("a", "rise", arc_edges[0], start, second),
                                                      ("b", "fall", arc_edges[1], second, stop)):
        low, high = 0.2 * supply, 0.8 * supply
        edges.append({"tag": tag, "input": input_edge, "output": output_edge,
                      "slew_from": low if output_edge == "rise" else high,
                      "slew_to": high if output_edge == "rise" else low,
                      "start": spice.engineering(begin), "end": spice.engineering(end)})
    pwl = [0, 0, start, 0, start + ramp, supply, second, supply, second + ramp, 0]
    return {"name": name, "slew": spice.engineering(point.slew), "load": spice.engineering(point.load),
            "output": point.output, "other_load": spice.engineering(point.load), "edges": edges,
            "pwl": [spice.engineering(value) for value in pwl], "step": spice.engineering(step),
            "stop": spice.engineering(stop * 1.002), "state": {}}


def delay_deck(kit, corner, cell, netlist, pin, arcs, points, settles, label):
    subcircuit = read_subcircuit(netlist, cell)
    outputs = sorted({arc.output for arc in arcs})
    sides = [name for name in arcs[0].state]
    rendered = []
    for index, (point, settle) in enumerate(zip(points, settles)):
        arc = arcs[point.state]
        fields = point_fields(corner, arc.edges, point, f"p{index}", settle)
        fields["state"] = {side: corner.supply_v * level for side, level in arc.state.items()}
        rendered.append(fields)
    text = spice.render("delay.sp.j2", cell=cell, pin=pin, models=kit.model_lines(corner), netlist=netlist.name,
                        temperature=corner.temperature_c, supply=corner.supply_v, sides=sides,
                        ports=kit.deck_nodes(subcircuit.ports), outputs=outputs, points=rendered,
                        half=corner.supply_v / 2)
    return spice.Deck(f"{cell} {pin} {corner.name} {label}", text, kit, [netlist]), rendered


def read_point(values, fields, supply, load):
    """Delay, transition and supply energy of both edges of one point, or None where an edge did not settle.
    The supply energy still holds the leakage over the window, which is taken off from the leakage decks, because
    a sampled supply current rings from step to step under the trapezoidal rule."""
    name = fields["name"]
    result = {}
    for edge in fields["edges"]:
        tag = name + edge["tag"]
        delay, transition, charge, final = (values.get(prefix + tag.lower(), math.nan) for prefix in "dsqv")
        target = supply if edge["output"] == "rise" else 0.0
        settled = abs(final - target) <= SETTLED_SHARE * supply
        if not all(map(math.isfinite, (delay, transition, charge, final))) or not settled:
            return None
        begin, end = float(edge["start"]), float(edge["end"])
        energy = -supply * charge
        if edge["output"] == "rise":
            energy -= load * supply * supply
        result[edge["output"]] = {"delay_s": delay, "transition_s": transition, "supply_energy_j": energy,
                                  "window_s": end - begin, "input_edge": edge["input"],
                                  "input_charge_c": values.get(f"c{tag}".lower(), math.nan)}
    return result


# Grid refinement

def interpolation_misses(table, slews, loads, tolerance, floor_s):
    """Axis values whose check point reads more than the tolerance off linear interpolation of its neighbours
    on the same line. The table maps (slew, load) to {quantity: value} and holds the grid and the check points."""
    add_slews, add_loads = set(), set()
    for (slew, load), truth in table.items():
        if slew not in slews and load in loads:
            axis, value, grid, line = add_slews, slew, slews, lambda x: (x, load)
        elif load not in loads and slew in slews:
            axis, value, grid, line = add_loads, load, loads, lambda x: (slew, x)
        else:
            continue
        index = int(np.searchsorted(grid, value))
        if index in (0, len(grid)):
            continue
        low, high = table.get(line(grid[index - 1])), table.get(line(grid[index]))
        if low is None or high is None:
            continue
        share = (value - grid[index - 1]) / (grid[index] - grid[index - 1])
        for quantity, measured in truth.items():
            estimate = low[quantity] + share * (high[quantity] - low[quantity])
            if abs(estimate - measured) > max(tolerance * abs(measured), floor_s):
                axis.add(value)
    return add_slews, add_loads


@dataclasses.dataclass
class Group:
    kit: object
    cell: str
    view: object
    members: list
    arcs: list
    slews: list
    loads: list
    results: dict = dataclasses.field(default_factory=dict)
    estimates: dict = dataclasses.field(default_factory=dict)
    rounds: int = 0
    refined: bool = False
    decks_run: int = 0
    checked: set = dataclasses.field(default_factory=set)

    def pins(self):
        return sorted({arc.pin for arc in self.arcs}, key=self.view.inputs.index)

    def arcs_of(self, pin):
        return [arc for arc in self.arcs if arc.pin == pin]


def probe_decks(group):
    decks = []
    for member_index, member in enumerate(group.members):
        for pin in group.pins():
            arcs = group.arcs_of(pin)
            points = [Point(group.slews[0], load, index, arc.output) for index, arc in enumerate(arcs)
                      for load in (group.loads[0], group.loads[-1])]
            settle = [PROBE_WINDOW_S] * len(points)
            deck, fields = delay_deck(group.kit, member.corner, group.cell, member.netlist, pin, arcs, points, settle,
                                      "probe")
            decks.append((deck, ("probe", member_index, pin, points, fields)))
    return decks


def take_probe(group, tag, values, deck):
    _, member_index, pin, points, fields = tag
    supply = group.members[member_index].corner.supply_v
    found = {}
    for point, field in zip(points, fields):
        measured = read_point(values, field, supply, point.load)
        if measured is None:
            raise spice.SpiceError(f"deck {deck.name}: the probe at {point.load * 1e12:g} pF did not settle "
                                   f"within {PROBE_WINDOW_S * 1e9:g} ns")
        worst = max(measured.values(), key=lambda edge: edge["transition_s"])
        found.setdefault(point.state, []).append((point.load, worst["delay_s"], worst["transition_s"]))
    for state, (small, large) in found.items():
        group.estimates[(member_index, pin, state)] = Estimate(small, large)


def grid_decks(group, wanted, label, extension=1.0):
    """Decks for the wanted (member, pin, state, output, slew, load) points, in chunks across the cores."""
    decks = []
    by_pin = {}
    for key in wanted:
        by_pin.setdefault(key[:2], []).append(key)
    for (member_index, pin), keys in sorted(by_pin.items()):
        member = group.members[member_index]
        arcs = group.arcs_of(pin)
        for start in range(0, len(keys), POINTS_PER_DECK):
            chunk = keys[start:start + POINTS_PER_DECK]
            points = [Point(key[4], key[5], key[2], key[3]) for key in chunk]
            settles = [extension * group.estimates[(member_index, pin, point.state)].settle_s(point.load)
                       for point in points]
            deck, fields = delay_deck(group.kit, member.corner, group.cell, member.netlist, pin, arcs, points,
                                      settles, f"{label} {start // POINTS_PER_DECK}")
            decks.append((deck, ("grid", chunk, fields, extension)))
    return decks


def take_grid(group, tag, values, deck):
    _, chunk, fields, extension = tag
    unsettled = []
    for key, field in zip(chunk, fields):
        supply = group.members[key[0]].corner.supply_v
        measured = read_point(values, field, supply, key[5])
        if measured is None:
            if extension > 1.0:
                raise spice.SpiceError(f"deck {deck.name}: point {field['name']} (slew {field['slew']}, load "
                                       f"{field['load']}) did not settle after the window was extended")
            unsettled.append(key)
        else:
            group.results[key] = measured
    return unsettled


def prefixes(group):
    """(member, pin, state, output) of every table of the group."""
    return [(member_index, pin, state_index, arc.output) for member_index in range(len(group.members))
            for pin in group.pins() for state_index, arc in enumerate(group.arcs_of(pin))]


def keys(group, points):
    points = list(points)
    return [(*prefix, slew, load) for prefix in prefixes(group) for slew, load in points]


def intervals(axis):
    return list(zip(axis[:-1], axis[1:]))


def checkpoints(low, high):
    """Where an interval is checked: its middle, and in an interval wider than a factor of 4 its geometric
    middle too, because the kits' geometric grids leave the curvature of the first interval near its low end."""
    points = [(low + high) / 2]
    if low > 0 and high / low > 4:
        points.append((low * high) ** 0.5)
    return points


def candidates(group):
    """Check points of the intervals not checked yet, along every line of the other axis."""
    found = []
    for low, high in intervals(group.slews):
        if (low, high) not in group.checked:
            found += [(slew, load) for slew in checkpoints(low, high) for load in group.loads]
    for low, high in intervals(group.loads):
        if (low, high) not in group.checked:
            found += [(slew, load) for load in checkpoints(low, high) for slew in group.slews]
    return found


def flat(result):
    return {f"{edge}_{quantity}": result[edge][quantity] for edge in result for quantity in ("delay_s", "transition_s")}


def refine(group):
    """Axis values to add so that linear interpolation holds in every table of every member, and in the
    aged-minus-fresh shift of twins, which is far smaller than the tables it is taken from."""
    add_slews, add_loads = set(), set()
    points = set(itertools.product(group.slews, group.loads)) | set(candidates(group))
    for pin in group.pins():
        for state_index, arc in enumerate(group.arcs_of(pin)):
            tables = []
            for member_index in range(len(group.members)):
                prefix = (member_index, pin, state_index, arc.output)
                tables.append({point: flat(group.results[(*prefix, *point)]) for point in points
                               if (*prefix, *point) in group.results})
                slews, loads = interpolation_misses(tables[-1], group.slews, group.loads, MIDPOINT_TOLERANCE,
                                                    MIDPOINT_FLOOR_S)
                add_slews |= slews
                add_loads |= loads
            for aged in tables[1:]:
                shift = {point: {name: value - tables[0][point][name] for name, value in aged[point].items()}
                         for point in aged if point in tables[0]}
                slews, loads = interpolation_misses(shift, group.slews, group.loads, SHIFT_TOLERANCE,
                                                    SHIFT_FLOOR_S)
                add_slews |= slews
                add_loads |= loads
    return sorted(add_slews), sorted(add_loads)


def characterise(groups):
    """Measure every group, refining each grid until linear interpolation holds at every midpoint."""
    batch = [(group, deck) for group in groups for deck in probe_decks(group)]
    for (group, (deck, tag)), values in zip(batch, spice.run_all([deck for _, (deck, _) in batch])):
        take_probe(group, tag, values, deck)

    active = list(groups)
    while active:
        batch = []
        for group in active:
            wanted = keys(group, itertools.product(group.slews, group.loads))
            if not group.refined:
                wanted += keys(group, candidates(group))
            wanted = sorted({key for key in wanted if key not in group.results})
            batch += [(group, deck) for deck in grid_decks(group, wanted, f"round {group.rounds}")]
        retry = []
        outcomes = spice.run_all([deck for _, (deck, _) in batch], may_fail=True)
        for (group, (deck, tag)), values in zip(batch, outcomes):
            group.decks_run += 1
            unsettled = take_grid(group, tag, values, deck)
            if unsettled:
                retry += [(group, extra) for extra in grid_decks(group, unsettled, f"round {group.rounds} extended",
                                                                 SETTLE_EXTENSION)]
        for (group, (deck, tag)), values in zip(retry, spice.run_all([deck for _, (deck, _) in retry], may_fail=True)):
            group.decks_run += 1
            take_grid(group, tag, values, deck)

        still = []
        for group in active:
            if group.refined:
                continue
            add_slews, add_loads = refine(group)
            group.checked |= set(intervals(group.slews)) | set(intervals(group.loads))
            group.rounds += 1
            if (add_slews or add_loads) and group.rounds <= REFINE_ROUNDS:
                group.slews = sorted(set(group.slews) | set(add_slews))
                group.loads = sorted(set(group.loads) | set(add_loads))
            else:
                group.refined = True
            still.append(group)
        active = [group for group in still if not group.refined or
                  any(key not in group.results for key in keys(group, itertools.product(group.slews, group.loads)))]
    return groups


# Capacitance and energy

def pin_capacitance(group, member_index):
    """Charge over swing on the ramp at the smallest slew and load, rise and fall, the larger over side states."""
    supply = group.members[member_index].corner.supply_v
    found = {}
    for pin in group.pins():
        rise, fall = [], []
        for state_index, arc in enumerate(group.arcs_of(pin)):
            result = group.results[(member_index, pin, state_index, arc.output, group.slews[0], group.loads[0])]
            rise.append(abs(result[arc.edges[0]]["input_charge_c"]) / supply)
            fall.append(abs(result[arc.edges[1]]["input_charge_c"]) / supply)
        found[pin] = [max(rise), max(fall)]
    return found


def leakage_of(leakage, state):
    for entry in leakage:
        if entry["state"] == state:
            return entry["power_w"]
    raise KeyError(f"no leakage state {state}")


def internal_energy_j(result, arc, pin, leakage):
    """Supply energy of one edge less the mean leakage of the states before and after it."""
    low, high = leakage_of(leakage, {**arc.state, pin: 0}), leakage_of(leakage, {**arc.state, pin: 1})
    return result["supply_energy_j"] - (low + high) / 2 * result["window_s"]


# Leakage

def leakage(kit, corner, cell, view, netlist):
    """Supply current in every input state, as leakage power in watts."""
    subcircuit = read_subcircuit(netlist, cell)
    inputs = view.inputs
    vectors = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    cases = [{"name": index, "levels": {pin: corner.supply_v * bit for pin, bit in vector.items()}}
             for index, vector in enumerate(vectors)]
    text = spice.render("leakage.sp.j2", cell=cell, models=kit.model_lines(corner), netlist=netlist.name,
                        temperature=corner.temperature_c, supply=corner.supply_v, inputs=inputs,
                        ports=kit.deck_nodes(subcircuit.ports), vectors=cases)
    return spice.Deck(f"{cell} leakage {corner.name}", text, kit, [netlist]), vectors


def read_leakage(values, vectors, supply, deck):
    found = []
    for index, vector in enumerate(vectors):
        current = values.get(f"leak{index}")
        if current is None:
            raise spice.SpiceError(f"deck {deck.name} printed no supply current for state {index}")
        found.append((vector, -current * supply))
    return found
