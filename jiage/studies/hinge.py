# ----------------------------------------------------------------------
#  hinge.py   point cost and line need of the aged grids
# ----------------------------------------------------------------------

import argparse
import dataclasses
import itertools
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

from jiage import characterise
from jiage.kit import BUILD, ROOT, KitError, load_kit
from jiage.studies.step import CPU_SPREAD, admitted

REPORT     = ROOT / "reports" / "hinge.md"
STEP_TOML  = Path("jiage") / "parameters" / "step.toml"
TABLE_NAME = {"delay_s": "cell_{edge}", "transition_s": "{edge}_transition"}
AXES       = ("slew", "load")


class StudyError(RuntimeError):
    pass


# Records

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} is missing, so its {what} cannot be read") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} is not a {what} ({error})") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} is {value!r}, not a finite number")
    return float(value)


def axis_of(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise StudyError(f"{where} is not an axis of two or more values")
    axis = [number(value, where) for value in values]
    if any(high <= low for low, high in characterise.intervals(axis)):
        raise StudyError(f"{where} does not rise strictly")
    return axis


def run_records(build):
    paths = sorted((Path(build) / "budget").glob("run_*.json"))
    if not paths:
        raise StudyError(f"{Path(build) / 'budget'} holds no run record (run_PROFILE_KIT.json)")
    found = []
    for path in paths:
        record = read_json(path, "run record")
        try:
            profile, kit, decks, grids = record["profile"], record["kit"], record["decks"], record["grids"]
            ledger = [{"deck": str(entry["deck"]), "cpu_s": number(entry["cpu_s"], f"{path} cpu_s"),
                       "cached": bool(entry["cached"]),
                       "instance_points": int(number(entry["instance_points"], f"{path} instance_points"))}
                      for entry in decks]
            grids = [{"cell": str(grid["cell"]), "corner": str(grid["corner"]), "pin": str(grid["pin"]),
                      "state": int(grid["state"]), "edge": str(grid["edge"]), "slews": int(grid["slews"]),
                      "loads": int(grid["loads"]),
                      "members": int(grid["members"]), "kept_points": int(grid["kept_points"]),
                      "check_points": int(grid["check_points"]), "rounds": int(grid["rounds"]),
                      "fixed": bool(grid["fixed"])} for grid in grids]
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path} is not a run record ({type(error).__name__} {error})") from None
        found.append({"path": path, "profile": str(profile), "kit": str(kit), "decks": ledger, "grids": grids,
                      "workers": record.get("workers")})
    return found


# Written tables

def written_tables(path, cell, pin, state, edge):
    """Axes, step rule, arc and the delay and transition of one side state of one pin and output edge, on that
    state's own grid, from a table record."""
    record = read_json(path, "table record")
    try:
        if record["cell"] != cell:
            raise StudyError(f"{path} is a table record of {record['cell']}, not {cell}")
        arcs = [arc for arc in record["arcs"] if arc["pin"] == pin]
        if len(arcs) <= state:
            raise StudyError(f"{path} holds no side state {state} of pin {pin}")
        arc = arcs[state]
        grid = arc["grids"][edge]
        slews = axis_of(grid["slews_s"], f"{path} {pin} {edge} slews_s")
        loads = axis_of(grid["loads_f"], f"{path} {pin} {edge} loads_f")
        rule = record["step_rules"][pin]
        rule = characterise.StepRule(int(rule["steps_per_window"]), number(rule["single_error"], f"{path} "
                                     f"single_error"), str(rule["options"]))
        values = {}
        for quantity, name in TABLE_NAME.items():
            table = arc["tables"][name.format(edge=edge)]
            where = f"{path} {pin} {arc['output']} {name.format(edge=edge)}"
            if not isinstance(table, list) or len(table) != len(slews) or \
                    any(not isinstance(row, list) or len(row) != len(loads) for row in table):
                raise StudyError(f"{where} is not {len(slews)} x {len(loads)} values")
            values[quantity] = [[number(value, where) for value in row] for row in table]
        states = [{"output": str(arc["output"]), "state": arc["state"], "values": values}]
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} holds no usable {pin} {edge} tables ({type(error).__name__} {error})") from None
    return {"slews": slews, "loads": loads, "rule": rule, "states": states, "decks": record.get("decks")}


class Written:
    """The written tables of a twin group, fresh twin first, in the shape that characterise.tables reads."""

    def __init__(self, pin, edge, members):
        first = members[0]
        for other in members[1:]:
            if (other["slews"], other["loads"]) != (first["slews"], first["loads"]):
                raise StudyError(f"the twins' {pin} {edge} grids differ, so they were not refined together")
            if [(entry["output"], entry["state"]) for entry in other["states"]] != \
                    [(entry["output"], entry["state"]) for entry in first["states"]]:
                raise StudyError(f"the twins' {pin} arcs differ")
        self.pin, self.edge = pin, edge
        self.slews, self.loads = first["slews"], first["loads"]
        self.members = members
        self.arcs = [SimpleNamespace(output=entry["output"], state=entry["state"]) for entry in first["states"]]
        self.results = {}
        self.joint = {}
        for index, member in enumerate(members):
            for state, entry in enumerate(member["states"]):
                for row, slew in enumerate(self.slews):
                    for column, load in enumerate(self.loads):
                        self.results[(index, pin, state, entry["output"], edge, slew, load)] = {
                            quantity: table[row][column] for quantity, table in entry["values"].items()}

    def arcs_of(self, pin):
        return self.arcs

    def checks(self, names=("fresh", "aged")):
        """The refinement's own tables and bounds, each with a label in the same order."""
        labels = []
        for state, _ in enumerate(self.arcs):
            prefix = f"state {state} " if len(self.arcs) > 1 else ""
            for quantity in characterise.QUANTITIES:
                table = TABLE_NAME[quantity].format(edge=self.edge)
                labels += [f"{prefix}{names[member]} {table}" for member in range(len(self.members))]
                labels += [f"{prefix}shift of {table}" for _ in range(1, len(self.members))]
        checks = [check for state in range(len(self.arcs))
                  for check in characterise.tables(self, self.pin, state, self.edge)]
        if len(checks) != len(labels):
            raise StudyError(f"characterise.tables gave {len(checks)} tables for {self.pin} {self.edge}, "
                             f"not {len(labels)}")
        return [(label, bound, function) for label, (bound, function, _) in zip(labels, checks)]


# Interval check

def enclosing(axis, value):
    """The interval of the kept axis that holds value, the upper one where value is a kept line."""
    for low, high in characterise.intervals(axis):
        if low <= value < high:
            return low, high
    if value == axis[-1]:
        return axis[-2], axis[-1]
    raise StudyError(f"{value:g} lies outside the kept axis {axis[0]:g} to {axis[-1]:g}")


@dataclasses.dataclass
class Usage:
    share: float
    slew: float = None
    load: float = None
    table: str = ""


def middle_factor(interval, value):
    """How much larger a constant curvature's interpolation error is at the interval's middle than at value."""
    low, high = interval
    if not low < value < high:
        return 1.0
    return ((high - low) / 2) ** 2 / ((value - low) * (high - value))


def usage(checks, slews, loads, kept_slews, kept_loads, step_error, projected=False):
    """Largest share of its bound that bilinear interpolation on the kept lines uses at every written point off
    them, each such point read as a check point of the kept cell that holds it. With projected, each share is
    scaled to the cell's middle as a constant curvature would be."""
    worst = Usage(0.0)
    kept = set(itertools.product(kept_slews, kept_loads))
    for slew in slews:
        for load in loads:
            if (slew, load) in kept:
                continue
            slew_interval, load_interval = enclosing(kept_slews, slew), enclosing(kept_loads, load)
            scale = max(middle_factor(slew_interval, slew), middle_factor(load_interval, load)) if projected else 1.0
            for label, bound, function in checks:
                measured = function(slew, load)
                if measured is None:
                    raise StudyError(f"{label} has no written value at {slew:g} s, {load:g} F")
                limit = bound(measured, step_error)
                if not limit > 0:
                    raise StudyError(f"{label} has no positive bound at {slew:g} s, {load:g} F")
                interpolated = characterise.bilinear(function, (*slew_interval, *load_interval), slew, load)
                share = scale * abs(interpolated - measured) / limit
                if share > worst.share:
                    worst = Usage(share, slew, load, label)
    return worst


@dataclasses.dataclass
class Line:
    axis: int
    value: float
    usage: Usage
    projected: Usage
    at_check: bool

    def needed(self, projected=False):
        return (self.projected if projected else self.usage).share > 1.0


def line_needs(checks, slews, loads, step_error):
    """Each interior line removed alone, judged at its written points and projected to the merged interval's
    middle."""
    found = []
    for axis, values in enumerate((slews, loads)):
        for index in range(1, len(values) - 1):
            kept = values[:index] + values[index + 1:]
            axes = (kept, loads) if axis == 0 else (slews, kept)
            at_check = any(math.isclose(values[index], place, rel_tol=1e-6)
                           for place in characterise.checkpoints(values[index - 1], values[index + 1]))
            found.append(Line(axis, values[index], usage(checks, slews, loads, *axes, step_error),
                              usage(checks, slews, loads, *axes, step_error, projected=True), at_check))
    return found


@dataclasses.dataclass
class Pruning:
    at_once: Usage
    slews: list
    loads: list
    final: Usage

    @property
    def points(self):
        return len(self.slews) * len(self.loads)


def prune(checks, slews, loads, step_error, lines, projected=False):
    """Every line not needed alone, removed at once, and then one at a time from the least used, each left out
    only while the bound holds at every written point off the lines kept."""
    spare = [line for line in lines if not line.needed(projected)]
    share = (lambda line: line.projected.share) if projected else (lambda line: line.usage.share)
    at_once = usage(checks, slews, loads, [value for value in slews if not spare_line(spare, 0, value)],
                    [value for value in loads if not spare_line(spare, 1, value)], step_error, projected)
    kept = [list(slews), list(loads)]
    for line in sorted(spare, key=lambda line: (share(line), line.axis, line.value)):
        trial = [list(axis) for axis in kept]
        trial[line.axis].remove(line.value)
        if usage(checks, slews, loads, *trial, step_error, projected).share <= 1.0:
            kept = trial
    return Pruning(at_once, kept[0], kept[1], usage(checks, slews, loads, *kept, step_error, projected))


def spare_line(spare, axis, value):
    return any(line.axis == axis and line.value == value for line in spare)


# Cost of a point

def group_decks(record, cell, corners):
    """The refinement decks of one twin group by pin, from deck names CELL PIN FRESH+AGED round ..."""
    found = {}
    for entry in record["decks"]:
        parts = entry["deck"].split(" ")
        if len(parts) > 3 and parts[0] == cell and parts[2] == "+".join(corners) and parts[3] == "round":
            found.setdefault(parts[1], []).append(entry)
    return found


def pin_cost(decks, where):
    if not decks:
        raise StudyError(f"the ledger of {where} holds no refinement deck")
    unrecorded = [entry["deck"] for entry in decks if entry["cpu_s"] <= 0 or entry["instance_points"] <= 0]
    if unrecorded:
        raise StudyError(f"the ledger of {where} has no CPU or no instance point for {unrecorded[0]}")
    cpu_s = sum(entry["cpu_s"] for entry in decks)
    points = sum(entry["instance_points"] for entry in decks)
    return {"decks": len(decks), "cached": sum(entry["cached"] for entry in decks), "cpu_s": cpu_s,
            "instance_points": points, "per_point_s": cpu_s / points}


# Step sweep rows

def read_steps(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} is missing, so the step sweep's rows cannot be read") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} cannot be read ({error})") from None


def sweep_of(steps, path, kit, cell, pin, base, rule):
    """The rule that step.toml sets for a kit, cell, pin and base, checked against the rule the build recorded,
    with the sweep's rows, the row of the rule and the cheapest row that the sweep admits."""
    where = f"{path} for {kit} {cell} {pin} at {base}"
    try:
        entry = steps[kit][cell][pin][base]
        setting = characterise.StepRule(int(entry["steps_per_window"]), float(entry["single_error"]),
                                        str(entry["options"]))
        rows = [{"options": str(row["options"]), "steps_per_window": int(row["steps_per_window"]),
                 "single_error": float(row["single_error"]), "difference_usage": float(row["difference_usage"]),
                 "cpu_per_point_s": float(row["cpu_per_point_s"]), "failed": "failed" in row}
                for row in entry["sweep"]]
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{where}: no usable step rule or sweep ({type(error).__name__} {error})") from None
    if (setting.steps_per_window, setting.options) != (rule.steps_per_window, rule.options) or \
            not math.isclose(setting.single_error, rule.single_error, rel_tol=1e-6):
        raise StudyError(f"{where} sets {setting}, but the build was written with {rule}")
    chosen = [row for row in rows if (row["steps_per_window"], row["options"]) ==
              (setting.steps_per_window, setting.options)]
    if len(chosen) != 1:
        raise StudyError(f"{where}: the sweep holds {len(chosen)} rows of its own rule, not one")
    try:
        load_s = number(entry["load_s"], f"{where} load_s")
    except KeyError:
        raise StudyError(f"{where}: no load_s") from None
    return {"rows": rows, "chosen": chosen[0], "cheapest": cheapest(rows, where), "load_s": load_s}


def admitted_rows(rows):
    """Every setting that the sweep admits: a step whose errors, and those of every finer step with the same
    options, keep within the sweep's rule."""
    found = set()
    families = {}
    for row in rows:
        families.setdefault(row["options"], []).append(row)
    for family in families.values():
        best = admitted(family)
        if best is not None:
            found |= {(row["options"], row["steps_per_window"]) for row in family
                      if row["steps_per_window"] >= best["steps_per_window"]}
    return found


def cheapest(rows, where=""):
    """The admitted setting with the least CPU a transient."""
    allowed = admitted_rows(rows)
    found = [row for row in rows if (row["options"], row["steps_per_window"]) in allowed]
    if not found:
        raise StudyError(f"{where}: the sweep admits no setting")
    return min(found, key=lambda row: row["cpu_per_point_s"])


# Study

def step_path(build):
    """The step.toml of the tree that holds the build folder, or the product's own."""
    beside = Path(build).resolve().parent / STEP_TOML
    return beside if beside.exists() else characterise.STEP_RULE


def study_grid(build, record, entry, steps, path):
    kit = load_kit(record["kit"]).for_profile(record["profile"])
    try:
        aged = kit.corner(entry["corner"])
    except KitError as error:
        raise StudyError(f"{record['path']}: {error}") from None
    if not aged.aged:
        raise StudyError(f"{record['path']}: {aged.name} is listed with {entry['members']} members but is fresh")
    corners = (aged.fresh, aged.name)
    cell, pin, state, edge = entry["cell"], entry["pin"], entry["state"], entry["edge"]
    members = [written_tables(Path(build) / "tables" / corner / f"{cell}.json", cell, pin, state, edge)
               for corner in corners]
    written = Written(pin, edge, members)
    if (len(written.slews), len(written.loads)) != (entry["slews"], entry["loads"]) or \
            entry["kept_points"] != len(written.slews) * len(written.loads):
        raise StudyError(f"{record['path']} gives {cell} {pin} {edge} at {aged.name} {entry['slews']} x "
                         f"{entry['loads']}, but its table record holds {len(written.slews)} x {len(written.loads)}")
    decks = group_decks(record, cell, corners)
    recorded = {member["decks"] for member in members}
    if recorded != {sum(map(len, decks.values()))}:
        raise StudyError(f"the table records of {cell} at {'+'.join(corners)} count {sorted(recorded)} decks, the "
                         f"ledger of {record['path']} {sum(map(len, decks.values()))}, so they are not of one run")
    rules = {member["rule"] for member in members}
    if len(rules) != 1:
        raise StudyError(f"the twins of {cell} {pin} were written with different step rules")
    rule = rules.pop()

    checks = written.checks()
    lines = line_needs(checks, written.slews, written.loads, rule.single_error)
    pruning = prune(checks, written.slews, written.loads, rule.single_error, lines)
    projected = prune(checks, written.slews, written.loads, rule.single_error, lines, projected=True)
    return {"build": str(build), "kit": record["kit"], "cell": cell, "corner": aged.name, "base": aged.fresh,
            "pin": pin, "state": state, "edge": edge, "states": len(written.arcs), "slews": written.slews,
            "loads": written.loads,
            "kept_points": entry["kept_points"], "check_points": entry["check_points"], "rounds": entry["rounds"],
            "fixed": entry["fixed"], "members": entry["members"], "rule": rule,
            "cost": pin_cost(decks.get(pin, []), f"{record['path']} {cell} {pin} at {'+'.join(corners)}"),
            "sweep": sweep_of(steps, path, record["kit"], cell, pin, aged.fresh, rule),
            "lines": lines, "pruning": pruning, "projected": projected, "tables": len(checks)}


def study(builds, step=None):
    """Every grid of a twin group in each build folder."""
    found, folders = [], []
    for build in builds:
        records = run_records(build)
        path = Path(step) if step else step_path(build)
        steps = read_steps(path)
        count = 0
        for record in records:
            for entry in record["grids"]:
                if entry["members"] == 2:
                    found.append({**study_grid(build, record, entry, steps, path), "key": len(folders) + 1})
                    count += 1
        folders.append({"key": len(folders) + 1, "build": str(build), "step": str(path), "grids": count,
                        "workers": sorted({str(record["workers"]) for record in records}),
                        "commit": tree_commit(Path(build).resolve().parent)})
    if not found:
        raise StudyError(f"no run record in {', '.join(map(str, builds))} lists an aged grid")
    return found, folders


def is_hinge(grid):
    return grid["edge"] == "rise" and grid["states"] == 1


def tree_commit(folder):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=folder)
    return result.stdout.strip() if result.returncode == 0 else None


# Report

def savings(grid):
    """CPU of the grid's instance points, and what the pruned grids and the cheapest admitted setting would save of
    it at the ledger's CPU per instance point. Check points are taken as unchanged by a pruning."""
    per_point, members = grid["cost"]["per_point_s"], grid["members"]
    grid_cpu = (grid["kept_points"] + grid["check_points"]) * members * per_point
    chosen, best = grid["sweep"]["chosen"], grid["sweep"]["cheapest"]
    ratio = best["cpu_per_point_s"] / chosen["cpu_per_point_s"] if chosen["cpu_per_point_s"] > 0 else math.nan
    return {"grid_cpu_s": grid_cpu,
            "pruned_points": grid["kept_points"] - grid["pruning"].points,
            "pruned_cpu_s": (grid["kept_points"] - grid["pruning"].points) * members * per_point,
            "projected_points": grid["kept_points"] - grid["projected"].points,
            "projected_cpu_s": (grid["kept_points"] - grid["projected"].points) * members * per_point,
            "setting_ratio": ratio, "setting_cpu_s": grid_cpu * (1 - ratio),
            "load_cpu_s": grid["cost"]["decks"] * grid["sweep"]["load_s"]}


def setting_text(row):
    return f"{row['steps_per_window']} steps, {row['options'] or 'own tolerances'}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(header, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    lines += ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |" for row in rows]
    return lines


def place(found):
    if found.slew is None:
        return "every point off the lines kept met exactly"
    return f"{found.table} at {found.slew * 1e9:.4g} ns and {found.load * 1e12:.4g} pF"


def grid_title(grid):
    return f"{grid['cell']} {pin_label(grid)} {grid['edge']} at {grid['corner']}"


def pin_label(grid):
    """The pin and the index of its side state, whose grid is its own."""
    return f"{grid['pin']} state {grid['state']}"


def line_value(line):
    return f"{line.value * 1e9:.4g} ns" if line.axis == 0 else f"{line.value * 1e12:.4g} pF"


def line_list(lines):
    found = []
    for axis, unit, scale in ((0, "ns", 1e9), (1, "pF", 1e12)):
        values = [f"{line.value * scale:.4g}" for line in lines if line.axis == axis]
        if values:
            found.append(f"the {AXES[axis]} line{'s' * (len(values) > 1)} at {', '.join(values)} {unit}")
    return " and ".join(found) or "none"


def counted(lines, projected=False):
    needed = [line for line in lines if line.needed(projected)]
    return (f"{sum(line.axis == 0 for line in needed)} slew, {sum(line.axis == 1 for line in needed)} load",
            f"{sum(line.axis == 0 for line in lines) - sum(line.axis == 0 for line in needed)} slew, "
            f"{sum(line.axis == 1 for line in lines) - sum(line.axis == 1 for line in needed)} load")


def spoken(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def needed_tables(lines):
    """The tables that make lines needed, by how many lines each is the worst of."""
    counts = {}
    for line in lines:
        counts[line.usage.table] = counts.get(line.usage.table, 0) + 1
    return [f"the {name} for {count}" for name, count in sorted(counts.items(), key=lambda item: (-item[1], item[0]))]


def grid_section(number, grid):
    lines, pruning, projected = grid["lines"], grid["pruning"], grid["projected"]
    needed = [line for line in lines if line.needed()]
    spare = [line for line in lines if not line.needed()]
    off_centre = [line for line in spare if line.needed(projected=True)]
    saved = savings(grid)
    chosen, best = grid["sweep"]["chosen"], grid["sweep"]["cheapest"]
    cost = grid["cost"]
    rows = [("kit", grid["kit"]),
            ("corner", f"{grid['corner']} (twin {grid['base']})"),
            ("side states of the pin", grid["states"]),
            ("slews x loads", f"{len(grid['slews'])} x {len(grid['loads'])}"),
            ("kept points, check points", f"{grid['kept_points']}, {grid['check_points']} ({grid['rounds']} rounds)"),
            ("CPU of the grid's points", f"{saved['grid_cpu_s']:.0f} s"),
            ("step rule", f"{setting_text(chosen)}, single error {grid['rule'].single_error:.4%}"),
            ("refinement decks of the pin", f"{cost['decks']} ({cost['cached']} from the cache), "
                                            f"{cost['cpu_s']:.1f} s, {cost['instance_points']} instance points"),
            ("CPU per instance point", f"{cost['per_point_s'] * 1e3:.1f} ms"),
            ("model loading", f"{saved['load_cpu_s']:.1f} s ({cost['decks']} x {grid['sweep']['load_s']:.3f} s)"),
            ("sweep CPU a transient, chosen", f"{chosen['cpu_per_point_s'] * 1e3:.1f} ms"),
            ("cheapest admitted setting", f"{setting_text(best)}, {best['cpu_per_point_s'] * 1e3:.1f} ms a transient"),
            ("lines at a check point of their merged interval", f"{sum(line.at_check for line in lines)} of "
                                                                f"{len(lines)}"),
            ("lines needed", counted(lines)[0]),
            ("lines not needed", counted(lines)[1]),
            ("lines not needed, projected", counted(lines, True)[1]),
            ("spare lines out at once", f"{pruning.at_once.share:.0%} of the bound"),
            ("points after pruning", f"{len(pruning.slews)} x {len(pruning.loads)} = {pruning.points}"),
            ("points after pruning, projected", f"{len(projected.slews)} x {len(projected.loads)} = "
                                                f"{projected.points}")]
    text = [f"### {number} {grid_title(grid)}", "",
            f"The grid's figures from build {grid['key']} are listed below.", "",
            *table(("field", "value"), rows), ""]

    sentences = []
    worst = max(needed, key=lambda line: line.usage.share, default=None)
    if worst:
        sentences.append(f"Of the {len(lines)} interior lines, {len(needed)} are needed. Without one of them the "
                         f"table that misses most is {spoken(needed_tables(needed))}. The line needed most is "
                         f"the {AXES[worst.axis]} line at {line_value(worst)}, without which {place(worst.usage)} "
                         f"uses {worst.usage.share:.0%} of the bound.")
    if spare:
        sentences.append(f"Alone, {line_list(spare)} can each be removed within the bound.")
        if pruning.at_once.share <= 1.0:
            sentences.append(f"All {len(spare)} removed at once hold the bound too, at most "
                             f"{pruning.at_once.share:.0%} of it.")
        else:
            sentences.append(f"All {len(spare)} removed at once do not hold it ({pruning.at_once.share:.0%} at "
                             f"{place(pruning.at_once)}).")
        sentences.append(f"Removed one at a time, they leave {pruning.points} points, at most "
                         f"{pruning.final.share:.0%} of the bound ({place(pruning.final)}), which would save "
                         f"{saved['pruned_points']} kept points and about {saved['pruned_cpu_s']:.0f} s of ngspice "
                         f"CPU.")
        if off_centre:
            sentences.append(f"Projected to the middle of the merged interval, {line_list(off_centre)} would "
                             f"miss the bound, so the refinement's own check could still need "
                             f"{'them' if len(off_centre) > 1 else 'it'}, and the projected pruning leaves "
                             f"{projected.points} points.")
    else:
        sentences.append("No interior line can be removed within the bound.")
    if best is chosen:
        sentences.append("The chosen setting is the cheapest that the sweep admits.")
    else:
        spread = saved["setting_ratio"] * CPU_SPREAD >= 1
        sentences.append(f"The cheapest admitted setting ({setting_text(best)}) takes "
                         f"{saved['setting_ratio']:.0%} of the chosen setting's CPU a transient in the sweep, about "
                         f"{saved['setting_cpu_s']:.0f} s less on this grid"
                         + (", within the sweep's own spread of CPU" if spread else "") + ".")
    return text + [" ".join(sentences), ""]


SUMMARY = ("build", "cell", "corner", "pin edge", "slews x loads", "kept", "check", "CPU/point ms", "CPU s",
           "chosen ms", "cheapest admitted", "its ms", "needed", "not needed", "pruned", "pruned, projected",
           "saved s")


def summary_rows(grids):
    rows = []
    for grid in grids:
        saved = savings(grid)
        chosen, best = grid["sweep"]["chosen"], grid["sweep"]["cheapest"]
        rows.append((grid["key"], grid["cell"], grid["corner"], f"{pin_label(grid)} {grid['edge']}",
                     f"{len(grid['slews'])} x {len(grid['loads'])}", grid["kept_points"], grid["check_points"],
                     f"{grid['cost']['per_point_s'] * 1e3:.1f}", f"{saved['grid_cpu_s']:.0f}",
                     f"{chosen['cpu_per_point_s'] * 1e3:.1f}",
                     "the chosen" if best is chosen else setting_text(best), f"{best['cpu_per_point_s'] * 1e3:.1f}",
                     sum(line.needed() for line in grid["lines"]), sum(not line.needed() for line in grid["lines"]),
                     grid["pruning"].points, grid["projected"].points, f"{saved['pruned_cpu_s']:.0f}"))
    return rows


def totals(grids):
    kept = sum(grid["kept_points"] for grid in grids)
    pruned = sum(grid["pruning"].points for grid in grids)
    projected = sum(grid["projected"].points for grid in grids)
    cpu = sum(savings(grid)["grid_cpu_s"] for grid in grids)
    saved = sum(savings(grid)["pruned_cpu_s"] for grid in grids)
    cheaper = [grid for grid in grids if grid["sweep"]["cheapest"] is not grid["sweep"]["chosen"]]
    text = (f"Over these {len(grids)} grids the pruning keeps {pruned} of {kept} kept points ({pruned / kept:.0%}), "
            f"or {projected} projected to the middles, and saves about {saved:.0f} s of their {cpu:.0f} s of "
            f"ngspice CPU. ")
    text += (f"The sweep admits a cheaper setting than the chosen one on {len(cheaper)} of them." if cheaper else
             "The sweep admits no setting cheaper than the chosen one on any of them.")
    return [text, ""]


def sweep_section(grids):
    """The sweep's CPU a transient at every setting of each rule that the studied grids used."""
    seen, text = {}, []
    for grid in grids:
        seen.setdefault((grid["kit"], grid["cell"], grid["pin"], grid["base"]), grid)
    for (kit, cell, pin, base), grid in seen.items():
        rows = grid["sweep"]["rows"]
        families = list(dict.fromkeys(row["options"] for row in rows))
        steps = sorted({row["steps_per_window"] for row in rows}, reverse=True)
        chosen = grid["sweep"]["chosen"]
        allowed = admitted_rows(rows)
        body = []
        for step in steps:
            cells = []
            for options in families:
                row = next((row for row in rows if (row["steps_per_window"], row["options"]) == (step, options)), None)
                if row is None:
                    cells.append("not run")
                    continue
                mark = " failed" if row["failed"] else " a" if (options, step) in allowed else ""
                cells.append(f"{row['cpu_per_point_s'] * 1e3:.1f}{mark}{' chosen' if row is chosen else ''}")
            body.append((step, *cells))
        text += [f"The rows of {cell} {pin} at {base} are listed below in ms of CPU a transient.", "",
                 *table(("steps a window", *(options or "own tolerances" for options in families)), body), ""]
    return text


def report(grids, folders, command, commit, missing):
    hinges = [grid for grid in grids if is_hinge(grid)]
    others = [grid for grid in grids if not is_hinge(grid)]
    text = ["# Hinge grids of the aged corners", "",
            f"Generated by `{command}` at commit {commit}, from the build folders "
            f"{', '.join(folder['build'] for folder in folders)}. Do not edit. The study runs no deck and changes "
            f"no grid.",
            "", "## 1 Method", "",
            "Each grid of a twin group is read from the table records of the fresh twin and the aged corner "
            "(build/tables/CORNER/CELL.json) and from the kit's run record (build/budget/run_PROFILE_KIT.json). The "
            "tables checked are those of the refinement: each grid belongs to one side state, and its tables are the "
            "delay and transition of every member and the aged-minus-fresh shift of each, with characterise.value_bound and characterise.shift_bound at "
            "the single error of the pin's step rule.",
            "",
            "An interior slew or load line is needed when, with that line alone removed, bilinear interpolation "
            "between the lines kept misses a written value on the removed line by more than its bound. The "
            "refinement checks a merged interval at its middle (characterise.cell_checks). The records hold the "
            "kept points only, not the values that the build simulated at its check points, so every written point "
            "off the lines kept is read as a check point of the kept cell that holds it. Interpolating the written "
            "tables to a cell's middle would give errors no larger than those at the removed line, so it adds "
            "nothing. Where a removed line sits at a check point of its merged interval (its middle, or its "
            "geometric middle), the check along that axis is the refinement's own, and each grid gives how many "
            "lines do. Because a removed line is often off the middle of its merged interval, each share of the bound "
            "is also projected to that middle as a constant curvature would be, ((b - a) / 2)^2 / ((x - a)(b - x)) "
            "times the share at x, and every count is given both ways.",
            "",
            "The lines not needed are then removed at once, and separately one at a time from the least used, each "
            "left out only while the bound holds at every written point off the lines kept. The order follows the "
            "share of the bound and not the points a line carries, so a pruning is one that holds and not the "
            "smallest. The CPU per instance "
            "point is the ngspice CPU of the pin's refinement decks of the twin group (every round, no probe) over "
            "their instance points, from the run record's ledger, with the model loading of each deck included. "
            "The rise and fall points of a pin share these decks, so both grids of a pin get one figure. A deck "
            "from the cache counts with the CPU of the run that filled it. The settings are the step sweep's rows "
            "in step.toml, whose CPU is that of one transient of the twin group less the model loading. A setting is "
            "admitted when its errors and those of every finer step with its options keep within the sweep's rule. "
            "Savings are taken at the ledger's CPU per instance point, with the check points left unchanged.", "",
            "## 2 Builds", "",
            "The build folders read are listed below. A run record does not name the commit its build was made at, "
            "so the commit given is that of the tree holding the folder when this report was written.", "",
            *table(("build", "folder", "tree commit", "workers", "step rules read", "aged grids"),
                   [(folder["key"], folder["build"], folder["commit"] or "none", ", ".join(folder["workers"]),
                     folder["step"], folder["grids"]) for folder in folders]), ""]
    if missing:
        text += ["The grids below were not studied.", "", *(f"- {entry}" for entry in missing), ""]
    text += ["## 3 Aged rise grids", "",
             "The aged rise grids, one a pin and side state, are summarised below. CPU/point is the ledger's "
             "CPU per instance point at the chosen setting, chosen and its ms are the sweep's CPU a transient at the "
             "chosen and the cheapest admitted setting, and saved is the CPU that the pruning would save.", "",
             *table(SUMMARY, summary_rows(hinges)), "", *totals(hinges)]
    for index, grid in enumerate(hinges, 1):
        text += grid_section(f"3.{index}", grid)
    text += ["## 4 Other aged grids", "",
             "Every other grid of a twin group is summarised below with the same figures, so that the cost of the "
             "aged corners can be seen whole.", "", *table(SUMMARY, summary_rows(others)), ""]
    for index, grid in enumerate(others, 1):
        text += grid_section(f"4.{index}", grid)
    text += ["## 5 Step sweep settings", "",
             "The sweep's CPU a transient is given below for every setting it ran. An a marks a setting that the "
             "sweep admits, chosen the setting of the rule, and failed a run that stopped.", "",
             *sweep_section(grids)]
    return "\n".join(text).rstrip() + "\n"


def own_commit():
    commit = tree_commit(ROOT) or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "jiage/studies/hinge.py"], capture_output=True,
                             text=True, cwd=ROOT).stdout.strip()
    return f"{commit} with jiage/studies/hinge.py not committed" if changed else commit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.studies.hinge",
                                     description="Cost of a point and need of each grid line of the aged grids "
                                                 "of one or more builds.")
    parser.add_argument("--build", nargs="+", default=[str(BUILD)], metavar="FOLDER",
                        help="build folders to read (default the repository's build/)")
    parser.add_argument("--out", default=str(REPORT), help="report to write")
    parser.add_argument("--step", help="step.toml to read (default that of the tree holding each build folder, "
                                       "else the product's own)")
    parser.add_argument("--not-studied", action="append", default=[], dest="missing", metavar="TEXT",
                        help="a grid or build not studied and why, repeatable, stated in the report")
    arguments = parser.parse_args(argv)
    try:
        grids, folders = study(arguments.build, arguments.step)
    except (StudyError, KitError) as error:
        print(f"hinge study failed: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python3 -m jiage.studies.hinge", "--build", *arguments.build, "--out", arguments.out,
                        *(["--step", arguments.step] if arguments.step else []),
                        *(f"--not-studied '{entry}'" for entry in arguments.missing)])
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(report(grids, folders, command, own_commit(), arguments.missing))
    for grid in grids:
        pruning = grid["pruning"]
        print(f"{grid['kit']} {grid_title(grid)}: {len(grid['slews'])} x {len(grid['loads'])}, "
              f"{sum(line.needed() for line in grid['lines'])} lines needed, "
              f"{sum(not line.needed() for line in grid['lines'])} not, {pruning.points} points after pruning "
              f"({grid['projected'].points} projected), {grid['cost']['per_point_s'] * 1e3:.1f} ms a point")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
