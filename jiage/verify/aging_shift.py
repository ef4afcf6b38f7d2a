# ----------------------------------------------------------------------
#  aging_shift.py   Liberty aging shift against direct ngspice runs
# ----------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from liberty.parser import parse_liberty

from jiage import kit as kit_module
from jiage import leftout, models, spice
from jiage.kit import KitError
from jiage.verify import reference

# The planted faults patch jiage/netlist.py, aging.py and stress.py, so
# this check reads netlists and writes its decks without them.

RELATIVE_BOUND  = 0.20
FLOOR_S         = 0.5e-12

SLEW_SHARE      = 0.6
DELAY_SHARE     = 0.5
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8
SETTLE_FACTOR   = 2.0
LEAD_SHARE      = 0.05
LEAD_MIN_S      = 10e-12
EDGE_STEPS      = 20
CROSSING_S      = 0.02e-12
FINE_FACTOR     = 2
STEP_SHARE      = 0.10
STEP_ROUNDS     = 2
SETTLED_SHARE   = 0.02
AXIS_TOLERANCE  = 1e-6

# Interior points a table: grid cells picked by a Halton sequence over the
# cell indices, and the cells where the table's shift bends most
SPREAD_CELLS    = 8
BEND_CELLS      = 8
HALTON_BASES    = (2, 3)

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LOAD_UNITS = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}

PASS = "AGING SHIFT PASS"
FAIL = "AGING SHIFT FAIL"

_decks = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent),
                            undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                            trim_blocks=True, lstrip_blocks=True)


class AgingShiftError(ValueError):
    pass


# Liberty reading

@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


@dataclass
class Arc:
    related_pin:  str
    output:       str
    timing_sense: str
    timing_type:  str
    when:         str | None
    tables:       dict

    @property
    def condition(self):
        return re.sub(r"\s+", "", self.when) if self.when is not None else None

    @property
    def key(self):
        return (self.related_pin, self.output, self.timing_sense, self.condition)

    @property
    def label(self):
        if self.when is None:
            return f"{self.related_pin}>{self.output}"
        return f"{self.related_pin}>{self.output} [{self.condition}]"


@dataclass
class Cell:
    name:    str
    inputs:  list
    outputs: list
    arcs:    list


def unquote(value):
    return str(value).strip().strip('"').strip()


def time_scale(library, path):
    text = unquote(library.get("time_unit") or "")
    found = re.fullmatch(r"([\d.]*)\s*([a-z]+)", text.lower())
    if not found or found[2] not in TIME_UNITS:
        raise AgingShiftError(f"{path} has no usable time_unit ({text or 'none'})")
    return float(found[1] or 1) * TIME_UNITS[found[2]]


def load_scale(library, path):
    value = library.get("capacitive_load_unit")
    try:
        multiplier, unit = float(value[0]), unquote(value[1]).lower()
    except (TypeError, IndexError, ValueError):
        raise AgingShiftError(f"{path} has no usable capacitive_load_unit") from None
    if unit not in LOAD_UNITS:
        raise AgingShiftError(f"{path} has capacitive_load_unit in {unit}, which is not handled")
    return multiplier * LOAD_UNITS[unit]


def read_table(group, templates, time_s, load_f, where):
    template = templates.get(unquote(group.args[0])) if group.args else None
    if template is None:
        raise AgingShiftError(f"{where} uses template {group.args}, which the library does not define")
    variables = (unquote(template.get("variable_1")), unquote(template.get("variable_2")))

    axes = []
    for name in ("index_1", "index_2"):
        source = group if group.get(name) is not None else template
        if source.get(name) is None:
            raise AgingShiftError(f"{where} has no {name}")
        axes.append(np.array(source.get_array(name), dtype=float).ravel())
    values = np.array(group.get_array("values"), dtype=float)
    if values.shape != (len(axes[0]), len(axes[1])):
        raise AgingShiftError(f"{where} has {values.shape} values on a {len(axes[0])} by {len(axes[1])} grid")

    # Slew is kept as index_1 whichever order the template declares
    if variables == ("total_output_net_capacitance", "input_net_transition"):
        axes.reverse()
        values = values.T
    elif variables != ("input_net_transition", "total_output_net_capacitance"):
        raise AgingShiftError(f"{where} has variables {variables}, not input slew and output load")
    return Table((axes[0] * time_s).tolist(), (axes[1] * load_f).tolist(), (values * time_s).tolist())


def read_liberty(path):
    """Cells, pins and timing tables of one Liberty file, in seconds and farads."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AgingShiftError(f"cannot read {path} ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise AgingShiftError(f"cannot parse {path} ({str(error).splitlines()[0][:120]})") from None

    time_s = time_scale(library, path)
    load_f = load_scale(library, path)
    templates = {unquote(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}

    cells = {}
    for group in library.get_groups("cell"):
        name = unquote(group.args[0])
        inputs, outputs, arcs = [], [], []
        for pin in group.get_groups("pin"):
            pin_name = unquote(pin.args[0])
            direction = unquote(pin.get("direction") or "")
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                outputs.append(pin_name)
            for timing in pin.get_groups("timing"):
                when = timing.get("when")
                arc = Arc(unquote(timing.get("related_pin") or ""), pin_name,
                          unquote(timing.get("timing_sense") or ""),
                          unquote(timing.get("timing_type") or "combinational"),
                          unquote(when) if when is not None else None, {})
                for table_name in TABLES:
                    found = timing.get_groups(table_name)
                    if found:
                        arc.tables[table_name] = read_table(found[0], templates, time_s, load_f,
                                                            f"{path} {name} {arc.label} {table_name}")
                arcs.append(arc)
        cells[name] = Cell(name, inputs, outputs, arcs)
    return cells


# Interpolation

def bracket(axis, value):
    if not axis[0] <= value <= axis[-1]:
        raise AgingShiftError(f"{value:g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(table, slew, load):
    """Bilinear value of a table at a point inside its grid."""
    i, t = bracket(table.index_1, slew)
    j, u = bracket(table.index_2, load)
    values = table.values
    return ((1 - t) * (1 - u) * values[i][j] + (1 - t) * u * values[i][j + 1]
            + t * (1 - u) * values[i + 1][j] + t * u * values[i + 1][j + 1])


def check_points(index_1, index_2):
    """The edge points, in the last slew or load interval, as (slew, load) at interval middles."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise AgingShiftError(f"a {len(index_1)} by {len(index_2)} table has no interval to check inside")
    slews = [(low + high) / 2 for low, high in zip(index_1[:-1], index_1[1:])]
    loads = [(low + high) / 2 for low, high in zip(index_2[:-1], index_2[1:])]

    chosen = [(slews[-1], loads[-1])]
    if len(loads) > 1:
        chosen.append((slews[-1], loads[-2]))
    chosen += [(slews[0], loads[-1]), (slews[len(slews) // 2], loads[-1])]
    return list(dict.fromkeys(chosen))


def probe_points(index_1, index_2):
    """The edge points and the centres of a table's four corner grid cells, as (slew, load). The corners hold
    the least and the most time steps an output edge, so the step error is run again at all of these."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise AgingShiftError(f"a {len(index_1)} by {len(index_2)} table has no interval to check inside")
    slews = ((index_1[0] + index_1[1]) / 2, (index_1[-2] + index_1[-1]) / 2)
    loads = ((index_2[0] + index_2[1]) / 2, (index_2[-2] + index_2[-1]) / 2)
    corners = [(slew, load) for slew in slews for load in loads]
    return list(dict.fromkeys(check_points(index_1, index_2) + corners))


def halton(index, base):
    """Radical inverse of index in base, in [0, 1)."""
    value, share = 0.0, 1.0 / base
    while index:
        index, digit = divmod(index, base)
        value += digit * share
        share /= base
    return value


def spread_cells(rows, columns, count=SPREAD_CELLS):
    """Grid cells (i, j) picked in order by a Halton sequence over the cell indices, so the picks cover the
    table evenly whatever its axes' spacing."""
    chosen = []
    index = 1
    while len(chosen) < min(count, rows * columns):
        cell = (int(halton(index, HALTON_BASES[0]) * rows), int(halton(index, HALTON_BASES[1]) * columns))
        if cell not in chosen:
            chosen.append(cell)
        index += 1
    return chosen


def second_differences(axis, values):
    """Second divided differences along the first axis of values, at each interior node, zero at the ends."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    found = np.zeros_like(values)
    if len(axis) < 3:
        return found
    left = (values[1:-1] - values[:-2]) / (axis[1:-1] - axis[:-2])[:, None]
    right = (values[2:] - values[1:-1]) / (axis[2:] - axis[1:-1])[:, None]
    found[1:-1] = 2 * (right - left) / (axis[2:] - axis[:-2])[:, None]
    return found


def bend_cells(index_1, index_2, shift, count=BEND_CELLS):
    """The grid cells whose centre the bilinear reading of the shift table is least sure of against the bound:
    h^2/8 times the largest second difference at the cell's nodes, on each axis, over the bound at the centre.
    Ties go to the lower cell index."""
    shift = np.asarray(shift, dtype=float)
    along_1 = np.abs(second_differences(index_1, shift))
    along_2 = np.abs(second_differences(index_2, shift.T)).T
    width_1 = np.diff(np.asarray(index_1, dtype=float))
    width_2 = np.diff(np.asarray(index_2, dtype=float))

    scored = []
    for i in range(len(width_1)):
        for j in range(len(width_2)):
            bend_1 = along_1[i:i + 2, j:j + 2].max() * width_1[i] ** 2 / 8
            bend_2 = along_2[i:i + 2, j:j + 2].max() * width_2[j] ** 2 / 8
            centre = shift[i:i + 2, j:j + 2].mean()
            bound = max(RELATIVE_BOUND * abs(centre), FLOOR_S)
            scored.append((-(bend_1 + bend_2) / bound, i, j))
    return [(i, j) for _, i, j in sorted(scored)[:count]]


def interior_points(index_1, index_2, shift):
    """The centres of the spread and bend cells of one table, as (slew, load)."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise AgingShiftError(f"a {len(index_1)} by {len(index_2)} table has no interval to check inside")
    cells = spread_cells(len(index_1) - 1, len(index_2) - 1) + bend_cells(index_1, index_2, shift)
    return [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2) for i, j in dict.fromkeys(cells)]


def table_points(table, twin_table):
    """The edge, probe and interior points of one aged table and its fresh twin, each once."""
    shift = np.asarray(table.values, dtype=float) - np.asarray(twin_table.values, dtype=float)
    points = probe_points(table.index_1, table.index_2) + interior_points(table.index_1, table.index_2, shift)
    return list(dict.fromkeys(points))


def same_axis(first, second):
    return len(first) == len(second) and np.allclose(first, second, rtol=AXIS_TOLERANCE, atol=0)


# Side states

@dataclass(frozen=True)
class Stimulus:
    """One input pin ramped with the side inputs held, seen at one output."""
    pin:    str
    output: str
    sense:  str
    state:  tuple

    @property
    def edges(self):
        """Output edge for the input's rise and for its fall."""
        return ("rise", "fall") if self.sense == "positive_unate" else ("fall", "rise")

    @property
    def label(self):
        return " ".join(f"{name}={level}" for name, level in self.state) or "no side input"


def side_state(when, pin, inputs):
    text = re.sub(r"!\s+", "!", when.strip())
    if re.search(r"[|+()^]", text):
        raise AgingShiftError(f"when {when!r} is not a product of pins")
    state = {}
    for term in filter(None, re.split(r"[\s&*]+", text)):
        found = re.fullmatch(r"(!?)([A-Za-z_][\w\[\]]*)(')?", term)
        if not found:
            raise AgingShiftError(f"cannot read {term!r} in when {when!r}")
        state[found[2]] = int(not (bool(found[1]) ^ bool(found[3])))
    sides = set(inputs) - {pin}
    if set(state) != sides:
        raise AgingShiftError(f"when {when!r} does not hold exactly the side inputs {', '.join(sorted(sides))}")
    return tuple(sorted(state.items()))


def stimuli(cell, arc):
    """The side state of an arc, with its sense. An arc without when is taken only on a pin with no side input,
    because a pin with several side states is written as state arcs alone."""
    if arc.timing_type != "combinational":
        raise AgingShiftError(f"{cell.name} {arc.label} has timing_type {arc.timing_type}, which is not handled")
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        raise AgingShiftError(f"{cell.name} {arc.label} is {arc.timing_sense or 'without sense'}")
    if arc.when is not None:
        return [Stimulus(arc.related_pin, arc.output, arc.timing_sense,
                         side_state(arc.when, arc.related_pin, cell.inputs))]
    if set(cell.inputs) - {arc.related_pin}:
        raise AgingShiftError(f"{cell.name} {arc.label} has side inputs but no when")
    return [Stimulus(arc.related_pin, arc.output, arc.timing_sense, ())]


# Arc matching

def table_edge(table_name):
    """The output edge that a delay or transition table times."""
    return "rise" if table_name in ("cell_rise", "rise_transition") else "fall"


@dataclass(frozen=True)
class Check:
    """The tables that one compared value is read from at one point: one state's aged and fresh table, or every
    state of a pin to one output, of which OpenSTA takes the largest, with the side states that the direct runs
    take the largest of."""
    label:   str
    aged:    tuple
    fresh:   tuple
    table:   str
    slew:    float
    load:    float
    group:   tuple


@dataclass
class Plan:
    """Every check and point of one cell, and the runs they need. Requests maps each (stimulus, slew, load) to the
    fresh arc that times it, and edges to the output edges that some table needs there, each run once. The probes,
    as (stimulus, edge, slew, load), are also run at the fine step, so that the step error of the compared shift is
    known in each table. A run's level halves its step that many times, and refine holds the runs to make again."""
    cell:     str
    checks:   list
    requests: dict
    edges:    dict
    probes:   set
    notes:    list
    levels:   dict = dataclasses.field(default_factory=dict)
    refine:   set = dataclasses.field(default_factory=set)


def largest_table(arcs, table_name):
    """The largest of several state tables on the union of their indices, each read by bilinear interpolation, as
    OpenSTA takes the worst of the arcs that it times."""
    index_1 = sorted({value for arc in arcs for value in arc.tables[table_name].index_1})
    index_2 = sorted({value for arc in arcs for value in arc.tables[table_name].index_2})
    values = [[max(interpolate(arc.tables[table_name], slew, load) for arc in arcs) for load in index_2]
              for slew in index_1]
    return Table(index_1, index_2, values)


def state_sets(aged):
    """The state arcs of each pin and output that has several, as {(pin, output): [keys]}."""
    found = {}
    for key, arc in aged.items():
        if arc.when is not None:
            found.setdefault((arc.related_pin, arc.output), []).append(key)
    return {pair: keys for pair, keys in found.items() if len(keys) > 1}


def plan_cell(name, aged_cell, fresh_cell):
    aged = {arc.key: arc for arc in aged_cell.arcs}
    fresh = {arc.key: arc for arc in fresh_cell.arcs}
    if len(aged) != len(aged_cell.arcs) or len(fresh) != len(fresh_cell.arcs):
        raise AgingShiftError(f"{name} has two timing groups with the same pins, sense and when")
    unmatched = sorted(set(aged) ^ set(fresh), key=str)
    if unmatched:
        side = "aged" if unmatched[0] in aged else "fresh twin"
        arc = aged.get(unmatched[0]) or fresh.get(unmatched[0])
        raise AgingShiftError(f"{name} {arc.label} {arc.timing_sense} is only in the {side} corner")
    if not aged:
        raise AgingShiftError(f"{name} has no timing arc")

    for key, arc in aged.items():
        for table_name in TABLES:
            if table_name not in arc.tables or table_name not in fresh[key].tables:
                side = "aged" if table_name not in arc.tables else "fresh twin"
                raise AgingShiftError(f"{name} {arc.label} has no {table_name} in the {side} corner")
            table, twin_table = arc.tables[table_name], fresh[key].tables[table_name]
            if not same_axis(table.index_1, twin_table.index_1) or not same_axis(table.index_2, twin_table.index_2):
                raise AgingShiftError(f"{name} {arc.label} {table_name} has other axes in the aged corner "
                                      f"than in its fresh twin")

    # Each state's own tables, then the largest state of each pin with several
    own = {}
    tables = []
    for key, arc in aged.items():
        stimulus, = stimuli(aged_cell, arc)
        own[stimulus] = fresh[key]
        for table_name in TABLES:
            tables.append((arc.label, (arc,), (fresh[key],), table_name, (stimulus,),
                           arc.tables[table_name], fresh[key].tables[table_name]))
    notes = []
    for (pin, output), keys in state_sets(aged).items():
        arcs, twins = tuple(aged[key] for key in keys), tuple(fresh[key] for key in keys)
        group = tuple(stimulus for arc in arcs for stimulus in stimuli(aged_cell, arc))
        label = f"{pin}>{output} [largest of {len(keys)} states]"
        for table_name in TABLES:
            tables.append((label, arcs, twins, table_name, group, largest_table(arcs, table_name),
                           largest_table(twins, table_name)))
        notes.append(f"{name} {label} is checked as the largest aged state less the largest fresh state")

    checks, requests, edges, probes = [], {}, {}, set()
    for label, arcs, twins, table_name, group, table, twin_table in tables:
        edge = table_edge(table_name)
        probed = probe_points(table.index_1, table.index_2)
        for slew, load in table_points(table, twin_table):
            checks.append(Check(label, arcs, twins, table_name, slew, load, group))
            for stimulus in group:
                requests[(stimulus, slew, load)] = own[stimulus]
                edges.setdefault((stimulus, slew, load), set()).add(edge)
                if (slew, load) in probed:
                    probes.add((stimulus, edge, slew, load))
    return Plan(name, checks, requests, edges, probes, notes)


def edge_timing(twin, edge, slew, load):
    """Fresh delay and transition of one output edge at a point, read from the fresh twin's tables."""
    delay = interpolate(twin.tables[f"cell_{edge}"], slew, load)
    transition = interpolate(twin.tables[f"{edge}_transition"], slew, load)
    if transition <= 0:
        raise AgingShiftError(f"{twin.label} has a {edge} transition of {transition:g} s at slew {slew:g}, "
                              f"load {load:g}")
    return delay, transition


# Direct runs

FINE = " fine"

def subcircuit_ports(path, cell):
    """Read here rather than through jiage/netlist.py, which the planted faults patch."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AgingShiftError(f"cannot read netlist {path} ({error.strerror})") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise AgingShiftError(f"{path} has no subcircuit {cell}")


def port_nodes(kit, cell, ports):
    supplies = {name: "vdd" if level else "0" for name, level in kit.supplies.items()}
    pins = set(cell.inputs) | set(cell.outputs)
    unknown = [port for port in ports if port not in supplies and port not in pins]
    if unknown:
        raise AgingShiftError(f"{cell.name} port {', '.join(unknown)} is neither a supply nor a Liberty pin")
    return [supplies.get(port, port) for port in ports]


def edge_step(transition):
    """Step limit of a transient, set by its output edge. A crossing read by linear interpolation between time
    points is off by up to h^2 / (8 tau) on an exponential edge of time constant tau, so the step keeps that within
    CROSSING_S, and it is never over 1/EDGE_STEPS of the transition."""
    tau = transition / math.log((1 - SLEW_LOW) / (1 - SLEW_HIGH))
    return min(transition / EDGE_STEPS, math.sqrt(8 * tau * CROSSING_S))


def edge_run(twin, edge, slew, load, input_edge, supply, fine=False, level=0):
    """One transient: the input ramps from rail to rail after a short lead, and the run lasts until the output has
    settled. Its step follows the output edge, not the run, so that a fast output edge after a slow input ramp
    gets as fine a step as any other."""
    delay, transition = edge_timing(twin, edge, slew, load)
    ramp = slew / SLEW_SHARE
    lead = max(LEAD_MIN_S, LEAD_SHARE * ramp)
    stop = lead + ramp + SETTLE_FACTOR * (max(delay, 0.0) + transition)
    step = edge_step(transition) / 2 ** level / (FINE_FACTOR if fine else 1)
    before, after = (0.0, supply) if input_edge == "rise" else (supply, 0.0)
    low, high = SLEW_LOW * supply, SLEW_HIGH * supply
    text = spice.engineering
    return {"tag": input_edge[0], "input": input_edge, "output": edge,
            "pwl": [text(value) for value in (0, before, lead, before, lead + ramp, after)],
            "step": text(step), "stop": text(stop + step), "end": text(stop), "steps": math.ceil(stop / step),
            "begin": text(low if edge == "rise" else high), "finish": text(high if edge == "rise" else low)}


def point_runs(index, stimulus, twin, slew, load, supply, levels, fine=False):
    """The transients of one point, one for each output edge that levels maps to its level, in the order of the
    input's rise and fall."""
    runs = [edge_run(twin, output, slew, load, input_edge, supply, fine, levels[output])
            for input_edge, output in zip(("rise", "fall"), stimulus.edges) if output in levels]
    if not runs:
        raise AgingShiftError(f"no output edge to run at slew {slew:g} s, load {load:g} F")
    return {"index": index, "slew": spice.engineering(slew), "load": spice.engineering(load), "edges": runs}


def aged_subcircuit(path, cell):
    """The aged netlist's one subcircuit renamed CELL__aged, so that it shares each transient with its fresh twin.
    Renamed here rather than through jiage/characterise.py, which a planted fault patches."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AgingShiftError(f"cannot read netlist {path} ({error.strerror})") from None
    heads = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    if len(heads) != 1 or lines[heads[0]].split()[1:2] != [cell]:
        raise AgingShiftError(f"{path} holds {len(heads)} subcircuits, not the one subcircuit {cell}")
    name = f"{cell}__aged"
    words = lines[heads[0]].split()
    lines[heads[0]] = " ".join([words[0], name] + words[2:])
    lines = [re.sub(rf"^(\.ends\s+){re.escape(cell)}\s*$", rf"\g<1>{name}", line, flags=re.IGNORECASE)
             for line in lines]
    return name, "\n".join(lines)


def direct_deck(kit, corner, cell, stimulus, netlists, twin, slew, load, levels, fine):
    """One point of one side state, the fresh and the aged netlist side by side in each transient, so that both
    see the same time points. Levels maps each output edge to run to its level, and fine holds the edges that are
    run again at a FINE_FACTOR times finer step. The deck's text names only the point, its runs and the two
    netlists, so that its cache folder serves every later run that asks for the same runs on the same netlists."""
    fresh, aged = (Path(path) for path in netlists)
    aged_name, aged_text = aged_subcircuit(aged, cell.name)
    duts = []
    for name, path, subcircuit in (("fresh", fresh, cell.name), ("aged", aged, aged_name)):
        nodes = port_nodes(kit, cell, subcircuit_ports(path, cell.name))
        nodes = [f"{node}_{name}" if node in cell.outputs else node for node in nodes]
        duts.append({"variant": name, "nodes": nodes, "subcircuit": subcircuit})

    supply = corner.supply_v
    fields = [point_runs(0, stimulus, twin, slew, load, supply, levels)]
    if fine:
        fields.append(point_runs(1, stimulus, twin, slew, load, supply,
                                 {edge: level for edge, level in levels.items() if edge in fine}, fine=True))
    lines, shared = models.product_lines(kit, corner)
    sides = [{"name": name, "level": spice.engineering(level * supply)} for name, level in stimulus.state]
    text = _decks.get_template("direct.sp.j2").render(
        cell=cell.name, pin=stimulus.pin, output=stimulus.output, state=stimulus.label,
        models=lines, netlist=fresh.name,
        aged={"source": f"{cell.name} from {aged.name}, renamed {aged_name}", "text": aged_text},
        temperature=spice.engineering(corner.temperature_c), supply=spice.engineering(supply), sides=sides,
        duts=duts, outputs=cell.outputs, points=fields, half=spice.engineering(DELAY_SHARE * supply))
    name = (f"{cell.name} {stimulus.pin}>{stimulus.output} {stimulus.label} {corner.name} aging shift at "
            f"{fields[0]['slew']} s {fields[0]['load']} F")
    return spice.Deck(name, text, kit, [fresh], shared, instances=2, cell=cell.name, corners=(corner.name,)), fields


def read_point(values, field, supply, deck, variant):
    """Delay and transition of both output edges of one point and instance, in seconds."""
    measured = {}
    for edge in field["edges"]:
        tag = f"{field['index']}{edge['tag']}_{variant}"
        missing = [name for name in ("delay", "trans", "final") if name + tag not in values]
        if missing:
            raise AgingShiftError(f"deck {deck.name} printed no {missing[0]}{tag}")
        target = supply if edge["output"] == "rise" else 0.0
        if abs(values["final" + tag] - target) > SETTLED_SHARE * supply:
            raise AgingShiftError(f"deck {deck.name}: the {variant} output has not settled by {edge['end']} s "
                                  f"at slew {field['slew']}, load {field['load']}")
        if values["trans" + tag] <= 0:
            raise AgingShiftError(f"deck {deck.name}: transition {tag} is {values['trans' + tag]:g} s")
        measured[f"cell_{edge['output']}"] = values["delay" + tag]
        measured[f"{edge['output']}_transition"] = values["trans" + tag]
    return measured


def simulate(kit, corner, cells, plans):
    """Direct delay and transition at every requested point, for the fresh and the aged netlist in one transient,
    and again at the fine step at the probe points, with the decks and CPU of each cell. A deck whose cache folder
    holds its run is read back without running."""
    fresh_corner = kit.corner(corner.fresh)
    batch = []
    for plan in plans:
        cell = cells[plan.cell]
        netlists = (kit.netlist_path(fresh_corner, cell.name), kit.netlist_path(corner, cell.name))
        for (stimulus, slew, load), twin in plan.requests.items():
            edges = sorted(plan.edges[(stimulus, slew, load)])
            levels = {edge: plan.levels.get((stimulus, edge, slew, load), 0) for edge in edges}
            fine = {edge for edge in edges if (stimulus, edge, slew, load) in plan.probes}
            deck, fields = direct_deck(kit, corner, cell, stimulus, netlists, twin, slew, load, levels, fine)
            batch.append((plan.cell, stimulus, slew, load, fields, deck))

    cached = [(deck.folder / "done").exists() for *_, deck in batch]
    outcomes = spice.run_all([deck for *_, deck in batch], stage="aging shift")
    results, cpu = {}, {}
    for (name, stimulus, slew, load, fields, deck), values, was_cached in zip(batch, outcomes, cached):
        for field, fine in zip(fields, ("", FINE)):
            for variant in ("fresh", "aged"):
                results.setdefault((name, variant + fine, stimulus, slew, load), {}).update(
                    read_point(values, field, corner.supply_v, deck, variant))
        spent = cpu.setdefault(name, {"decks": 0, "decks_run": 0, "cpu_s": 0.0, "cpu_run_s": 0.0, "steps": 0})
        deck_cpu_s = spice.cpu_s(deck)
        spent["decks"] += 1
        spent["cpu_s"] += deck_cpu_s
        spent["steps"] += sum(edge["steps"] for field in fields for edge in field["edges"])
        if not was_cached:
            spent["decks_run"] += 1
            spent["cpu_run_s"] += deck_cpu_s
    return results, cpu


# Comparison

@dataclass(frozen=True)
class Row:
    kit:             str
    corner:          str
    cell:            str
    arc:             str
    table:           str
    slew_s:          float
    load_f:          float
    direct_fresh_s:  float
    direct_aged_s:   float
    library_fresh_s: float
    library_aged_s:  float
    fine_fresh_s:    float | None = None
    fine_aged_s:     float | None = None

    @property
    def direct_shift_s(self):
        return self.direct_aged_s - self.direct_fresh_s

    @property
    def step_error_s(self):
        """Step error of the compared shift at a probe point, from how far it moves at the fine step. The step's
        error goes as its square, so the move is FINE_FACTOR^2 - 1 parts of FINE_FACTOR^2."""
        if self.fine_fresh_s is None or self.fine_aged_s is None:
            return None
        moved = abs((self.fine_aged_s - self.fine_fresh_s) - self.direct_shift_s)
        return moved * FINE_FACTOR ** 2 / (FINE_FACTOR ** 2 - 1)

    @property
    def step_usage(self):
        return None if self.step_error_s is None else self.step_error_s / self.bound_s

    @property
    def library_shift_s(self):
        return self.library_aged_s - self.library_fresh_s

    @property
    def error_s(self):
        return abs(self.library_shift_s - self.direct_shift_s)

    @property
    def bound_s(self):
        return max(RELATIVE_BOUND * abs(self.direct_shift_s), FLOOR_S)

    @property
    def passed(self):
        return self.error_s <= self.bound_s

    @property
    def floor_only(self):
        return self.passed and self.error_s > RELATIVE_BOUND * abs(self.direct_shift_s)

    @property
    def usage(self):
        return self.error_s / self.bound_s


def rows_for(kit, corner, plan, results):
    def direct(variant, table_name, group, slew, load):
        try:
            return max(results[(plan.cell, variant, stimulus, slew, load)][table_name] for stimulus in group)
        except KeyError:
            raise AgingShiftError(f"no direct {variant} {table_name} of {plan.cell} at slew {slew:g} s, "
                                  f"load {load:g} F") from None

    def library(arcs, table_name, slew, load):
        return max(interpolate(arc.tables[table_name], slew, load) for arc in arcs)

    rows = []
    for check in plan.checks:
        group, table_name, slew, load = check.group, check.table, check.slew, check.load
        fine = [None, None]
        if all((stimulus, table_edge(table_name), slew, load) in plan.probes for stimulus in group):
            fine = [direct(variant + FINE, table_name, group, slew, load) for variant in ("fresh", "aged")]
        rows.append(Row(kit.name, corner.name, plan.cell, check.label, table_name, slew, load,
                        direct("fresh", table_name, group, slew, load), direct("aged", table_name, group, slew, load),
                        library(check.fresh, table_name, slew, load), library(check.aged, table_name, slew, load),
                        *fine))
    return rows


def check_corner(kit, corner, cells):
    """Rows of every selected cell at one aged corner, the notes on largest-state checks and refined steps, and each
    cell's decks and CPU."""
    if not corner.fresh:
        raise AgingShiftError(f"aged corner {corner.name} names no fresh twin")
    aged = read_liberty(kit.liberty_out(corner))
    fresh = read_liberty(kit.liberty_out(kit.corner(corner.fresh)))
    plans = []
    for name in cells:
        for library, side in ((aged, "aged"), (fresh, "fresh twin")):
            if name not in library:
                raise AgingShiftError(f"the {side} Liberty of {corner.name} has no cell {name}")
        plans.append(plan_cell(name, aged[name], fresh[name]))

    results, cpu = simulate(kit, corner, aged, plans)
    cpu = {name: dict(found) for name, found in cpu.items()}
    notes = [note for plan in plans for note in plan.notes]
    for round_index in range(STEP_ROUNDS + 1):
        rows = [row for plan in plans for row in rows_for(kit, corner, plan, results)]
        refined = finer_steps(plans, rows) if round_index < STEP_ROUNDS else []
        if not refined:
            break
        notes += refined
        again = []
        for plan in plans:
            edges = {}
            for stimulus, edge, slew, load in plan.refine:
                edges.setdefault((stimulus, slew, load), set()).add(edge)
            again.append(dataclasses.replace(plan, edges=edges, requests={
                key: twin for key, twin in plan.requests.items() if key in edges}))
        more, more_cpu = simulate(kit, corner, aged, again)
        for key, found in more.items():
            results[key].update(found)
        for name, found in more_cpu.items():
            spent = cpu.setdefault(name, dict.fromkeys(found, 0))
            for field, value in found.items():
                spent[field] += value
    spent = [{"kit": kit.name, "corner": corner.name, "cell": name, **found} for name, found in cpu.items()]
    return rows, notes, spent


def finer_steps(plans, rows):
    """Halve the step of every run of each table whose step error passes a tenth of its bound. The level of a run is
    set from the levels before this round, so that a run shared by two such tables is halved once. The refined runs
    of each plan are left in its refine set, and the notes name each table."""
    notes = []
    for plan in plans:
        plan.refine = set()
        before = dict(plan.levels)
        for summary in summaries([row for row in rows if row.cell == plan.cell]):
            if summary.step.step_usage <= STEP_SHARE:
                continue
            edge = table_edge(summary.table)
            points = {(stimulus, edge, check.slew, check.load) for check in plan.checks
                      if check.label == summary.arc and check.table == summary.table for stimulus in check.group}
            level = max(before.get(point, 0) for point in points) + 1
            for point in points:
                plan.levels[point] = max(plan.levels.get(point, 0), level)
            plan.refine |= points
            notes.append(f"{plan.cell} {summary.arc} {summary.table} has a step error of "
                         f"{summary.step.step_usage:.1%} of the bound, so its {len(points)} runs are made again at "
                         f"1/{2 ** level} of the step")
    return notes


def worst(rows):
    """The row that uses the most of its bound."""
    if not rows:
        raise AgingShiftError("no point to check")
    return max(rows, key=lambda row: row.usage)


def worst_step(rows):
    """The probe row whose shift moves most at the fine step, against its bound."""
    probed = [row for row in rows if row.step_usage is not None]
    if not probed:
        raise AgingShiftError("no point was run at the fine step")
    return max(probed, key=lambda row: row.step_usage)


@dataclass(frozen=True)
class TableSummary:
    kit:    str
    corner: str
    cell:   str
    arc:    str
    table:  str
    points: int
    worst:  Row
    step:   Row


def summaries(rows):
    """Each table's points, its worst row and its worst step error, in the order the rows come."""
    by_table = {}
    for row in rows:
        by_table.setdefault((row.kit, row.corner, row.cell, row.arc, row.table), []).append(row)
    return [TableSummary(*key, len(found), worst(found), worst_step(found)) for key, found in by_table.items()]


# Report

COLUMNS = (("kit", ""), ("corner", ""), ("cell", ""), ("arc", ""), ("table", ""), ("slew", "ns"), ("load", "pF"),
           ("direct fresh", "ps"), ("direct aged", "ps"), ("direct shift", "ps"), ("library shift", "ps"),
           ("error", "ps"), ("bound", "ps"), ("", ""))


def row_cells(row):
    mark = "FAIL" if not row.passed else "floor" if row.floor_only else ""
    if row.step_usage is not None:
        mark = f"{mark} step {row.step_usage:.1%}".strip()
    return (row.kit, row.corner, row.cell, row.arc, row.table, f"{row.slew_s * 1e9:.5f}", f"{row.load_f * 1e12:.5f}",
            f"{row.direct_fresh_s * 1e12:.3f}", f"{row.direct_aged_s * 1e12:.3f}",
            f"{row.direct_shift_s * 1e12:.3f}", f"{row.library_shift_s * 1e12:.3f}", f"{row.error_s * 1e12:.3f}",
            f"{row.bound_s * 1e12:.3f}", mark)


def table_text(rows):
    lines = [tuple(name for name, _ in COLUMNS), tuple(unit for _, unit in COLUMNS)] + [row_cells(row) for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(COLUMNS))]
    text = []
    for line in lines:
        parts = [value.ljust(width) if column < 5 or column == len(COLUMNS) - 1 else value.rjust(width)
                 for column, (value, width) in enumerate(zip(line, widths))]
        text.append("  " + "  ".join(parts).rstrip())
    return "\n".join(text)


def selected(kit_names, cells, corners=None, profile=None):
    """Each aged corner with the cells checked there, and each cell that the pending list keeps out of one, at the
    shipped profile's aged corners or at those of the given profile file, named after its file name as the build
    names them."""
    if profile is None:
        return leftout.selection(kit_names, cells, corners)
    path = Path(profile)
    shipped = kit_module.ROOT / "profiles" / f"{kit_module.SHIPPED_PROFILE}.toml"
    if path.suffix != ".toml" or not path.is_file():
        raise AgingShiftError(f"no profile file {path} (a TOML file named NAME.toml)")
    if path.stem == kit_module.SHIPPED_PROFILE and path.resolve() != shipped.resolve():
        raise AgingShiftError(f"profile {path} is named {path.stem} like the shipped profile "
                              f"{shipped.relative_to(kit_module.ROOT)}, so its corners are the shipped ones; give the "
                              f"file another name")
    return leftout.selection(kit_names, cells, corners, profile=path.stem)


def run(kit_names, cells, corners=None, profile=None):
    """Print every row and the verdict. Returns the exit code."""
    started = time.monotonic()
    jobs, skipped = selected(kit_names, cells, corners, profile)
    for kit, corner, cell, leaving in skipped:
        print(f"{kit.name} {corner.name} {cell} not checked, the pending list leaves it out ({leaving.source})")
    if not jobs:
        raise AgingShiftError("no aged corner and cell to check")

    # Reference netlists of another profile, which make library does not write
    if profile is not None and Path(profile).stem != kit_module.SHIPPED_PROFILE:
        for kit, corner, chosen in jobs:
            for cell in chosen:
                reference.write_reference(kit, corner, cell, profiles=Path(profile).parent)
                print(f"{kit.name} {corner.name} {cell} reference {reference.output_netlist(kit, corner, cell)}")

    rows, broken, spent = [], [], []
    for kit, corner, chosen in jobs:
        print(f"{kit.name} {corner.name} against {corner.fresh}")
        try:
            corner_rows, notes, corner_spent = check_corner(kit, corner, chosen)
        except (AgingShiftError, KitError, spice.SpiceError) as error:
            print(f"  cannot check, {error}")
            broken.append(corner.name)
            continue
        for note in notes:
            print(f"  note {note}")
        print(table_text(corner_rows))
        rows.extend(corner_rows)
        spent.extend(corner_spent)

    failed = [row for row in rows if not row.passed]
    tables = summaries(rows)
    for summary in tables:
        row, step = summary.worst, summary.step
        print(f"table {summary.kit} {summary.corner} {summary.cell} {summary.arc} {summary.table}: "
              f"{summary.points} points, worst {row.usage:.0%} of the bound at {row.slew_s * 1e9:.5f} ns and "
              f"{row.load_f * 1e12:.5f} pF, step error at most {step.step_usage:.1%} of the bound")
    named = Path(profile).stem if profile is not None else kit_module.SHIPPED_PROFILE
    record = kit_module.BUILD / "verify" / ("aging_shift.json" if named == kit_module.SHIPPED_PROFILE
                                            else f"aging_shift_{named}.json")
    record.parent.mkdir(parents=True, exist_ok=True)
    rows_out = [{**dataclasses.asdict(row), "passed": row.passed, "floor_only": row.floor_only,
                 "usage": row.usage, "step_usage": row.step_usage} for row in rows]
    tables_out = [{"kit": summary.kit, "corner": summary.corner, "cell": summary.cell, "arc": summary.arc,
                   "table": summary.table, "points": summary.points, "usage": summary.worst.usage,
                   "slew_s": summary.worst.slew_s, "load_f": summary.worst.load_f,
                   "direct_shift_s": summary.worst.direct_shift_s, "library_shift_s": summary.worst.library_shift_s,
                   "step_usage": summary.step.step_usage} for summary in tables]
    record.write_text(json.dumps({"rows": rows_out, "tables": tables_out, "cpu": spent,
                                  "edge_steps": EDGE_STEPS, "crossing_s": CROSSING_S,
                                  "fine_factor": FINE_FACTOR, "not_checked": broken}, indent=1))
    for kit_name in dict.fromkeys(row.kit for row in rows):
        found = [row for row in rows if row.kit == kit_name]
        row, step = worst(found), worst_step(found)
        print(f"worst {row.kit} {row.corner} {row.cell} {row.arc} {row.table} at {row.slew_s * 1e9:.5f} ns "
              f"and {row.load_f * 1e12:.5f} pF, error {row.error_s * 1e12:.3f} ps against a bound of "
              f"{row.bound_s * 1e12:.3f} ps ({row.usage:.0%} of it)")
        print(f"worst step error {step.kit} {step.corner} {step.cell} {step.arc} {step.table} at "
              f"{step.slew_s * 1e9:.5f} ns and {step.load_f * 1e12:.5f} pF, {step.step_error_s * 1e12:.3f} ps "
              f"between the edge's step and a {FINE_FACTOR} times finer one, "
              f"{step.step_usage:.1%} of the bound")
    # A step error over a tenth of the bound leaves the verdict unsure, so the table fails
    unsure = [summary for summary in tables if summary.step.step_usage > STEP_SHARE]
    for summary in unsure:
        print(f"step error of {summary.cell} {summary.arc} {summary.table} at {summary.corner} is "
              f"{summary.step.step_usage:.1%} of the bound, over {STEP_SHARE:.0%}")
    print(f"aging shift took {time.monotonic() - started:.0f} s on {spice.jobs()} workers, "
          f"{sum(found['cpu_s'] for found in spent):.0f} s of ngspice CPU, "
          f"{sum(found['decks_run'] for found in spent)} of {sum(found['decks'] for found in spent)} decks run, "
          f"{sum(found['cpu_run_s'] for found in spent):.0f} s of CPU in this run")
    floor = sum(row.floor_only for row in rows)
    print(f"{len(failed)} of {len(rows)} points outside the bound, {floor} held by the 0.5 ps floor alone, "
          f"{len(unsure)} tables with a step error over {STEP_SHARE:.0%} of the bound, "
          f"{len(broken)} corners not checked")
    if failed or unsure or broken or not rows:
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.verify.aging_shift",
                                     description="Compare each aged table's shift with direct ngspice runs.")
    parser.add_argument("--kit", nargs="+", metavar="NAME", help="kits to check, every kit when left out")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to check, the built cells when left out; a cell is checked where the build "
                             "writes it")
    parser.add_argument("--corners", nargs="+", metavar="CORNER",
                        help="aged corners to check, every aged corner when left out")
    parser.add_argument("--profile", metavar="FILE",
                        help="a mission profile whose aged corners are checked in place of the shipped profile's, "
                             "after its reference netlists are written")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code:
            print(FAIL)
        return stop.code

    # Any failure to run is a failed check, so nothing escapes as a traceback
    try:
        code = run(arguments.kit, arguments.cells, arguments.corners, arguments.profile)
    except Exception as error:
        print(f"aging shift cannot run, {type(error).__name__}: {error}")
        code = 1
    print(PASS if code == 0 else FAIL)
    return code


if __name__ == "__main__":
    sys.exit(main())
