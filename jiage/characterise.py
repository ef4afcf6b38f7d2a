# ----------------------------------------------------------------------
#  characterise.py   delay, slew, energy, capacitance and leakage
# ----------------------------------------------------------------------

import dataclasses
import functools
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from jiage import models, spice, waveform
from jiage.kit import KitError
from jiage.netlist import Subcircuit, read_subcircuit

SLEW_SHARE             = 0.6
PROBE_WINDOW_S         = 100e-9
SETTLE_EXTENSION       = 4.0
SETTLED_SHARE          = 0.02

# Signoff's between-point bound, held less twice the step error
BETWEEN_POINTS         = 0.05
BETWEEN_POINTS_FLOOR_S = 2e-12

# Half the aging-shift bound of 20 % or 0.5 ps
SHIFT_TOLERANCE        = 0.10
SHIFT_FLOOR_S          = 0.25e-12

REFINE_ROUNDS          = 8

# Shares of each state's aged-minus-fresh shift at which a joined grid holds
# the largest state's shift
SHIFT_SCALES           = (1.0, 0.5, 2.0)
MOST_UNITS_PER_DECK    = 32
LEAST_UNITS_PER_DECK   = 4
STEP_RULE              = Path(__file__).resolve().parent / "parameters" / "step.toml"
INTEGRATION_OPTION     = re.compile(r"(chgtol|trtol|reltol)=\d+(\.\d+)?(e-?\d+)?")
LEAKAGE_GMIN           = 1e-15

QUANTITIES = ("delay_s", "transition_s")
EDGES      = ("rise", "fall")


@dataclasses.dataclass
class Member:
    """One corner of a group: a fresh corner alone, or a fresh twin and its aged corner."""
    corner: object
    netlist: object


@dataclasses.dataclass(frozen=True)
class Point:
    """One transient of one side state, ramping the input so that the output makes the given edge."""
    state: int
    output: str
    edge: str
    slew: float
    load: float


# Step rule

@dataclasses.dataclass(frozen=True)
class StepRule:
    steps_per_window: int
    single_error: float
    options: str = ""


def step_rules(kit, cell, pins, corner, path=STEP_RULE):
    """Step limit, integration options and measured worst relative error of the decks of each input pin of one
    cell at one corner, from the committed step sweep, which runs on the twin group of every aging base. An aged
    corner and its base take the base's rule. A fresh corner that no profile ages takes the finest of its bases'
    rules, because none was swept there. A pin that the sweep has not run at a base has no rule."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path} is missing, so no step limit is set (python3 -m jiage.studies.step)") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} cannot be read ({error})") from None
    base = corner.fresh if corner.aged else corner.name
    bases = [entry.name for entry in kit.aging_bases]
    chosen = [base] if base in bases else bases
    rules = {}
    for pin in pins:
        found = [pin_rule(data, kit, cell, pin, name, path) for name in chosen]
        rules[pin] = max(found, key=lambda rule: rule.steps_per_window)
    return rules


def pin_rule(data, kit, cell, pin, base, path):
    where = f"{cell} pin {pin} of kit {kit.name} at the aging base {base}"
    try:
        entry = data[kit.name][cell][pin][base]
        rule = StepRule(int(entry["steps_per_window"]), float(entry["single_error"]), str(entry["options"]))
    except KeyError as error:
        raise KitError(f"{path} sets no step rule for {where} (no {error}); run python3 -m jiage.studies.step") \
            from None
    except (ValueError, TypeError) as error:
        raise KitError(f"{path} sets no usable step rule for {where} ({error})") from None
    if rule.steps_per_window <= 0 or not 0 <= rule.single_error < 1:
        raise KitError(f"{path} sets no usable step rule for {where}")
    unknown = [token for token in rule.options.split() if not INTEGRATION_OPTION.fullmatch(token)]
    if unknown:
        raise KitError(f"{path} sets the option {unknown[0]} for {where}, which is not an integration tolerance")
    return rule


# Deck text

def edge_plan(slew_s, settle_s):
    """The input ramp starts at start and lasts slew / 0.6 from rail to rail."""
    ramp = slew_s / SLEW_SHARE
    start = max(10e-12, 0.05 * ramp)
    return ramp, start, start + ramp + settle_s


def input_edge(arc, edge):
    """The input edge that makes the arc's output take the given edge."""
    return "rise" if arc.edges[0] == edge else "fall"


class Estimate:
    """Settling time after the input ramp, from probes at the smallest and largest load, linear in load between."""

    def __init__(self, small, large):
        self.small, self.large = small, large

    def settle_s(self, load_f):
        share = (load_f - self.small[0]) / (self.large[0] - self.small[0])
        delay, transition = (low + share * (high - low) for low, high in zip(self.small[1:], self.large[1:]))
        return 2 * delay + 4 * transition + 20e-12


def point_fields(corner, arc, point, name, settle_s, steps):
    ramp, start, stop = edge_plan(point.slew, settle_s)
    supply = corner.supply_v
    ramp_edge = input_edge(arc, point.edge)
    low, high = 0.2 * supply, 0.8 * supply
    edge = {"tag": "a", "input": ramp_edge, "output": point.edge,
            "slew_from": low if point.edge == "rise" else high, "slew_to": high if point.edge == "rise" else low,
            "start": spice.engineering(start), "end": spice.engineering(stop)}
    before, after = (0, supply) if ramp_edge == "rise" else (supply, 0)
    pwl = [0, before, start, before, start + ramp, after]
    return {"name": name, "wave": f"{name}.wave", "slew": spice.engineering(point.slew),
            "load": spice.engineering(point.load),
            "output": point.output, "other_load": spice.engineering(point.load), "edges": [edge],
            "pwl": [spice.engineering(value) for value in pwl], "step": spice.engineering(stop / steps),
            "stop": spice.engineering(stop * 1.002), "state": {}}


def twin_netlist(netlist, cell, name, folder=None):
    """A copy of the aged netlist under its own subcircuit name, so that its fresh twin can share the deck. It is
    kept beside the aged netlist, or in folder."""
    subcircuit = read_subcircuit(netlist, cell)
    text = (f"* {cell} from {Path(netlist).name}, renamed {name} by jiage/characterise.py to share a deck "
            f"with its fresh twin\n" + Subcircuit(name, subcircuit.ports, subcircuit.lines).text())
    path = (Path(folder) if folder else Path(netlist).parent) / f"{cell}.twin.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def duts(group, pin):
    """Each member as one instance with its own supply, input source and loads."""
    found = []
    outputs = {arc.output for arc in group.arcs}
    for index, member in enumerate(group.members):
        tag = f"m{index}"
        netlist, name = Path(member.netlist), group.cell
        if index:
            name = f"{group.cell}__twin"
            netlist = twin_netlist(member.netlist, group.cell, name)
        ports = group.kit.deck_nodes(read_subcircuit(netlist, name).ports)
        nodes = [f"vdd_{tag}" if node == "vdd" else f"{node}_{tag}" if node == pin or node in outputs else node
                 for node in ports]
        found.append({"tag": tag, "netlist": netlist, "subcircuit": name, "nodes": nodes,
                      "corner": member.corner.name})
    return found


def delay_deck(group, pin, points, settles, label, steps=None, options=None):
    """One deck of points of one input pin, every member of the group simulated side by side in each transient,
    so that the aged corner and its fresh twin see the same time points."""
    kit, corner = group.kit, group.members[0].corner
    for member in group.members[1:]:
        if (member.corner.supply_v, member.corner.temperature_c) != (corner.supply_v, corner.temperature_c):
            raise KitError(f"{member.corner.name} and {corner.name} differ in supply or temperature, so they "
                           f"cannot share a deck")
    lines, shared = models.product_lines(kit, corner)
    instances = duts(group, pin)
    for instance in instances:
        models.check_netlist(kit, instance["netlist"], instance["subcircuit"])
    arcs = group.arcs_of(pin)
    rendered = []
    for index, (point, settle) in enumerate(zip(points, settles)):
        arc = arcs[point.state]
        fields = point_fields(corner, arc, point, f"p{index}", settle, steps or group.rule(pin).steps_per_window)
        fields["state"] = {side: corner.supply_v * level for side, level in arc.state.items()}
        rendered.append(fields)
    text = spice.render("delay.sp.j2", cell=group.cell, pin=pin, models=lines, duts=instances,
                        options=group.rule(pin).options if options is None else options,
                        temperature=corner.temperature_c, supply=corner.supply_v, sides=list(arcs[0].state),
                        outputs=sorted({arc.output for arc in arcs}), points=rendered, half=corner.supply_v / 2)
    corners = "+".join(member.corner.name for member in group.members)
    deck = spice.Deck(f"{group.cell} {pin} {corners} {label}", text, kit,
                      [instance["netlist"] for instance in instances], shared, len(instances),
                      [interval for fields in rendered for instance in instances
                       for interval in measured_intervals(fields, pin, instance["tag"], corner.supply_v)],
                      cell=group.cell, corners=[member.corner.name for member in group.members])
    return deck, rendered


def measure_key(fields, edge, tag):
    """What the measures of one point, edge and member are named after their one-letter kind."""
    return f"{fields['name']}{edge['tag']}{tag}".lower()


def measured_intervals(fields, pin, tag, supply):
    """Delay (input 50 % to output 50 %) and transition (20 to 80 %) of each edge of one point and member, by the
    names that read_point looks up. The deck's linear meas of each must lie within two steps a crossing, one
    interval between time points either way."""
    found = []
    output = f"v({fields['output']}_{tag})".lower()
    step_s = float(fields["step"])
    for edge in fields["edges"]:
        key = measure_key(fields, edge, tag)
        rising = edge["output"] == "rise"
        found.append(waveform.Interval(f"d{key}", fields["wave"],
                                       waveform.Crossing(f"v({pin}_{tag})".lower(), supply / 2,
                                                         edge["input"] == "rise", cubic=False),
                                       waveform.Crossing(output, supply / 2, rising), f"ld{key}", 2 * step_s))
        found.append(waveform.Interval(f"s{key}", fields["wave"], waveform.Crossing(output, edge["slew_from"], rising),
                                       waveform.Crossing(output, edge["slew_to"], rising), f"ls{key}", 4 * step_s))
    return found


def read_point(values, fields, tag, supply, load, linear=False):
    """Delay, transition and supply energy of one point of one member by output edge, or None where the output
    did not settle. The supply energy still holds the leakage over the window, which is taken off from the leakage
    decks, because a sampled supply current rings from step to step under the trapezoidal rule. With linear, the
    delay and transition are ngspice's own meas."""
    result = {}
    for edge in fields["edges"]:
        key = measure_key(fields, edge, tag)
        prefixes = ("ld", "ls", "q", "v") if linear else ("d", "s", "q", "v")
        delay, transition, charge, final = (values.get(prefix + key, math.nan) for prefix in prefixes)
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
                                  "input_charge_c": values.get(f"c{key}", math.nan)}
    return result


# Groups and grids

@dataclasses.dataclass
class Grid:
    """Index grid of the tables of one input pin, side state and output edge, with the grid cells that passed their
    check and the largest share of the bound that interpolation used in each."""
    slews: list
    loads: list
    passed: list = dataclasses.field(default_factory=list)
    usages: list = dataclasses.field(default_factory=list)
    misses: list = dataclasses.field(default_factory=list)
    simulated: set = dataclasses.field(default_factory=set)
    rounds: int = 0
    refined: bool = False
    exact: bool = False

    @property
    def points(self):
        return list(itertools.product(self.slews, self.loads))

    @property
    def check_points(self):
        return len(self.simulated - set(self.points))


@dataclasses.dataclass
class Group:
    kit: object
    cell: str
    view: object
    members: list
    arcs: list
    slews: list
    loads: list
    rules: dict = dataclasses.field(default_factory=dict)
    results: dict = dataclasses.field(default_factory=dict)
    estimates: dict = dataclasses.field(default_factory=dict)
    grids: dict = dataclasses.field(default_factory=dict)
    shared: list = dataclasses.field(default_factory=list)
    joint: dict = dataclasses.field(default_factory=dict)
    fixed: bool = False
    decks_run: int = 0

    def __post_init__(self):
        for key in self.grid_keys():
            self.grids.setdefault(key, Grid(list(self.slews), list(self.loads)))

    def grid_keys(self):
        """One grid per input pin, side state and output edge, each refined on its own tables."""
        return [(pin, state, edge) for pin in self.pins() for state in range(len(self.arcs_of(pin)))
                for edge in EDGES]

    def rule(self, pin):
        if pin not in self.rules:
            raise KitError(f"{self.cell} has no step rule for pin {pin}")
        return self.rules[pin]

    def pins(self):
        return sorted({arc.pin for arc in self.arcs}, key=self.view.inputs.index)

    def arcs_of(self, pin):
        return [arc for arc in self.arcs if arc.pin == pin]

    def fix(self, grids):
        """Take given grids as final, as an aged corner rebuilt on its fresh twin's grid does. Each is (slews, loads)
        or (slews, loads, passed cells, their usages)."""
        for key, given in grids.items():
            if key not in self.grids:
                raise KitError(f"{self.cell} has no input pin, side state and output edge "
                               f"{' '.join(map(str, key))} to take a grid for")
            slews, loads, *checked = given
            passed, usages = checked or ([], [])
            self.grids[key] = Grid(list(slews), list(loads), [tuple(cell) for cell in passed], list(usages),
                                   refined=True)
        self.fixed = True
        missing = [" ".join(map(str, key)) for key in self.grid_keys() if key not in grids]
        if missing:
            raise KitError(f"no grid is given for {', '.join(missing)} of {self.cell}")


def table_key(member, pin, point):
    return (member, pin, point.state, point.output, point.edge, point.slew, point.load)


def pin_points(group, pin, edge, places):
    """Every side state's point of one output edge at each (slew, load) place."""
    return [Point(state, arc.output, edge, slew, load) for slew, load in places
            for state, arc in enumerate(group.arcs_of(pin))]


def state_points(group, pin, state, edge, places):
    """One side state's point of one output edge at each (slew, load) place."""
    output = group.arcs_of(pin)[state].output
    return [Point(state, output, edge, slew, load) for slew, load in places]


# Probes and grid decks

def probe_decks(group):
    decks = []
    for pin in group.pins():
        points = []
        for state in range(len(group.arcs_of(pin))):
            for edge in EDGES:
                grid = group.grids[(pin, state, edge)]
                points += state_points(group, pin, state, edge,
                                       [(grid.slews[0], grid.loads[0]), (grid.slews[0], grid.loads[-1])])
        deck, fields = delay_deck(group, pin, points, [PROBE_WINDOW_S] * len(points), "probe")
        decks.append((group, deck, ("probe", pin, points, fields)))
    return decks


def take_probe(group, tag, values, deck):
    _, pin, points, fields = tag
    found = {}
    for point, field in zip(points, fields):
        worst = None
        for index, member in enumerate(group.members):
            measured = read_point(values, field, f"m{index}", member.corner.supply_v, point.load)
            if measured is None:
                raise spice.SpiceError(f"deck {deck.name}: the probe at {point.load * 1e12:g} pF did not settle "
                                       f"within {PROBE_WINDOW_S * 1e9:g} ns")
            result = measured[point.edge]
            pair = (result["delay_s"], result["transition_s"])
            worst = pair if worst is None else tuple(map(max, worst, pair))
        found.setdefault((point.state, point.edge), []).append((point.load, *worst))
    for (state, edge), (small, large) in found.items():
        group.estimates[(pin, state, edge)] = Estimate(small, large)


def units_per_deck(requests):
    """Member points per deck, so that every worker gets at least two decks in a round and no deck holds more
    than 32 member points."""
    total = sum(len(points) * len(group.members) for group, _, points in requests)
    return min(MOST_UNITS_PER_DECK, max(LEAST_UNITS_PER_DECK, math.ceil(total / (2 * spice.jobs()))))


def grid_decks(requests, label, extension=1.0):
    """Decks for the requested (group, pin, points), sized by count and largest first."""
    size = units_per_deck(requests)
    decks = []
    for group, pin, points in requests:
        points = sorted(points, key=lambda point: (point.slew, point.load, point.edge, point.state, point.output))
        count = math.ceil(len(points) * len(group.members) / size)
        for part in range(count):
            chunk = points[part::count]
            settles = [extension * group.estimates[(pin, point.state, point.edge)].settle_s(point.load)
                       for point in chunk]
            deck, fields = delay_deck(group, pin, chunk, settles, f"{label} {part}")
            decks.append((group, deck, ("grid", pin, chunk, fields, extension)))
    decks.sort(key=lambda entry: -len(entry[2][2]) * len(entry[0].members))
    return decks


def take_grid(group, tag, values, deck):
    _, pin, chunk, fields, extension = tag
    unsettled = []
    for point, field in zip(chunk, fields):
        measured = [read_point(values, field, f"m{index}", member.corner.supply_v, point.load)
                    for index, member in enumerate(group.members)]
        if any(result is None for result in measured):
            if extension > 1.0:
                raise spice.SpiceError(f"deck {deck.name}: point {field['name']} (slew {field['slew']}, load "
                                       f"{field['load']}) did not settle after the window was extended")
            unsettled.append(point)
            continue
        for index, result in enumerate(measured):
            group.results[table_key(index, pin, point)] = result[point.edge]
        group.grids[(pin, point.state, point.edge)].simulated.add((point.slew, point.load))
    return unsettled


def wanted(group, pin, state, edge):
    """Points not simulated yet of one side state: its grid, and the check points of its grid cells still open."""
    grid = group.grids[(pin, state, edge)]
    places = grid.points
    if not grid.refined:
        places += [place for cell in open_cells(grid) for place in cell_checks(*cell)]
    return [point for point in state_points(group, pin, state, edge, dict.fromkeys(places))
            if table_key(0, pin, point) not in group.results]


# Refinement

def intervals(axis):
    return list(zip(axis[:-1], axis[1:]))


def checkpoints(low, high):
    """Where an interval is checked: its middle, and in an interval wider than a factor of 4 its geometric
    middle too, because the kits' geometric grids leave the curvature of the first interval near its low end."""
    points = [(low + high) / 2]
    if low > 0 and high / low > 4:
        points.append((low * high) ** 0.5)
    return points


def cell_checks(slew_low, slew_high, load_low, load_high):
    return list(itertools.product(checkpoints(slew_low, slew_high), checkpoints(load_low, load_high)))


def open_cells(grid):
    """Grid cells not inside a cell that passed. A part of a passed cell passes too, because the interpolation
    error shrinks with the square of the interval. On a joined grid only a cell that passed itself has passed,
    because where the largest state changes inside a cell, the largest state's shift is one state's error less
    another's, which need not shrink in a part of it."""
    if grid.exact:
        done = set(grid.passed)
        return [(*slews, *loads) for slews in intervals(grid.slews) for loads in intervals(grid.loads)
                if (*slews, *loads) not in done]
    return [(*slews, *loads) for slews in intervals(grid.slews) for loads in intervals(grid.loads)
            if not any(done[0] <= slews[0] and slews[1] <= done[1] and done[2] <= loads[0] and loads[1] <= done[3]
                       for done in grid.passed)]


def value_bound(value, step_error):
    return max(BETWEEN_POINTS * abs(value), BETWEEN_POINTS_FLOOR_S) - 2 * step_error * abs(value)


def shift_bound(value, step_error):
    return max(SHIFT_TOLERANCE * abs(value), SHIFT_FLOOR_S)


def state_checks(group, pin, state, edge):
    """Every table of a pin, side state and output edge as (bound, function of (slew, load) giving the value or
    None, reading of (cell, slew, load) by interpolation): delay and transition of each member, and the
    aged-minus-fresh shift of each."""
    found = []
    output = group.arcs_of(pin)[state].output
    for quantity in QUANTITIES:
        def value(slew, load, member, quantity=quantity):
            result = group.results.get((member, pin, state, output, edge, slew, load))
            return None if result is None else result[quantity]

        for member in range(len(group.members)):
            function = functools.partial(value, member=member)
            found.append((value_bound, function, functools.partial(bilinear, function)))
        for member in range(1, len(group.members)):
            def shift(slew, load, member=member, value=value):
                aged, fresh = value(slew, load, member), value(slew, load, 0)
                return None if aged is None or fresh is None else aged - fresh
            found.append((shift_bound, shift, functools.partial(bilinear, shift)))
    return found


def largest_checks(group, pin, states, edge):
    """The largest aged state less the largest fresh state of each quantity, read as OpenSTA reads it: each
    state's table interpolated on its own, then the largest taken. It is also judged with every state's shift
    scaled by each of SHIFT_SCALES, because another profile's aged corner is written on these grids and moves the
    place where the largest state changes."""
    found = []
    output = group.arcs_of(pin)[states[0]].output
    for quantity in QUANTITIES:
        def value(slew, load, member, state, quantity=quantity):
            result = group.results.get((member, pin, state, output, edge, slew, load))
            return None if result is None else result[quantity]

        for member in range(1, len(group.members)):
            for scale in SHIFT_SCALES:
                def scaled(slew, load, state, member=member, scale=scale, value=value):
                    aged, fresh = value(slew, load, member, state), value(slew, load, 0, state)
                    return None if aged is None or fresh is None else fresh + scale * (aged - fresh)

                def shift(slew, load, scaled=scaled, value=value):
                    aged = [scaled(slew, load, state) for state in states]
                    fresh = [value(slew, load, 0, state) for state in states]
                    return None if None in aged + fresh else max(aged) - max(fresh)

                def reading(cell, slew, load, scaled=scaled, value=value):
                    aged = [bilinear(functools.partial(scaled, state=state), cell, slew, load) for state in states]
                    fresh = [bilinear(functools.partial(value, member=0, state=state), cell, slew, load)
                             for state in states]
                    return max(aged) - max(fresh)
                found.append((shift_bound, shift, reading))
    return found


def tables(group, pin, state, edge):
    """Every check of the grid of a pin, side state and output edge: the state's own tables, or on a joined grid
    every sharing state's tables and the largest state's shift."""
    states = group.joint.get((pin, state, edge))
    if states is None:
        return state_checks(group, pin, state, edge)
    return ([check for shared in states for check in state_checks(group, pin, shared, edge)]
            + largest_checks(group, pin, states, edge))


def bilinear(function, cell, slew, load):
    slew_low, slew_high, load_low, load_high = cell
    t = (slew - slew_low) / (slew_high - slew_low)
    u = (load - load_low) / (load_high - load_low)
    return ((1 - t) * (1 - u) * function(slew_low, load_low) + (1 - t) * u * function(slew_low, load_high)
            + t * (1 - u) * function(slew_high, load_low) + t * u * function(slew_high, load_high))


def cell_usage(group, pin, label, cell, checks):
    """Largest share of its bound that interpolation uses at the cell's check points, and where."""
    step_error = group.rule(pin).single_error
    worst, where = 0.0, None
    for bound, function, reading in checks:
        for slew, load in cell_checks(*cell):
            measured = function(slew, load)
            if measured is None:
                raise spice.SpiceError(f"{group.cell} {label}: no result at the check point {slew:g} s, {load:g} F")
            usage = abs(reading(cell, slew, load) - measured) / bound(measured, step_error)
            if usage > worst:
                worst, where = usage, (slew, load)
    return worst, where


def quadratic_error(axis, index, value, line):
    """Error of linear interpolation at value in the interval axis[index:index + 2], as a quadratic through it
    and its neighbour sees it, and the quadratic's value. None where the axis has no neighbour."""
    neighbour = index + 2 if index + 2 < len(axis) else index - 1
    if neighbour < 0:
        return None
    nodes = [axis[index], axis[index + 1], axis[neighbour]]
    values = [line(node) for node in nodes]
    if any(entry is None for entry in values):
        return None
    curve = sum(values[k] * math.prod((value - nodes[m]) / (nodes[k] - nodes[m]) for m in range(3) if m != k)
                for k in range(3))
    share = (value - nodes[0]) / (nodes[1] - nodes[0])
    return abs(curve - (values[0] + share * (values[1] - values[0]))), curve


def axis_usage(group, pin, grid, cell, place, checks, axis):
    """Share of the bound that interpolation along one axis alone is expected to use at the place, from the grid
    lines through the cell's corners. Infinite where the axis has no neighbour interval to judge by."""
    step_error = group.rule(pin).single_error
    worst = 0.0
    for bound, function, _ in checks:
        for edge in ((cell[2], cell[3]) if axis == 0 else (cell[0], cell[1])):
            if axis == 0:
                found = quadratic_error(grid.slews, grid.slews.index(cell[0]), place[0],
                                        lambda slew: function(slew, edge))
            else:
                found = quadratic_error(grid.loads, grid.loads.index(cell[2]), place[1],
                                        lambda load: function(edge, load))
            if found is None:
                return math.inf
            worst = max(worst, found[0] / bound(found[1], step_error))
    return worst


def refine_grid(group, pin, state, edge):
    """Check every open grid cell of one side state at its check points; a cell that misses is split along the axis
    whose curvature explains the miss, and along the other too where that alone would miss."""
    grid = group.grids[(pin, state, edge)]
    checks = tables(group, pin, state, edge)
    add_slews, add_loads, misses = set(), set(), []
    for cell in open_cells(grid):
        usage, place = cell_usage(group, pin, f"{pin} state {state} {edge}", cell, checks)
        if usage <= 1.0:
            grid.passed.append(cell)
            grid.usages.append(usage)
            continue
        misses.append({"cell": cell, "usage": usage})
        along_slew = axis_usage(group, pin, grid, cell, place, checks, 0)
        along_load = axis_usage(group, pin, grid, cell, place, checks, 1)
        if along_slew >= along_load or along_slew > 1.0:
            add_slews.add(place[0])
        if along_load > along_slew or along_load > 1.0:
            add_loads.add(place[1])
    grid.rounds += 1
    grid.misses = misses
    if misses and grid.rounds < REFINE_ROUNDS:
        grid.slews = sorted(set(grid.slews) | add_slews)
        grid.loads = sorted(set(grid.loads) | add_loads)
    else:
        grid.refined = True
        if misses:
            print(f"jiage: {group.cell} {pin} state {state} {edge} keeps {len(misses)} grid cells over the "
                  f"between-point bound "
                  f"after {grid.rounds} rounds", file=sys.stderr)


# Shared grids

def share_grids(group):
    """Once every state of a pin in group.shared is refined, give the states to each output one grid per output
    edge, the union of theirs, and refine it again on every state's tables and on the largest state's shift, which
    OpenSTA reads as the largest aged state less the largest fresh state. A fresh corner alone has no shift and
    keeps its states' grids, and grids that were given are kept as they are. Returns whether a grid was joined."""
    if group.fixed or len(group.members) < 2:
        return False
    joined = False
    for pin in group.shared:
        arcs = group.arcs_of(pin)
        if pin not in group.pins() or len(arcs) < 2:
            raise KitError(f"{group.cell} pin {pin} has no side states to share a grid")
        for output in dict.fromkeys(arc.output for arc in arcs):
            states = [state for state, arc in enumerate(arcs) if arc.output == output]
            for edge in EDGES:
                keys = [(pin, state, edge) for state in states]
                grids = [group.grids[key] for key in keys]
                if keys[0] in group.joint or not all(grid.refined for grid in grids):
                    continue
                joint = Grid(sorted({slew for grid in grids for slew in grid.slews}),
                             sorted({load for grid in grids for load in grid.loads}), exact=True)
                joint.simulated = set().union(*(grid.simulated for grid in grids))
                for key in keys:
                    group.grids[key] = joint
                    group.joint[key] = states
                joined = True
    return joined


# Tables of a side state

def state_tables(group, pin, state, edge, member, names):
    """One member's tables of one side state and output edge on that state's grid, named by names as {table name:
    result field or function of (result, arc)}."""
    arc = group.arcs_of(pin)[state]
    grid = group.grids[(pin, state, edge)]
    rows = [[group.results[(member, pin, state, arc.output, edge, slew, load)] for load in grid.loads]
            for slew in grid.slews]
    return {name: [[field(result, arc) if callable(field) else result[field] for result in row] for row in rows]
            for name, field in names.items()}


def lookup(slews, loads, rows, slew, load):
    """Bilinear value of a table at a point inside its grid, as OpenSTA reads it."""
    i = min(max(int(np.searchsorted(slews, slew, side="right")) - 1, 0), len(slews) - 2)
    j = min(max(int(np.searchsorted(loads, load, side="right")) - 1, 0), len(loads) - 2)
    return bilinear(lambda x, y: rows[slews.index(x)][loads.index(y)],
                    (slews[i], slews[i + 1], loads[j], loads[j + 1]), slew, load)


def slowest_counts(states):
    """How many points of the states' grids each state is the slowest at, from states as [(slews, loads, delay
    rows)] of one output edge each, read at every point of the union of their indices. A tie goes to the state
    given first."""
    counts = [0] * len(states)
    slews = sorted({slew for entry in states for slew in entry[0]})
    loads = sorted({load for entry in states for load in entry[1]})
    for slew in slews:
        for load in loads:
            delays = [lookup(*entry, slew, load) for entry in states]
            counts[delays.index(max(delays))] += 1
    return counts


def default_state(group, pin, output, member):
    """The side state of a pin's arcs to one output that is slowest at the most points of its grids, both output
    edges counted, for one member. It is written first and carries default_timing, the arc that a tool takes when
    it cannot evaluate when. A tie goes to the lower state."""
    chosen = [state for state, arc in enumerate(group.arcs_of(pin)) if arc.output == output]
    counts = [0] * len(chosen)
    for edge in EDGES:
        states = []
        for state in chosen:
            grid = group.grids[(pin, state, edge)]
            rows = state_tables(group, pin, state, edge, member, {"delay": "delay_s"})["delay"]
            states.append((list(grid.slews), list(grid.loads), rows))
        counts = [total + found for total, found in zip(counts, slowest_counts(states))]
    return chosen[counts.index(max(counts))]


def run_round(batch, stage):
    outcomes = spice.run_all([deck for _, deck, _ in batch], may_fail=True, stage=stage)
    retry = {}
    for (group, deck, tag), values in zip(batch, outcomes):
        group.decks_run += 1
        unsettled = take_grid(group, tag, values, deck)
        if unsettled:
            retry.setdefault((id(group), tag[1]), (group, tag[1], []))[2].extend(unsettled)
    if retry:
        extra = grid_decks(list(retry.values()), f"{stage} extended", SETTLE_EXTENSION)
        outcomes = spice.run_all([deck for _, deck, _ in extra], may_fail=True, stage=f"{stage} extended")
        for (group, deck, tag), values in zip(extra, outcomes):
            group.decks_run += 1
            take_grid(group, tag, values, deck)


def characterise(groups):
    """Measure every group, refining each grid until interpolation holds in every grid cell."""
    batch = [entry for group in groups for entry in probe_decks(group)]
    for (group, deck, tag), values in zip(batch, spice.run_all([deck for _, deck, _ in batch], stage="probe")):
        take_probe(group, tag, values, deck)

    round_index = 0
    while True:
        requests = [(group, pin, points) for group in groups for pin in group.pins()
                    for points in [[point for state in range(len(group.arcs_of(pin))) for edge in EDGES
                                    for point in wanted(group, pin, state, edge)]] if points]

        # A joined grid whose check points were all run already wants no point but is still to be refined
        if not requests and all(grid.refined for group in groups for grid in group.grids.values()):
            break
        if requests:
            run_round(grid_decks(requests, f"round {round_index}"), f"round {round_index}")
        for group in groups:
            done = set()
            for key in group.grid_keys():
                grid = group.grids[key]
                if not grid.refined and id(grid) not in done:
                    done.add(id(grid))
                    refine_grid(group, *key)
            share_grids(group)
        round_index += 1
    return groups


# Capacitance and energy

def pin_capacitance(group, member_index):
    """Charge over swing on the ramp at the smallest slew and load, rise and fall, the larger over side states."""
    supply = group.members[member_index].corner.supply_v
    found = {}
    for pin in group.pins():
        charges = {"rise": [], "fall": []}
        for state_index, arc in enumerate(group.arcs_of(pin)):
            for ramp_edge, edge in zip(("rise", "fall"), arc.edges):
                grid = group.grids[(pin, state_index, edge)]
                result = group.results[(member_index, pin, state_index, arc.output, edge, grid.slews[0],
                                        grid.loads[0])]
                charges[ramp_edge].append(abs(result["input_charge_c"]) / supply)
        found[pin] = [max(charges["rise"]), max(charges["fall"])]
    return found


def leakage_of(leakage, state):
    """The supply's share of a state's leakage, the part that the supply energy of a transient holds."""
    for entry in leakage:
        if entry["state"] == state:
            return entry["supply_power_w"]
    raise KeyError(f"no leakage state {state}")


def internal_energy_j(result, arc, pin, leakage):
    """Supply energy of one edge less the mean supply leakage of the states before and after it."""
    low, high = leakage_of(leakage, {**arc.state, pin: 0}), leakage_of(leakage, {**arc.state, pin: 1})
    return result["supply_energy_j"] - (low + high) / 2 * result["window_s"]


# Leakage

def state_text(state):
    return " ".join(f"{pin}={bit}" for pin, bit in state.items())


def leakage(kit, corner, cell, view, netlist, gmin=LEAKAGE_GMIN):
    """One deck per input state, each the supply current at one operating point, so that a state whose
    operating point fails is named by its deck."""
    subcircuit = read_subcircuit(netlist, cell)
    lines, shared = models.product_lines(kit, corner)
    models.check_netlist(kit, netlist, cell)
    found = []
    for bits in itertools.product((0, 1), repeat=len(view.inputs)):
        state = dict(zip(view.inputs, bits))
        text = spice.render("leakage.sp.j2", cell=cell, state=state_text(state), models=lines,
                            netlist=Path(netlist).name, temperature=corner.temperature_c, supply=corner.supply_v,
                            gmin=f"{gmin:g}", levels={pin: corner.supply_v * bit for pin, bit in state.items()},
                            ports=kit.deck_nodes(subcircuit.ports))
        deck = spice.Deck(f"{cell} leakage {state_text(state)} {corner.name}", text, kit, [netlist], shared,
                          cell=cell, corners=[corner.name])
        found.append((deck, state))
    return found


def read_leakage(values, state, supply, deck):
    """Leakage power in watts of one state, from every source that its deck printed: the supply's share, and
    the whole, which adds the power that each high input feeds into the gates."""
    currents = {"supply": values.get("leak")}
    currents |= {pin: values.get(f"input_{pin}".lower()) for pin in state}
    missing = [name for name, current in currents.items() if current is None or not math.isfinite(current)]
    if missing:
        raise spice.SpiceError(f"deck {deck.name} printed no current of {missing[0]} for {state_text(state)}")
    if currents["supply"] > 0:
        raise spice.SpiceError(f"deck {deck.name}: the supply sinks {currents['supply']:.4g} A with "
                               f"{state_text(state)}")
    supply_w = -currents["supply"] * supply
    inputs_w = -sum(currents[pin] * supply * bit for pin, bit in state.items())
    return {"power_w": supply_w + inputs_w, "supply_power_w": supply_w}
