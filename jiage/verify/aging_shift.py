# ----------------------------------------------------------------------
#  aging_shift.py   Liberty aging shift against direct ngspice runs
# ----------------------------------------------------------------------

import argparse
import dataclasses
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from liberty.parser import parse_liberty

from jiage import kit as kit_module
from jiage import leftout, spice
from jiage.kit import KitError, all_kits, load_kit

# The planted faults patch jiage/netlist.py, aging.py and stress.py, so
# this check reads netlists and writes its decks without them.

RELATIVE_BOUND = 0.20
FLOOR_S        = 0.5e-12

SLEW_SHARE     = 0.6
DELAY_SHARE    = 0.5
SLEW_LOW       = 0.2
SLEW_HIGH      = 0.8
SETTLE_FACTOR  = 10.0
STEPS          = 4000
SETTLED_SHARE  = 0.02
AXIS_TOLERANCE = 1e-6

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
    """The fixed off-grid points, as (slew, load) at interval middles."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise AgingShiftError(f"a {len(index_1)} by {len(index_2)} table has no interval to check inside")
    slews = [(low + high) / 2 for low, high in zip(index_1[:-1], index_1[1:])]
    loads = [(low + high) / 2 for low, high in zip(index_2[:-1], index_2[1:])]

    chosen = [(slews[-1], loads[-1])]
    if len(loads) > 1:
        chosen.append((slews[-1], loads[-2]))
    chosen += [(slews[0], loads[-1]), (slews[len(slews) // 2], loads[-1])]
    return list(dict.fromkeys(chosen))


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
    """The side states that make up an arc, each with the sense it has there."""
    if arc.timing_type != "combinational":
        raise AgingShiftError(f"{cell.name} {arc.label} has timing_type {arc.timing_type}, which is not handled")
    if arc.when is not None:
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise AgingShiftError(f"{cell.name} {arc.label} is {arc.timing_sense or 'without sense'}")
        return [Stimulus(arc.related_pin, arc.output, arc.timing_sense,
                         side_state(arc.when, arc.related_pin, cell.inputs))]

    # A default arc is the pointwise maximum of its when arcs
    found = [stimulus for sibling in cell.arcs
             if sibling.when is not None and sibling.related_pin == arc.related_pin and sibling.output == arc.output
             for stimulus in stimuli(cell, sibling)]
    if found:
        return found
    if set(cell.inputs) - {arc.related_pin}:
        raise AgingShiftError(f"{cell.name} {arc.label} has side inputs but no when arc to take their states from")
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        raise AgingShiftError(f"{cell.name} {arc.label} is {arc.timing_sense or 'without sense'}")
    return [Stimulus(arc.related_pin, arc.output, arc.timing_sense, ())]


# Arc matching

@dataclass
class Plan:
    """Every arc, table and point of one cell, and the runs they need."""
    cell:     str
    checks:   list
    requests: dict
    notes:    list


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

    checks, requests, notes = [], {}, []
    for key, arc in aged.items():
        twin = fresh[key]
        group = stimuli(aged_cell, arc)
        if len(group) > 1:
            notes.append(f"{name} {arc.label} is checked as the maximum over its {len(group)} side states")
        for table_name in TABLES:
            table = arc.tables[table_name]
            for slew, load in check_points(table.index_1, table.index_2):
                checks.append((arc, twin, table_name, slew, load, group))
                settle = settle_s(twin, slew, load)
                for stimulus in group:
                    requests[(stimulus, slew, load)] = max(settle, requests.get((stimulus, slew, load), 0.0))
    return Plan(name, checks, requests, notes)


def settle_s(arc, slew, load):
    """Settling time after each input ramp, from the fresh tables at the point."""
    delay = max(interpolate(arc.tables[name], slew, load) for name in ("cell_rise", "cell_fall"))
    transition = max(interpolate(arc.tables[name], slew, load) for name in ("rise_transition", "fall_transition"))
    if transition <= 0:
        raise AgingShiftError(f"{arc.label} has a transition of {transition:g} s at slew {slew:g}, load {load:g}")
    return SETTLE_FACTOR * (max(delay, 0.0) + transition)


# Direct runs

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


def point_fields(index, slew, load, settle, supply):
    ramp = slew / SLEW_SHARE
    lead = ramp / 2
    fall_start = lead + ramp + settle
    stop = fall_start + ramp + settle
    step = stop / STEPS
    pwl = [0, 0, lead, 0, lead + ramp, supply, fall_start, supply, fall_start + ramp, 0]
    text = spice.engineering
    return {"index": index, "slew": text(slew), "load": text(load), "pwl": [text(value) for value in pwl],
            "step": text(step), "stop": text(stop + step), "ends": (fall_start, stop)}


def edge_fields(stimulus, ends, supply):
    edges = []
    for tag, input_edge, output_edge, end in (("r", "rise", stimulus.edges[0], ends[0]),
                                              ("f", "fall", stimulus.edges[1], ends[1])):
        low, high = SLEW_LOW * supply, SLEW_HIGH * supply
        edges.append({"tag": tag, "input": input_edge, "output": output_edge, "end": spice.engineering(end),
                      "begin": spice.engineering(low if output_edge == "rise" else high),
                      "finish": spice.engineering(high if output_edge == "rise" else low)})
    return edges


def direct_deck(kit, corner, cell, stimulus, variant, netlist, points):
    ports = port_nodes(kit, cell, subcircuit_ports(netlist, cell.name))
    supply = corner.supply_v
    fields = []
    for index, (slew, load, settle) in enumerate(points):
        point = point_fields(index, slew, load, settle, supply)
        point["edges"] = edge_fields(stimulus, point["ends"], supply)
        fields.append(point)
    sides = [{"name": name, "level": spice.engineering(level * supply)} for name, level in stimulus.state]
    text = _decks.get_template("direct.sp.j2").render(
        cell=cell.name, pin=stimulus.pin, output=stimulus.output, state=stimulus.label, variant=variant,
        models=kit.model_lines(corner), netlist=Path(netlist).resolve(),
        temperature=spice.engineering(corner.temperature_c), supply=spice.engineering(supply), sides=sides,
        ports=ports, outputs=cell.outputs, points=fields, half=spice.engineering(DELAY_SHARE * supply))
    name = f"{cell.name} {stimulus.pin}>{stimulus.output} {stimulus.label} {variant} {corner.name} aging shift"
    return spice.Deck(name, text, kit, [netlist]), fields


def read_point(values, field, supply, deck):
    """Delay and transition of both output edges of one point, in seconds."""
    measured = {}
    for edge in field["edges"]:
        tag = f"{field['index']}{edge['tag']}"
        missing = [name for name in ("delay", "trans", "final") if name + tag not in values]
        if missing:
            raise AgingShiftError(f"deck {deck.name} printed no {missing[0]}{tag}")
        target = supply if edge["output"] == "rise" else 0.0
        if abs(values["final" + tag] - target) > SETTLED_SHARE * supply:
            raise AgingShiftError(f"deck {deck.name}: the output has not settled by {edge['end']} s "
                                  f"at slew {field['slew']}, load {field['load']}")
        if values["trans" + tag] <= 0:
            raise AgingShiftError(f"deck {deck.name}: transition {tag} is {values['trans' + tag]:g} s")
        measured[f"cell_{edge['output']}"] = values["delay" + tag]
        measured[f"{edge['output']}_transition"] = values["trans" + tag]
    return measured


def simulate(kit, corner, cells, plans):
    """Direct delay and transition at every requested point, for the fresh and the aged netlist."""
    fresh_corner = kit.corner(corner.fresh)
    batch = []
    for plan in plans:
        cell = cells[plan.cell]
        by_stimulus = {}
        for (stimulus, slew, load), settle in plan.requests.items():
            by_stimulus.setdefault(stimulus, []).append((slew, load, settle))
        for stimulus, points in by_stimulus.items():
            for variant, netlist in (("fresh", kit.netlist_path(fresh_corner, cell.name)),
                                     ("aged", kit.netlist_path(corner, cell.name))):
                deck, fields = direct_deck(kit, corner, cell, stimulus, variant, netlist, points)
                batch.append((plan.cell, stimulus, variant, points, fields, deck))

    results = {}
    outcomes = spice.run_all([deck for *_, deck in batch])
    for (name, stimulus, variant, points, fields, deck), values in zip(batch, outcomes):
        for (slew, load, _), field in zip(points, fields):
            results[(name, variant, stimulus, slew, load)] = read_point(values, field, corner.supply_v, deck)
    return results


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

    @property
    def direct_shift_s(self):
        return self.direct_aged_s - self.direct_fresh_s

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
    rows = []
    for arc, twin, table_name, slew, load, group in plan.checks:
        fresh_s = max(results[(plan.cell, "fresh", stimulus, slew, load)][table_name] for stimulus in group)
        aged_s = max(results[(plan.cell, "aged", stimulus, slew, load)][table_name] for stimulus in group)
        rows.append(Row(kit.name, corner.name, plan.cell, arc.label, table_name, slew, load, fresh_s, aged_s,
                        interpolate(twin.tables[table_name], slew, load),
                        interpolate(arc.tables[table_name], slew, load)))
    return rows


def check_corner(kit, corner, cells):
    """Rows of every selected cell at one aged corner, and the notes on default arcs."""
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

    results = simulate(kit, corner, aged, plans)
    rows = [row for plan in plans for row in rows_for(kit, corner, plan, results)]
    return rows, [note for plan in plans for note in plan.notes]


def worst(rows):
    """The row that uses the most of its bound."""
    if not rows:
        raise AgingShiftError("no point to check")
    return max(rows, key=lambda row: row.usage)


# Report

COLUMNS = (("kit", ""), ("corner", ""), ("cell", ""), ("arc", ""), ("table", ""), ("slew", "ns"), ("load", "pF"),
           ("direct fresh", "ps"), ("direct aged", "ps"), ("direct shift", "ps"), ("library shift", "ps"),
           ("error", "ps"), ("bound", "ps"), ("", ""))


def row_cells(row):
    mark = "FAIL" if not row.passed else "floor" if row.floor_only else ""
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


def selected(kit_names, cells):
    """Each aged corner with the cells checked there, and each cell that the pending list keeps out of one. Named
    cells are checked at every aged corner, as the build writes them there."""
    kits = [load_kit(name) for name in kit_names] if kit_names else all_kits()
    unknown = sorted(set(cells or []) - {cell for kit in kits for cell in kit.cells})
    if unknown:
        raise KitError(f"no selected kit has cell {', '.join(unknown)}")
    found, skipped = [], []
    for kit in kits:
        chosen = [cell for cell in cells if cell in kit.cells] if cells else kit.built
        by_corner = leftout.corner_cells(kit, chosen, bool(cells))
        for corner in kit.corners:
            if corner.aged:
                if by_corner.written[corner.name]:
                    found.append((kit, corner, by_corner.written[corner.name]))
                skipped.extend((kit, corner, cell, leaving)
                               for cell, leaving in by_corner.not_written(corner.name).items())
    return found, skipped


def run(kit_names, cells):
    """Print every row and the verdict. Returns the exit code."""
    jobs, skipped = selected(kit_names, cells)
    for kit, corner, cell, leaving in skipped:
        print(f"{kit.name} {corner.name} {cell} not checked, the pending list leaves it out ({leaving.source})")
    if not jobs:
        raise AgingShiftError("no aged corner and cell to check")

    rows, broken = [], []
    for kit, corner, chosen in jobs:
        print(f"{kit.name} {corner.name} against {corner.fresh}")
        try:
            corner_rows, notes = check_corner(kit, corner, chosen)
        except (AgingShiftError, KitError, spice.SpiceError) as error:
            print(f"  cannot check, {error}")
            broken.append(corner.name)
            continue
        for note in notes:
            print(f"  note {note}")
        print(table_text(corner_rows))
        rows.extend(corner_rows)

    failed = [row for row in rows if not row.passed]
    record = kit_module.BUILD / "verify" / "aging_shift.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    rows_out = [{**dataclasses.asdict(row), "passed": row.passed, "floor_only": row.floor_only} for row in rows]
    record.write_text(json.dumps({"rows": rows_out,
                                  "not_checked": broken}, indent=1))
    for kit_name in dict.fromkeys(row.kit for row in rows):
        row = worst([row for row in rows if row.kit == kit_name])
        print(f"worst {row.kit} {row.corner} {row.cell} {row.arc} {row.table} at {row.slew_s * 1e9:.5f} ns "
              f"and {row.load_f * 1e12:.5f} pF, error {row.error_s * 1e12:.3f} ps against a bound of "
              f"{row.bound_s * 1e12:.3f} ps ({row.usage:.0%} of it)")
    floor = sum(row.floor_only for row in rows)
    print(f"{len(failed)} of {len(rows)} points outside the bound, {floor} held by the 0.5 ps floor alone, "
          f"{len(broken)} corners not checked")
    if failed or broken or not rows:
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.verify.aging_shift",
                                     description="Compare each aged table's shift with direct ngspice runs.")
    parser.add_argument("--kit", nargs="+", metavar="NAME", help="kits to check, every kit when left out")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to check at every aged corner, the cells the build writes there when left out")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code:
            print(FAIL)
        return stop.code

    # Any failure to run is a failed check, so nothing escapes as a traceback
    try:
        code = run(arguments.kit, arguments.cells)
    except Exception as error:
        print(f"aging shift cannot run, {type(error).__name__}: {error}")
        code = 1
    print(PASS if code == 0 else FAIL)
    return code


if __name__ == "__main__":
    sys.exit(main())
