# ----------------------------------------------------------------------
#  budget.py   CPU budget report from the measured runs
# ----------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from jiage import logic, models, spice
from jiage.cli import typical
from jiage.kit import ROOT, KitError, all_kits
from jiage.studies import step

CORES         = 2
CI_LIMIT_MIN  = 60
CI_PLAN_MIN   = 55
LOAD_RUNS     = 3
FINE_STEPS    = 800
OLD_STEPS     = 400
BEFORE_COMMIT = "de039b7"

CI_STEPS      = ("apt-get install", "make install", "make library", "make check", "make test")
CI_TOTAL      = ".ci/run"
SIGNOFF_STEP  = "signoff run "

# Rows of architecture.md section 13.3, 2-core targets in minutes
TARGETS = (
    ("install",           3, "install (apt and pip)"),
    ("extraction",        1, "Magic RC extraction, 5 sky130 cells"),
    ("characterisation", 25, "delay, slew, capacitance, leakage and energy, 9 cells, 6 corners"),
    ("checks",            3, "stress operating points and own checks"),
    ("signoff",          15, "signoff run, both kits, with single-cell fault builds"),
    ("studies",           6, "studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter)"),
    ("tests",             2, "tests"),
)
SHORT = {"extraction": "Magic RC extraction"}

TOOK   = re.compile(r"^== took (\d+) s: (.+?)\s*$")
FAILED = re.compile(r"^== FAILED: (.+?)\s*$")
CHECK  = re.compile(r"^aging shift took (\d+) s on (\d+) workers, (\d+) s of ngspice CPU$")
FAULTS = re.compile(r"^[A-Z]+\s+faults\s+.*, (\d+) s$")


class BudgetError(RuntimeError):
    pass


@dataclasses.dataclass
class DeckEntry:
    name: str
    kit: str
    cell: str
    stage: str
    cpu_s: float
    cached: bool
    transients: int
    instance_points: int
    pin: str | None = None
    corner: str | None = None

    @property
    def delay(self):
        return self.transients > 0


@dataclasses.dataclass
class GridEntry:
    kit: str
    cell: str
    corner: str
    pin: str
    edge: str | None
    slews: int
    loads: int
    tables: int
    members: int
    kept_points: int
    check_points: int
    rounds: int
    fixed: bool | None


@dataclasses.dataclass
class Run:
    path: Path
    wall_s: float
    workers: int
    decks: list
    grids: list

    def decks_of(self, kit):
        return [deck for deck in self.decks if deck.kit == kit]

    def cpu_s(self, kit, stages=None):
        """CPU of every deck, a cached one at the CPU of the run that filled its cache folder."""
        return sum(deck.cpu_s for deck in self.decks_of(kit) if stages is None or stages(deck.stage))

    def cells_of(self, kit):
        return list(dict.fromkeys(deck.cell for deck in self.decks_of(kit)))


@dataclasses.dataclass
class OldRun(Run):
    shared_grids: dict = dataclasses.field(default_factory=dict)


# Record fields

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"the {what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"the {what} {path} is not readable JSON ({error})") from None


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"the {what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"the {what} {path} is not readable TOML ({error})") from None


def field(entry, name, kind, where):
    """One field of a record entry, checked for its type; counts and times must not be negative."""
    if not isinstance(entry, dict):
        raise BudgetError(f"{where} is not a table")
    if name not in entry:
        raise BudgetError(f"{where} has no {name}")
    value = entry[name]
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind is float:
        good = number and math.isfinite(value) and value >= 0
    elif kind is int:
        good = number and value == int(value) and value >= 0
        value = int(value) if good else value
    else:
        good = isinstance(value, kind)
    if not good:
        names = {float: "a time", int: "a count", bool: "true or false", str: "a name", list: "a list",
                 dict: "a table"}
        raise BudgetError(f"{where}: {name} is {value!r}, not {names[kind]}")
    return value


def kit_of(cell, kits, where):
    for kit in kits:
        if cell in kit.cells:
            return kit.name
    raise BudgetError(f"{where}: no kit in kits/*.toml holds the cell {cell!r}")


def corner_of(name, kit_name, kits, where):
    kit = next(kit for kit in kits if kit.name == kit_name)
    if name not in [corner.name for corner in kit.corners]:
        raise BudgetError(f"{where}: {kit_name} has no corner {name!r}")
    return name


# Run records

def read_run(path, kits):
    """A run record of the current code: twin decks with stages and instance points, a grid per pin."""
    path = Path(path)
    record = read_json(path, "run record")
    wall_s = field(record, "wall_s", float, path)
    workers = field(record, "workers", int, path)
    decks = []
    for index, entry in enumerate(field(record, "decks", list, path), 1):
        where = f"{path}, deck {index}"
        name = field(entry, "deck", str, where)
        cell = (name.split() or [""])[0]
        decks.append(DeckEntry(name, kit_of(cell, kits, where), cell, field(entry, "stage", str, where),
                               field(entry, "cpu_s", float, where), field(entry, "cached", bool, where),
                               field(entry, "transients", int, where), field(entry, "instance_points", int, where)))
    if "grids" not in record:
        raise BudgetError(f"{path} has no grids")
    return Run(path, wall_s, workers, decks, read_grids(record["grids"], path, kits))


def read_runs(paths, kits):
    """The run records of one build, one a kit since each run keeps a record per profile and kit, as one run
    whose wall time is the longest record's."""
    runs = [read_run(path, kits) for path in paths]
    if not runs:
        raise BudgetError("no run record is given")
    return Run(runs[0].path, max(run.wall_s for run in runs), runs[0].workers,
               [deck for run in runs for deck in run.decks], [grid for run in runs for grid in run.grids])


def shipped_records(folder):
    """The shipped profile's run records in a build's budget folder, or the single record of an earlier run."""
    folder = Path(folder)
    found = sorted(folder.glob("run_eol10y_*.json"))
    return found or [folder / "run.json"]


def read_grids(grids, path, kits):
    """Grid entries, one a pin and output edge of a cell at a corner group."""
    if not isinstance(grids, list):
        raise BudgetError(f"{path}: grids is not a list")
    found = []
    for index, entry in enumerate(grids, 1):
        where = f"{path}, grid {index}"
        cell = field(entry, "cell", str, where)
        kit = entry.get("kit") or kit_of(cell, kits, where)
        if kit != kit_of(cell, kits, where):
            raise BudgetError(f"{where}: {cell} is not a cell of {kit}")
        found.append(GridEntry(
            kit, cell, corner_of(field(entry, "corner", str, where), kit, kits, where), field(entry, "pin", str, where),
            field(entry, "edge", str, where) if "edge" in entry else None,
            *(field(entry, name, int, where) for name in ("slews", "loads", "tables", "members", "kept_points",
                                                          "check_points", "rounds")),
            field(entry, "fixed", bool, where) if "fixed" in entry else None))
    if not found:
        raise BudgetError(f"{path} holds no grid")
    return found


def read_old_run(path, kits):
    """A run record of commit de039b7: one instance a deck, one grid shared by a cell's pins at a corner group."""
    path = Path(path)
    record = read_json(path, "earlier run record")
    wall_s = field(record, "wall_s", float, path)
    workers = field(record, "workers", int, path)
    decks = []
    for index, entry in enumerate(field(record, "decks", list, path), 1):
        where = f"{path}, deck {index}"
        name = field(entry, "deck", str, where)
        words = name.split() or [""]
        kit = kit_of(words[0], kits, where)
        transients = field(entry, "transients", int, where)
        probe = "probe" in name
        pin = corner = None
        if transients and not probe:
            if len(words) < 3:
                raise BudgetError(f"{where}: the delay deck {name!r} names no pin and corner")
            pin, corner = words[1], corner_of(words[2], kit, kits, where)
        decks.append(DeckEntry(name, kit, words[0], "probe" if probe else "delay" if transients else "other",
                               field(entry, "cpu_s", float, where), field(entry, "cached", bool, where),
                               transients, transients, pin, corner))
    shared = {}
    for key, entry in field(record, "grids", dict, path).items():
        names = key.split()
        if len(names) != 2 or not isinstance(entry, list) or len(entry) != 2 or not all(
                isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in entry):
            raise BudgetError(f"{path}: the grid {key!r} is not a cell and corner with counts of slews and loads")
        kit = kit_of(names[0], kits, f"{path}, grid {key!r}")
        shared[(names[0], corner_of(names[1], kit, kits, f"{path}, grid {key!r}"))] = tuple(entry)
    if not shared:
        raise BudgetError(f"{path} holds no grid")
    return OldRun(path, wall_s, workers, decks, [], shared)


def old_points(old, cell, corner, pin):
    """Kept and check points of one pin before, or None where the earlier build has no such grid. A shared grid
    is kept on every pin, and every delay transient of the pin beyond it was a check point."""
    if (cell, corner) not in old.shared_grids:
        return None
    slews, loads = old.shared_grids[(cell, corner)]
    simulated = sum(deck.transients for deck in old.decks
                    if deck.cell == cell and deck.corner == corner and deck.pin == pin)
    if not simulated:
        return None
    if simulated < slews * loads:
        raise BudgetError(f"{old.path}: {cell} {pin} at {corner} simulated {simulated} points, fewer than its "
                          f"grid of {slews} by {loads}")
    return slews * loads, simulated - slews * loads


# Step sweep

def read_step(path, kits):
    """The committed step rules, per kit a table per swept cell and in it one per input pin, each checked against
    the rule of the study."""
    path = Path(path)
    data = read_toml(path, "step sweep")
    made = re.search(r"at commit (\w+)", path.read_text())
    if not made:
        raise BudgetError(f"{path} does not name the commit that swept it")
    sweeps = {}
    for kit in kits:
        if kit.name not in data:
            raise BudgetError(f"{path} has no sweep of {kit.name}")
        cells = field(data, kit.name, dict, path)
        if not cells:
            raise BudgetError(f"{path}, [{kit.name}] holds no cell table")
        sweeps[kit.name] = {}
        for cell, table in cells.items():
            where = f"{path}, [{kit.name}.{cell}]"
            if not isinstance(table, dict):
                raise BudgetError(f"{path}, [{kit.name}]: {cell} is not a cell table")
            if cell not in kit.cells:
                raise BudgetError(f"{where}: {cell} is not a cell of {kit.name}")
            sweeps[kit.name][cell] = read_cell_sweeps(table, path, kit, cell, kits)
    return made[1], sweeps


def read_cell_sweeps(table, path, kit, cell, kits):
    """The sweep of each input pin of one cell, a table per pin inside the cell's table."""
    where = f"{path}, [{kit.name}.{cell}]"
    if not any(isinstance(entry, dict) for entry in table.values()):
        raise BudgetError(f"{where} holds no pin table")
    inputs = kit.cell_view(cell, typical(kit)).inputs
    pins = {}
    for pin, entry in table.items():
        at = f"{path}, [{kit.name}.{cell}.{pin}]"
        if not isinstance(entry, dict):
            raise BudgetError(f"{where}: {pin} is not a pin table")
        if pin not in inputs:
            raise BudgetError(f"{at}: {pin} is not an input pin of {cell}")
        pins[pin] = read_pin_sweep(entry, at, kit, kits)
    return pins


def read_pin_sweep(table, where, kit, kits):
    entry = {"steps_per_window": field(table, "steps_per_window", int, where),
             "options":          field(table, "options", str, where),
             "single_error":     field(table, "single_error", float, where),
             "corners":          field(table, "corners", list, where),
             "points":           field(table, "points", int, where),
             "load_s":           field(table, "load_s", float, where)}
    if not entry["corners"] or not all(isinstance(name, str) for name in entry["corners"]):
        raise BudgetError(f"{where}: corners is not a list of corner names")
    for name in entry["corners"]:
        corner_of(name, kit.name, kits, where)

    # Sweep rows
    rows = []
    for index, row in enumerate(field(table, "sweep", list, where), 1):
        at = f"{where} sweep row {index}"
        failed = field(row, "failed", str, at) if "failed" in row else ""
        rows.append({"options":          field(row, "options", str, at),
                     "steps_per_window": field(row, "steps_per_window", int, at),
                     "single_error":     error_field(row, "single_error", failed, at),
                     "single_at":        field(row, "single_at", str, at),
                     "difference_usage": error_field(row, "difference_usage", failed, at),
                     "difference_at":    field(row, "difference_at", str, at),
                     "cpu_per_point_s":  field(row, "cpu_per_point_s", float, at),
                     "failed":           failed})
    rows.sort(key=lambda row: (row["options"], -row["steps_per_window"]))
    settings = [(row["options"], row["steps_per_window"]) for row in rows]
    for options, steps in settings:
        if settings.count((options, steps)) > 1:
            raise BudgetError(f"{where}: {steps} steps per window with options \"{options}\" appear twice in "
                              "the sweep")
    for needed in (FINE_STEPS, OLD_STEPS):
        if ("", needed) not in settings:
            raise BudgetError(f"{where}: the sweep has no row at {needed} steps per window with ngspice's own "
                              "tolerances")

    # Recorded rule
    try:
        picked = step.chosen(rows)
    except step.StudyError as error:
        raise BudgetError(f"{where}: {error}") from None
    if (picked["steps_per_window"], picked["options"]) != (entry["steps_per_window"], entry["options"]):
        raise BudgetError(f"{where}: steps_per_window is {entry['steps_per_window']} and options is "
                          f"\"{entry['options']}\", but the rule picks {picked['steps_per_window']} with "
                          f"\"{picked['options']}\" from the sweep rows")
    return {**entry, "rows": rows}


def error_field(row, name, failed, where):
    """An error of a sweep row, which is infinite exactly where its deck failed."""
    if not failed:
        return field(row, name, float, where)
    if row.get(name) != math.inf:
        raise BudgetError(f"{where}: the deck failed, so {name} must be inf, not {row.get(name)!r}")
    return math.inf


def tolerances(options):
    return f"`{options}`" if options else "ngspice's own tolerances"


def each_pin(cells):
    """Cell, pin and sweep of every swept input pin of one kit, in the order of the file."""
    return [(cell, pin, sweep) for cell, pins in cells.items() for pin, sweep in pins.items()]


def per_instance_s(sweep, steps, options=""):
    """CPU of one instance point of a pin's sweep at the given setting. Each transient of the sweep simulates
    every corner listed."""
    row = next(row for row in sweep["rows"] if (row["steps_per_window"], row["options"]) == (steps, options))
    return row["cpu_per_point_s"] / len(sweep["corners"])


# CI logs

def read_ci_log(path, required, failed_steps=None):
    """Seconds of each step of a log. A failed step stops the reading, unless failed_steps collects it, as it does
    for the scratch build, whose unfinished cells are expected to fail checks."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"the CI log {path} is missing")
    steps = {}
    for line in path.read_text(errors="replace").splitlines():
        failed = FAILED.match(line)
        if failed and failed_steps is not None:
            failed_steps.append(failed[1])
        elif failed:
            raise BudgetError(f"{path}: the step {failed[1]} failed, so the run's times are not a budget")
        took = TOOK.match(line)
        if took:
            if took[2] in steps:
                raise BudgetError(f"{path} times {took[2]} twice")
            steps[took[2]] = int(took[1])
    for name in required:
        if name not in steps:
            raise BudgetError(f"{path} has no '== took' line for {name}")
    return steps


def read_ci_check(path):
    """Wall time, workers and ngspice CPU of the aging-shift check in make check, from its own line in the log."""
    found = [CHECK.match(line) for line in Path(path).read_text(errors="replace").splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BudgetError(f"{path} holds {len(found)} lines of the aging-shift check's time, not one")
    return {"wall_s": int(found[0][1]), "workers": int(found[0][2]), "cpu_s": int(found[0][3])}


def read_ci_faults(path, kits):
    """Seconds of the planted faults in each kit's signoff run, from signoff's faults line in the log."""
    found, current = {}, None
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("== " + SIGNOFF_STEP):
            current = signoff_kit(line.removeprefix("== " + SIGNOFF_STEP).split()[0], kits)
        elif TOOK.match(line):
            current = None
        elif current and FAULTS.match(line):
            found[current] = int(FAULTS.match(line)[1])
    for kit in kits:
        if kit.name not in found:
            raise BudgetError(f"{path} has no faults line in the signoff run of {kit.name}")
    return found


def signoff_kit(config, kits):
    """The kit that a signoff configuration of this project checks, through its limits file."""
    path = ROOT / config
    settings = read_toml(path, "signoff configuration")
    name = settings.get("kit")
    if name is None and "include" in settings:
        name = read_toml(ROOT / settings["include"], "signoff limits").get("kit")
    for kit in kits:
        if kit.data.get("signoff_kit") == name:
            return kit.name
    raise BudgetError(f"{path} checks the signoff kit {name!r}, which no kit in kits/*.toml names")


def signoff_steps(steps, path, kits):
    """Wall time of each kit's signoff run, from the log."""
    found = {}
    for name, seconds in steps.items():
        if name.startswith(SIGNOFF_STEP):
            found[signoff_kit(name.removeprefix(SIGNOFF_STEP).split()[0], kits)] = (name, seconds)
    for kit in kits:
        if kit.name not in found:
            raise BudgetError(f"{path} has no '== took' line for a signoff run of {kit.name}")
    return found


# Scratch build

def read_signoff(folder, kits):
    """Each check's seconds per kit, from signoff's report.json files."""
    found = {}
    for path in sorted(Path(folder).glob("*/report.json")):
        report = read_json(path, "signoff report")
        checks = field(report, "checks", dict, path)
        seconds = {name: field(check, "seconds", float, f"{path}, check {name}") for name, check in checks.items()}
        kit = signoff_kit(f"signoff/{path.parent.name}.toml", kits)
        if kit in found:
            raise BudgetError(f"{folder} holds two signoff reports of {kit}")
        failed = [name for name, check in checks.items() if field(check, "status", str, f"{path}, check {name}")
                  == "fail"]
        found[kit] = {"name": path.parent.name, "verdict": str(report.get("verdict", "not recorded")),
                      "seconds": seconds, "failed": failed}
    for kit in kits:
        if kit.name not in found:
            raise BudgetError(f"{folder} holds no signoff report of {kit.name}")
    return found


def read_scratch(folder, kits):
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"the scratch build {folder} is missing")
    run = read_runs(shipped_records(folder / "build" / "budget"), kits)
    for kit in kits:
        if not run.decks_of(kit.name):
            raise BudgetError(f"{run.path} holds no deck of {kit.name}")
    log = folder / "ci.log"
    failed = []
    steps = read_ci_log(log, (), failed)
    return {"run": run, "steps": steps, "failed": failed, "signoff_wall": signoff_steps(steps, log, kits),
            "signoff": read_signoff(folder / "build" / "signoff", kits),
            "check": read_check(folder / "build" / "verify" / "aging_shift.json", kits)}


def read_check(path, kits):
    """Decks and ngspice CPU of the aging-shift check per kit, aged corner and cell, from its record."""
    record = read_json(path, "aging-shift record")
    entries = record.get("cpu") if isinstance(record, dict) else None
    if not isinstance(entries, list) or not entries:
        raise BudgetError(f"{path} holds no CPU of the check's cells")
    tables = record.get("tables")
    if not isinstance(tables, list) or not tables:
        raise BudgetError(f"{path} holds no table of the check")
    names = {kit.name for kit in kits}
    found = []
    for number, entry in enumerate(entries):
        where = f"{path}, cpu entry {number}"
        kit = field(entry, "kit", str, where)
        if kit not in names:
            raise BudgetError(f"{where} names the kit {kit}, which is not a kit of the project")
        found.append({"kit": kit, "corner": field(entry, "corner", str, where),
                      "cell": field(entry, "cell", str, where), "decks": field(entry, "decks", int, where),
                      "cpu_s": field(entry, "cpu_s", float, where)})
    usage = max(field(entry, "usage", float, f"{path}, table {number}") for number, entry in enumerate(tables))
    step_usage = max(field(entry, "step_usage", float, f"{path}, table {number}")
                     for number, entry in enumerate(tables))
    return {"cpu": found, "usage": usage, "step_usage": step_usage, "steps": field(record, "steps", int, path)}


PROGRESS = re.compile(r"^jiage: (.+?)  (\d+) of (\d+) decks  CPU (\d+) s  (done|about .+ left)$")


def read_progress(path):
    """Stages of a build from its progress lines: decks done of the total and CPU so far, by stage in order."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"the build log {path} is missing")
    stages = {}
    for line in path.read_text(errors="replace").splitlines():
        found = PROGRESS.match(line)
        if found:
            stages[found[1]] = {"done": int(found[2]), "total": int(found[3]), "cpu_s": float(found[4]),
                                "finished": found[5] == "done"}
    if not stages:
        raise BudgetError(f"{path} holds no progress line")
    return stages


def read_unfinished(logs, step_path, kits):
    """An unfinished scratch build: the progress of each attempt, and the step sweep over its cells."""
    attempts = [(Path(path), read_progress(path)) for path in logs]
    _, sweeps = read_step(step_path, kits)
    return {"attempts": attempts, "sweeps": sweeps}


# Measurements

def side_state_arcs(kit):
    """Side-state arcs per cell of the kit, from the shipped functions."""
    return {cell: len(logic.arcs(kit.cell_view(cell, typical(kit)))) for cell in kit.cells}


def input_counts(kit):
    """Input pins per cell of the kit, from the shipped views."""
    return {cell: len(kit.cell_view(cell, typical(kit)).inputs) for cell in kit.cells}


def slow_corner(kit):
    for corner in kit.corners:
        if not corner.typical and not corner.aged:
            return corner
    raise BudgetError(f"kit {kit.name} has no slow fresh corner")


def measure_loads(kits):
    """Median CPU of a model load per kit, the full section against the product decks' lines."""
    found = {}
    for kit in kits:
        corner = slow_corner(kit)
        lines, shared = models.product_lines(kit, corner)
        full, product = [], []
        for index in range(LOAD_RUNS):
            full.append(step.model_load_s(kit, corner, kit.model_lines(corner), (), f"budget full {index}"))
            product.append(step.model_load_s(kit, corner, lines, shared, f"budget product {index}"))
        found[kit.name] = {"section": corner.section, "full_s": statistics.median(full),
                           "product_s": statistics.median(product)}
    return found


# Estimate

def is_stress(stage):
    return stage == "stress"


def kit_figures(scratch, arcs, inputs):
    """Per kit, the measured CPU of each cell that the scratch build holds, the arcs of its multi-input cells and
    of the cells it does not hold, and signoff's times."""
    run = scratch["run"]
    figures = {}
    for kit, cell_arcs in arcs.items():
        built = run.cells_of(kit)
        missing = [cell for cell in built if cell not in cell_arcs]
        if missing:
            raise BudgetError(f"{run.path}: {missing[0]} is not a cell of {kit}")
        built_arcs = sum(cell_arcs[cell] for cell in built)
        if not built_arcs:
            raise BudgetError(f"{run.path}: the cells of {kit} that were built have no side-state arc")

        # Cells measured and scaled
        multi = [cell for cell in built if inputs[kit][cell] > 1]
        unbuilt = [cell for cell in cell_arcs if cell not in built]
        decks = run.decks_of(kit)
        cpu_s = {cell: sum(deck.cpu_s for deck in decks if deck.cell == cell and not is_stress(deck.stage))
                 for cell in built}
        stress_s = {cell: sum(deck.cpu_s for deck in decks if deck.cell == cell and is_stress(deck.stage))
                    for cell in built}
        idle = [cell for cell in multi if not cpu_s[cell]]
        if idle:
            raise BudgetError(f"{run.path} holds no characterisation deck of {idle[0]}, so it gives no CPU per arc")

        # Signoff
        seconds = scratch["signoff"][kit]["seconds"]
        faults_run = "faults" in seconds
        faults_s = seconds.get("faults", 0.0)
        signoff_s = scratch["signoff_wall"][kit][1]
        if faults_s > signoff_s:
            raise BudgetError(f"the planted faults of {kit} took {faults_s:.0f} s, longer than its whole signoff "
                              f"run ({signoff_s} s)")
        figures[kit] = {"cells": len(cell_arcs), "arcs": sum(cell_arcs.values()), "built": built,
                        "built_arcs": built_arcs, "multi": multi,
                        "multi_arcs": sum(cell_arcs[cell] for cell in multi), "unbuilt": unbuilt,
                        "unbuilt_arcs": sum(cell_arcs[cell] for cell in unbuilt), "cpu_s": cpu_s,
                        "stress_s": stress_s, "signoff_s": signoff_s, "faults_s": faults_s,
                        "faults_run": faults_run}
    return figures


def check_figures(check, arcs, inputs):
    """Per kit, the aging-shift check's CPU of each cell that the scratch build checked, and its nine-cell time on
    CORES cores, each cell not checked taken at the CPU per side-state arc of the kit's checked multi-input
    cells."""
    figures = {}
    for kit, cell_arcs in arcs.items():
        cpu_s = {}
        for entry in check["cpu"]:
            if entry["kit"] != kit:
                continue
            if entry["cell"] not in cell_arcs:
                raise BudgetError(f"the aging-shift record names {entry['cell']}, which is not a cell of {kit}")
            cpu_s[entry["cell"]] = cpu_s.get(entry["cell"], 0.0) + entry["cpu_s"]
        multi = [cell for cell in cpu_s if inputs[kit][cell] > 1]
        unchecked = [cell for cell in cell_arcs if cell not in cpu_s]
        unchecked_arcs = sum(cell_arcs[cell] for cell in unchecked)
        if unchecked_arcs and not multi:
            raise BudgetError(f"the scratch build checked no multi-input cell of {kit}, so "
                              f"{', '.join(unchecked)} cannot be scaled")
        per_arc_s = sum(cpu_s[cell] for cell in multi) / sum(cell_arcs[cell] for cell in multi) if multi else None
        figures[kit] = {"cpu_s": cpu_s, "arcs": {cell: cell_arcs[cell] for cell in cpu_s}, "per_arc_s": per_arc_s,
                        "unchecked_arcs": unchecked_arcs,
                        "nine_s": (sum(cpu_s.values()) + (per_arc_s or 0.0) * unchecked_arcs) / CORES}
    return figures


def estimate(figures, ci_steps, checks=None, ci_check=None):
    """Seconds on 2 cores per row of section 13.3, None where no input times the row, and the per-kit terms. A
    built cell counts at its measured CPU, and a cell not built at the CPU per arc of the built multi-input
    cells. With the check's figures, make check's own aging-shift time gives way to the check's nine-cell
    estimate."""
    terms = {}
    for kit, entry in figures.items():
        per_arc_s = stress_per_arc_s = None
        if entry["multi_arcs"]:
            per_arc_s = sum(entry["cpu_s"][cell] for cell in entry["multi"]) / entry["multi_arcs"]
            stress_per_arc_s = sum(entry["stress_s"][cell] for cell in entry["multi"]) / entry["multi_arcs"]
        elif entry["unbuilt_arcs"]:
            raise BudgetError(f"the scratch build holds no multi-input cell of {kit}, so "
                              f"{', '.join(entry['unbuilt'])}, which it did not build, cannot be scaled")
        unbuilt = entry["unbuilt_arcs"]
        scale = entry["arcs"] / entry["built_arcs"]
        terms[kit] = {"per_arc_s": per_arc_s,
                      "characterisation_s": (sum(entry["cpu_s"].values()) + (per_arc_s or 0.0) * unbuilt) / CORES,
                      "stress_s": (sum(entry["stress_s"].values()) + (stress_per_arc_s or 0.0) * unbuilt) / CORES,
                      "signoff_s": (entry["signoff_s"] - entry["faults_s"]) * scale + entry["faults_s"]}
    rows = {"install": ci_steps["apt-get install"] + ci_steps["make install"],
            "extraction": None,
            "characterisation": sum(term["characterisation_s"] for term in terms.values()),
            "checks": sum(term["stress_s"] for term in terms.values()) + ci_steps["make check"]
                      + (sum(entry["nine_s"] for entry in checks.values()) - ci_check["wall_s"] if checks else 0.0),
            "signoff": sum(term["signoff_s"] for term in terms.values()),
            "studies": 0.0,
            "tests": ci_steps["make test"]}
    return rows, terms


# Tables

def fixed(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def minutes(seconds):
    return "" if seconds is None else f"{seconds / 60:.1f}"


def table(headers, rows):
    """A Markdown table with its columns padded, numbers to the right."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(headers, *rows)]
    numeric = [all(re.fullmatch(r"-?[\d.,]+ ?%?|", row[index]) for row in rows) for index in range(len(headers))]

    def line(cells, header=False):
        padded = [text.ljust(width) if header or not number else text.rjust(width)
                  for text, width, number in zip(cells, widths, numeric)]
        return "| " + " | ".join(padded) + " |"

    return [line(headers, True), "|" + "|".join("-" * (width + 2) for width in widths) + "|",
            *(line(row) for row in rows), ""]


def grid_table(grids):
    edges = any(grid.edge for grid in grids)
    headers = ["cell", "corner", "pin", *(["edge"] if edges else []), "slews", "loads", "tables", "members",
               "kept points", "check points", "check per kept", "rounds", "fixed"]
    rows = []
    for grid in grids:
        rows.append([grid.cell, grid.corner, grid.pin, *([grid.edge or ""] if edges else []), grid.slews, grid.loads,
                     grid.tables, grid.members, grid.kept_points, grid.check_points,
                     f"{grid.check_points / grid.kept_points:.2f}" if grid.kept_points else "",
                     grid.rounds, {True: "yes", False: "no", None: "not recorded"}[grid.fixed]])
    return table(headers, rows)


def steps_table(steps):
    return table(["step", "time (s)", "time (min)"],
                 [[f"`{name}`", seconds, minutes(seconds)] for name, seconds in steps.items()])


# Report

def introduction(inputs, step_commit):
    labels = inputs["labels"]
    lines = [
        "# CPU budget",
        "",
        f"CI must end within {CI_LIMIT_MIN} minutes on a machine that may have only {CORES} cores. A build costs "
        "the model load of every deck, the CPU of every simulated point, which the step limit and integration "
        "options set, and the number of points, which refinement sets. Each ngspice run is one thread, and its "
        "CPU time is read from the operating system for the child process. A deck found in the cache counts at "
        "the CPU of the run that filled it.",
        "",
        "The figures were read from the files below, except the model loads of section 1.1, which were measured "
        "while this report was generated.",
        "",
    ]
    # File names only, because the runs' folders are those of the machine that made them
    return lines + table(["input", "file", "run"],
                         [["build after", ", ".join(f"`{Path(path).name}`" for path in inputs["run"]), labels["run"]],
                          ["build before", f"`{Path(inputs['before']).name}`", labels["before"]],
                          ["step sweep", f"`{inputs['step']}`", f"the step study at commit {step_commit}"],
                          ["timed CI run", f"`{Path(inputs['ci_log']).name}`", labels["ci"]],
                          ["scratch build", ", ".join(f"`{Path(path).name}`" for path in inputs["scratch"]),
                           labels["scratch"]]])


def levers_section(labels, names, run, old, loads, step_commit, sweeps):
    lines = [
        "## 1 Levers",
        "",
        f"Each lever is compared over a whole inverter build per kit. The build before is {labels['before']}, "
        f"and the build after is {labels['run']}.",
        "",
        "### 1.1 Model load",
        "",
        f"Each load is the median CPU of {LOAD_RUNS} ngspice runs, made by this generator at commit "
        f"{labels['commit']}, that load the models of the kit's slow corner section and solve one resistor. The "
        "full section is the kit's own, and the product lines are those that product decks load. The load CPU is "
        "the load times the delay decks (probes and rounds) of the build after.",
        "",
    ]
    rows = []
    for kit in names:
        decks = sum(1 for deck in run.decks_of(kit) if deck.delay)
        entry = loads[kit]
        rows.append([kit, entry["section"], fixed(entry["full_s"], 2), fixed(entry["product_s"], 2), decks,
                     fixed(entry["full_s"] * decks), fixed(entry["product_s"] * decks)])
    lines += table(["kit", "section", "full load (s)", "product load (s)", "delay decks", "load CPU, full (s)",
                    "load CPU, product (s)"], rows)

    lines += [
        "### 1.2 Step limit",
        "",
        f"The CPU of an instance point is read from the sweeps of section 2 (step study at commit {step_commit}) "
        f"at a {OLD_STEPS}th of the window with ngspice's own tolerances, and at the step and integration options "
        f"that the rule picks for each cell and input pin. The build before stepped at an {FINE_STEPS}th of a "
        f"window that held both edges with ngspice's own tolerances. That is about the step of a {OLD_STEPS}th of "
        "today's window, which holds one edge. A sweep transient simulates the aged corner and its fresh twin, so "
        "its CPU is divided between the two instances.",
        "",
    ]
    rows = []
    for kit in names:
        for cell, pin, sweep in each_pin(sweeps[kit]):
            rows.append([kit, cell, pin, fixed(per_instance_s(sweep, OLD_STEPS), 4), sweep["steps_per_window"],
                         tolerances(sweep["options"]),
                         fixed(per_instance_s(sweep, sweep["steps_per_window"], sweep["options"]), 4)])
    lines += table(["kit", "cell", "pin", f"CPU per instance point at {OLD_STEPS} steps (s)", "chosen steps per window",
                    "chosen options", "CPU per instance point at the chosen setting (s)"], rows)

    edges = any(grid.edge for grid in run.grids)
    lines += [
        "### 1.3 Points",
        "",
        "Before, one grid served every pin of a cell at a corner group, so its figures repeat on each pin"
        + (" and edge" if edges else "") + ". Its check points are the delay transients that ran for the pin at "
        "that corner, less the kept points. After, each pin has its own grid"
        + (", one per output edge where an edge is named" if edges else "") + ". A twin group is listed under "
        "its aged corner, and its points serve the fresh twin too.",
        "",
    ]
    rows = []
    for grid in run.grids:
        before = old_points(old, grid.cell, grid.corner, grid.pin)
        rows.append([grid.cell, grid.corner, grid.pin, *([grid.edge or ""] if edges else []),
                     *(before if before else ("not built", "")), grid.kept_points, grid.check_points])
    lines += table(["cell", "corner", "pin", *(["edge"] if edges else []), "kept before", "check before",
                    "kept after", "check after"], rows)
    lines += [
        "The instance points below are counted over every deck of each build, cached or not. An instance point "
        "is one transient of one cell instance, and a twin deck simulates two.",
        "",
    ]
    lines += table(["kit", "instance points before", "instance points after"],
                   [[kit, sum(deck.instance_points for deck in old.decks_of(kit)),
                     sum(deck.instance_points for deck in run.decks_of(kit))] for kit in names])

    lines += [
        "### 1.4 Build",
        "",
        "The CPU of each whole build per kit is listed below, over every deck, a deck taken from the cache at "
        "the CPU of the run that filled it.",
        "",
    ]
    lines += table(["kit", "decks before", "cached before", "CPU before (s)", "decks after", "cached after",
                    "CPU after (s)"],
                   [[kit, len(old.decks_of(kit)), sum(deck.cached for deck in old.decks_of(kit)),
                     fixed(old.cpu_s(kit)), len(run.decks_of(kit)), sum(deck.cached for deck in run.decks_of(kit)),
                     fixed(run.cpu_s(kit))] for kit in names])
    return lines + [
        f"The build before took {old.wall_s:.0f} s of wall time on {old.workers} workers, and the build after "
        f"took {run.wall_s:.0f} s on {run.workers} workers.",
        "",
    ]


def sweep_section(names, step_commit, sweeps):
    lines = [
        "## 2 Step sweep",
        "",
        f"The step limit and integration options of the product decks were chosen by the step study at commit "
        f"{step_commit}. On a twin deck per input pin of each built cell, every step limit below was run with "
        f"each set of integration options and compared with a reference at {step.REFERENCE_STEPS} steps per "
        "window with ngspice's own tolerances, whose crossings are ngspice's own linear meas. The product's "
        "crossings are taken from the written time points with a cubic at each output crossing. The rule is "
        "taken per cell and input pin and per set of "
        "integration options. Pins are kept apart because a select pin's path can end in a far shorter output "
        "edge than a data pin's. Within a set, a step is admitted when the worst single-value error is within "
        f"{step.SINGLE_BOUND * 100:g} % and the aged-minus-fresh difference uses no more than a quarter of the "
        "aging-shift tolerance, at that step and at every finer one, and the largest admitted step is kept. A "
        "setting whose deck failed is not admitted. Of the settings that the sets keep, those within "
        f"{(step.CPU_SPREAD - 1) * 100:.0f} % of the least CPU per point count as equal, and of these the one with "
        "the smallest difference error is used. The difference usage is "
        "given as a share of that quarter, and the CPU per transient is the deck's CPU less one model load, "
        "divided by its transients.",
        "",
    ]
    number = 0
    for kit in names:
        for cell, pin, sweep in each_pin(sweeps[kit]):
            number += 1
            lines += [
                f"### 2.{number} {kit} {cell} {pin}",
                "",
                f"The sweep ran {cell} pin {pin} at {' and '.join(sweep['corners'])}, {sweep['points']} "
                f"points a setting, with a model load of {sweep['load_s']:.3f} s. Its rows are listed below.",
                "",
            ]
            lines += sweep_table(sweep["rows"], cpu=True)
            lines += [f"The rule picks {sweep['steps_per_window']} steps per window with "
                      f"{tolerances(sweep['options'])} for {cell} pin {pin}.", ""]
    return lines


def sweep_table(rows, cpu):
    return table(["options", "steps per window", "single error (%)", "where", "difference usage (%)", "where",
                  *(["CPU per transient (s)"] if cpu else [])],
                 [[tolerances(row["options"]), row["steps_per_window"],
                   *((["failed", failure(row["failed"]), "failed", ""]) if row["failed"] else
                     [f"{row['single_error'] * 100:.3f}", row["single_at"], f"{row['difference_usage'] * 100:.0f}",
                      row["difference_at"]]),
                   *([fixed(row["cpu_per_point_s"], 4)] if cpu else [])] for row in rows])


def failure(message):
    """The simulator's own words from a failed sweep deck, without the deck's name and log path."""
    reason = message.split(" failed: ", 1)[-1]
    return reason.split("; see ", 1)[0]


def grids_section(labels, names, run):
    lines = [
        "## 3 Grids and check points",
        "",
        f"The grids of the build after ({labels['run']}) are listed below as refinement left them. A grid serves "
        "the tables counted beside it, and a twin group's grid (two members) serves the aged corner and its "
        "fresh twin.",
        "",
    ]
    lines += grid_table(run.grids)
    for kit in names:
        kept = sum(grid.kept_points for grid in run.grids if grid.kit == kit)
        check = sum(grid.check_points for grid in run.grids if grid.kit == kit)
        if kept:
            lines.append(f"{kit} kept {kept} points and simulated {check} check points, "
                         f"{check / kept:.2f} for every kept point.")
    return lines + [""]


def ci_section(labels, ci_steps):
    total = ci_steps[CI_TOTAL]
    lines = [
        f"## 4 Timed CI run on {CORES} cores",
        "",
        f"`.ci/run` was timed on a clean clone ({labels['ci']}). Its steps took the times below.",
        "",
    ]
    return lines + steps_table(ci_steps) + [
        f"The whole run took {total / 60:.1f} minutes, "
        + ("within" if total <= CI_LIMIT_MIN * 60 else "over") + f" the limit of {CI_LIMIT_MIN}.",
        "",
    ]


def scratch_section(labels, kits, scratch):
    names = [kit.name for kit in kits]
    sample = scratch["run"]
    added = [cell for kit in kits for cell in sample.cells_of(kit.name) if cell not in kit.built]
    lines = [
        "## 5 Scratch build",
        "",
        f"The scratch build ({labels['scratch']}) holds "
        + (f"{' and '.join(added)} besides the inverters" if added else "the inverters alone")
        + ". It was built to measure the cost of multi-input cells and is not committed as a library. Its last "
        f"build run took {sample.wall_s:.0f} s of wall time on {sample.workers} workers, and the steps at the end of "
        "this section give each run from its log. Its decks took the CPU below, a deck taken from the cache at the "
        "CPU of the run that filled it.",
        "",
    ]
    lines += table(["kit", "cells", "decks", "cached", "CPU (s)", "of it stress (s)"],
                   [[kit, ", ".join(sample.cells_of(kit)), len(sample.decks_of(kit)),
                     sum(deck.cached for deck in sample.decks_of(kit)), fixed(sample.cpu_s(kit)),
                     fixed(sample.cpu_s(kit, is_stress))] for kit in names])
    lines += ["Its grids after refinement are listed below.", ""]
    lines += grid_table(sample.grids)
    lines += ["Its steps took the times below, from its log.", ""]
    lines += steps_table(scratch["steps"])
    if scratch["failed"]:
        lines += [f"The step{'s' if len(scratch['failed']) > 1 else ''} "
                  + " and ".join(f"`{name}`" for name in scratch["failed"])
                  + " failed on the scratch build's cells, and "
                  + ("their times are" if len(scratch["failed"]) > 1 else "its time is") + " counted as measured."
                  + (f" {labels['check_verdict']}" if labels.get("check_verdict") else ""), ""]

    reports = scratch["signoff"]
    checks = list(dict.fromkeys(name for kit in names for name in reports[kit]["seconds"]))
    lines += [
        "Signoff's checks took the times below, from each run's report.json. The checks run side by side and "
        "the planted faults after them, so the wall time of each signoff run is read from the log. Each planted "
        "fault rebuilds the one cell on which it is shown.",
        "",
    ]
    rows = [[name, *(fixed(reports[kit]["seconds"].get(name)) for kit in names)] for name in checks]
    rows.append(["whole run, from the log", *(scratch["signoff_wall"][kit][1] for kit in names)])
    lines += table(["check", *(f"{reports[kit]['name']} (s)" for kit in names)], rows)
    verdicts = [f"{reports[kit]['verdict']} on {reports[kit]['name']}"
                + (f" (failed: {', '.join(reports[kit]['failed'])})" if reports[kit]["failed"] else "")
                for kit in names]
    unrun = [reports[kit]["name"] for kit in names if "faults" not in reports[kit]["seconds"]]
    return lines + [f"The verdicts were {' and '.join(verdicts)}."
                    + (f" The planted faults were not run on {' and '.join(unrun)}, whose run was limited to the "
                       "other checks." if unrun else "")
                    + (f" {labels['scratch_verdicts']}" if labels.get("scratch_verdicts") else ""), ""]


def check_section(labels, names, ci_check, ci_faults, checks, scratch_check, lever):
    lines = [
        "## 6 Aging-shift check",
        "",
        "The aging-shift check runs in `make check` on every cell that the build writes at an aged corner, and "
        f"again at the end of each planted fault's command. In the timed CI run ({labels['ci']}) it took "
        f"{ci_check['wall_s']} s of wall time on {ci_check['workers']} workers and {ci_check['cpu_s']} s of ngspice "
        "CPU in `make check`. The planted faults, each of which rebuilds one cell and ends in the check, took "
        + " and ".join(f"{ci_faults[kit]} s of the {kit} signoff run" for kit in names) + ".",
        "",
        f"The scratch build ({labels['scratch']}) ran the check on every cell that it holds at the aged corners. "
        "Each cell's decks and CPU are listed below, a deck taken from the cache at the CPU of the run that filled "
        "it.",
        "",
    ]
    rows = []
    for kit in names:
        entry = checks[kit]
        for cell, cpu_s in entry["cpu_s"].items():
            rows.append([kit, cell, entry["arcs"][cell], fixed(cpu_s), fixed(cpu_s / entry["arcs"][cell])])
    lines += table(["kit", "cell", "side-state arcs", "CPU (s)", "CPU per arc (s)"], rows)
    lines += [
        "The nine-cell estimate of the check takes each checked cell at its own CPU and each other cell at the CPU "
        "per side-state arc of the kit's checked multi-input cells, and divides the sum by "
        f"{CORES} cores. It is listed below per kit.",
        "",
    ]
    lines += table(["kit", "checked cells", "multi-input CPU per arc (s)", "arcs not checked", "nine cells (min)"],
                   [[kit, len(checks[kit]["cpu_s"]), fixed(checks[kit]["per_arc_s"]), checks[kit]["unchecked_arcs"],
                     minutes(checks[kit]["nine_s"])] for kit in names])
    lines += [f"On the scratch build the check's worst point used {scratch_check['usage'] * 100:.0f} % of its bound, "
              f"and its largest step error was {scratch_check['step_usage'] * 100:.1f} % of the bound at "
              f"{scratch_check['steps']} steps a point.", ""]
    if lever is None:
        return lines
    record, figures = lever
    lines += [
        f"The next lever is {labels['lever']}. It was run on the scratch build's cells, and the check's nine-cell "
        "estimate with it is listed below per kit beside the one without it, scaled in the same way.",
        "",
    ]
    lines += table(["kit", "multi-input CPU per arc (s)", "with the lever (s)", "nine cells (min)",
                    "with the lever (min)"],
                   [[kit, fixed(checks[kit]["per_arc_s"]), fixed(figures[kit]["per_arc_s"]),
                     minutes(checks[kit]["nine_s"]), minutes(figures[kit]["nine_s"])] for kit in names])
    lines += [f"With the lever the worst point used {record['usage'] * 100:.0f} % of its bound and the largest step "
              f"error was {record['step_usage'] * 100:.1f} % of the bound, against the check's limit of 10 %.", ""]
    return lines


def estimate_section(labels, names, figures, rows, terms, lever_saving_s=None):
    lines = [
        "## 7 Estimate for all nine cells",
        "",
        f"The estimate is scaled from the multi-input cells of the scratch build ({labels['scratch']}), not from "
        "the inverters. Each cell that the scratch build holds counts at its own measured CPU. Each other cell of "
        "the kit is taken at the CPU per side-state arc of the kit's multi-input cells in the scratch build, the "
        "cells with more than one input, times its own side-state arcs. The sum is divided by "
        f"{CORES} cores. Stress decks are estimated the same way. Signoff's time other than the planted faults is "
        "scaled by the side-state arcs of every cell against those of the built cells, and the faults are taken "
        "as measured, because each fault build rebuilds one cell. Install, own checks and tests are taken from "
        f"the timed CI run ({labels['ci']}).",
        "",
        "The figures of each kit are listed below, with the characterisation CPU of each built cell.",
        "",
    ]
    lines += table(["kit", "cells", "side-state arcs", "built in the scratch build", "their CPU (s)",
                    "multi-input CPU per arc (s)", "arcs not built", "characterisation (min)", "stress (min)",
                    "signoff (min)"],
                   [[kit, figures[kit]["cells"], figures[kit]["arcs"], ", ".join(figures[kit]["built"]),
                     ", ".join(fixed(figures[kit]["cpu_s"][cell]) for cell in figures[kit]["built"]),
                     fixed(terms[kit]["per_arc_s"]), figures[kit]["unbuilt_arcs"],
                     minutes(terms[kit]["characterisation_s"]), minutes(terms[kit]["stress_s"]),
                     minutes(terms[kit]["signoff_s"])] for kit in names])
    sources = {"install": "`apt-get install` and `make install` in the CI log",
               "extraction": "not timed apart from `make library` by any input",
               "characterisation": "scratch build's cells as measured, the rest scaled by arcs from its "
                                   "multi-input cells",
               "checks": "stress decks estimated the same way, `make check` in the CI log less the aging-shift "
                         "check's own time, and the check's nine-cell estimate of section 6",
               "signoff": "scratch build, scaled by arcs, with the faults as measured",
               "studies": "not built in CI",
               "tests": "`make test` in the CI log"}
    total = sum(seconds for seconds in rows.values() if seconds is not None)
    unrun = [kit for kit in names if not figures[kit].get("faults_run", True)]
    if unrun:
        sources["signoff"] = (f"scratch build, scaled by arcs, with the faults as measured, but for "
                              f"{' and '.join(unrun)}, whose faults were not run")
    lines += ["Each row of architecture.md section 13.3 is listed below with its target on 2 cores.", ""]
    lines += table(["step", "target (min)", "estimate (min)", "from"],
                   [[title, target, minutes(rows[key]) if rows[key] is not None else "not timed", sources[key]]
                    for key, target, title in TARGETS]
                   + [["total", sum(target for _, target, _ in TARGETS), minutes(total), ""]])
    untimed = [SHORT.get(key, title) for key, _, title in TARGETS if rows[key] is None]
    lines += [
        f"The nine cells would take {'at least' if unrun else 'about'} {total / 60:.1f} minutes of CI on {CORES} "
        f"cores against the limit of {CI_LIMIT_MIN}, which is "
        + ("over" if total > CI_PLAN_MIN * 60 else "within" if not unrun else "a lower bound within")
        + f" the {CI_PLAN_MIN} minutes planned."
        + (f" The total leaves out {' and '.join(untimed)}, which no input times." if untimed else "")
        + (f" With the lever of section 6 it would take {(total - lever_saving_s) / 60:.1f} minutes."
           if lever_saving_s is not None else ""),
        "",
    ]
    return lines, total


def unfinished_section(labels, kits, unfinished):
    names = [kit.name for kit in kits]
    lines = [
        "## 5 Scratch build",
        "",
        f"The scratch build ({labels['scratch']}) holds one multi-input cell per kit besides the inverters. It "
        "was built to measure the cost of multi-input cells and is not committed as a library. It did not finish, "
        "so it wrote no run record and signoff was not run on it. Each attempt is listed below by the stages that "
        "its progress lines report, with the decks done of each stage and the CPU of its finished decks.",
        "",
    ]
    for path, stages in unfinished["attempts"]:
        lines += [f"The attempt logged in {path.name} reached the stages below.", ""]
        lines += table(["stage", "decks done", "decks in the stage", "CPU (s)", "finished"],
                       [[name, entry["done"], entry["total"], fixed(entry["cpu_s"], 0),
                         "yes" if entry["finished"] else "no"] for name, entry in stages.items()])
    lines += [
        "The step sweep over the input pins of the scratch build's cells, with the same rule as the committed "
        "sweep, gave the rows below.",
        "",
    ]
    for kit in names:
        for cell, pin, sweep in each_pin(unfinished["sweeps"][kit]):
            lines += [f"On {kit} {cell} pin {pin} the rule picks {sweep['steps_per_window']} steps per window with "
                      f"{tolerances(sweep['options'])}.", ""]
            lines += sweep_table(sweep["rows"], cpu=False)
    return lines


def lower_bound_section(labels, unfinished, ci_steps):
    """Nine-cell rows that the runs time, and a lower bound for the rest."""
    spent = sum(entry["cpu_s"] for _, stages in unfinished["attempts"][-1:] for entry in stages.values())
    measured = {"install": ci_steps["apt-get install"] + ci_steps["make install"],
                "checks": ci_steps["make check"], "tests": ci_steps["make test"],
                "signoff": sum(seconds for name, seconds in ci_steps.items() if name.startswith(SIGNOFF_STEP)),
                "characterisation": spent / CORES}
    sources = {"install": "`apt-get install` and `make install` in the CI log",
               "checks": "`make check` in the CI log, for the inverters alone",
               "tests": "`make test` in the CI log",
               "signoff": "both signoff runs in the CI log, for the inverters alone",
               "characterisation": "CPU of the last scratch attempt's finished decks, which did not finish, over "
                                   f"{CORES} cores"}
    lines = [
        "## 6 Estimate for all nine cells",
        "",
        f"No scratch build finished, so no estimate is scaled from a multi-input cell. The rows below are the "
        f"ones that a run times, each a lower bound for the nine cells: the CI run ({labels['ci']}) for the "
        "inverters, and the CPU that the unfinished scratch build had spent on its cells.",
        "",
    ]
    rows = [[title, target, minutes(measured[key]) if key in measured else "not timed",
             sources.get(key, "no run times it")] for key, target, title in TARGETS]
    total = sum(measured.values())
    lines += table(["step", "target (min)", "at least (min)", "from"],
                   rows + [["total", sum(target for _, target, _ in TARGETS), minutes(total), ""]])
    lines += [f"The nine cells would take more than {total / 60:.1f} minutes of CI on {CORES} cores against the "
              f"limit of {CI_LIMIT_MIN}.", ""]
    return lines, total


def write(path, inputs, kits, run, old, loads, step_commit, sweeps, ci_steps, scratch, figures, rows, terms,
          ci_check=None, ci_faults=None, checks=None, lever=None):
    """Write the report and return the nine-cell total in seconds, a lower bound where the scratch build did not
    finish."""
    labels = inputs["labels"]
    names = [kit.name for kit in kits]
    if "attempts" in scratch:
        estimate_lines, total = lower_bound_section(labels, scratch, ci_steps)
        lines = (introduction(inputs, step_commit)
                 + levers_section(labels, names, run, old, loads, step_commit, sweeps)
                 + sweep_section(names, step_commit, sweeps)
                 + grids_section(labels, names, run)
                 + ci_section(labels, ci_steps)
                 + unfinished_section(labels, kits, scratch)
                 + estimate_lines)
        Path(path).write_text("\n".join(lines))
        return total
    saving = None
    if lever is not None:
        saving = sum(checks[kit]["nine_s"] - lever[1][kit]["nine_s"] for kit in names)
    estimate_lines, total = estimate_section(labels, names, figures, rows, terms, saving)
    if total > CI_LIMIT_MIN * 60 and lever is None:
        raise BudgetError(f"the nine-cell estimate of {total / 60:.1f} minutes passes {CI_LIMIT_MIN}, so give the "
                          "next lever's run of the check with --lever-check and --lever-label")
    lines = (introduction(inputs, step_commit)
             + levers_section(labels, names, run, old, loads, step_commit, sweeps)
             + sweep_section(names, step_commit, sweeps)
             + grids_section(labels, names, run)
             + ci_section(labels, ci_steps)
             + scratch_section(labels, kits, scratch)
             + check_section(labels, names, ci_check, ci_faults, checks, scratch["check"], lever)
             + estimate_lines)
    Path(path).write_text("\n".join(lines))
    return total


# Command line

def head_commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    return found.stdout.strip() or "unknown"


# Sky130 signoff before and after the hot typical base

SIGNOFF_SECTION = "## 8 Sky130 signoff at the hot typical base"


def signoff_times(path, kits):
    """Each kit's signoff wall time and planted faults' time, the whole run's time and the steps that failed, from
    one timed CI log."""
    failed = []
    steps = read_ci_log(path, CI_STEPS + (CI_TOTAL,), failed)
    walls = signoff_steps(steps, path, kits)
    faults = read_ci_faults(path, kits)
    return {"signoff_s": {kit: seconds for kit, (_, seconds) in walls.items()}, "faults_s": faults,
            "total_s": steps[CI_TOTAL], "failed": failed}


def signoff_section(before, after, labels, kits, why=None):
    rows = []
    for name, times in (("before", before), ("after", after)):
        rows.append([labels[name], times["signoff_s"]["sky130_fd_sc_hd"], times["faults_s"]["sky130_fd_sc_hd"],
                     times["signoff_s"]["sg13g2_stdcell"], times["total_s"],
                     ", ".join(f"`{step}`" for step in times["failed"]) or "none"])
    change = after["signoff_s"]["sky130_fd_sc_hd"] / before["signoff_s"]["sky130_fd_sc_hd"]
    if (before["failed"] or after["failed"]) and not why:
        raise BudgetError("a step of a timed run failed, and --why does not say why")
    return [SIGNOFF_SECTION, "",
            "Sky130's signoff run was timed on the same machine in two timed CI runs, one before sky130 gained "
            "tt_100C_1v80 as its first aging base and one after. Before, each planted fault built "
            "sky130_fd_sc_hd__clkinv_8 at ss_100C_1v60 and its aged corner with --cells, refining the pair from no "
            "grid because the list leaves the cell out of that pair, and wrote its reference aged netlist before "
            "the check. After, each rebuilds tt_100C_1v80_eol10y alone on the grids that the main build wrote for "
            "its twin, as IHP's faults do, while signoff also judges the hot typical pair. A step that failed is "
            "named in the last column.", "", "The times are listed below.", "",
            *table(["run", "sky130 signoff (s)", "of which planted faults (s)", "sg13g2 signoff (s)",
                    "whole CI run (s)", "failed steps"], rows),
            f"The sky130 signoff run after takes {change:.2f} times its time before."
            + (f" {why}" if why else ""), ""]


def signoff_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.budget signoff",
                                     description="Rewrite the report's section on sky130's signoff time before and "
                                                 "after its hot typical base, from two timed CI logs.")
    parser.add_argument("--before", required=True, help="timed CI log before the hot typical base")
    parser.add_argument("--before-label", required=True, help="how the run before was made")
    parser.add_argument("--after", required=True, help="timed CI log after it")
    parser.add_argument("--after-label", required=True, help="how the run after was made")
    parser.add_argument("--why", help="why a failed step failed, in a sentence; needed where one did")
    parser.add_argument("--out", default="reports/budget.md")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        kits = all_kits()
        times = {name: signoff_times(getattr(arguments, name), kits) for name in ("before", "after")}
        lines = signoff_section(times["before"], times["after"],
                                {"before": arguments.before_label, "after": arguments.after_label}, kits,
                                arguments.why)
        text = out.read_text()
    except (BudgetError, KitError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    kept = text.split(SIGNOFF_SECTION)[0].rstrip("\n")
    out.write_text(kept + "\n\n" + "\n".join(lines).rstrip("\n") + "\n")
    print(f"wrote {SIGNOFF_SECTION[3:]} into {out}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["signoff"]:
        return signoff_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m jiage.budget",
                                     description="Write the CPU budget report from the measured runs.")
    parser.add_argument("--run", nargs="+", default=None,
                        help="run records of the inverter build, one a kit (default: build/budget/run_eol10y_*.json)")
    parser.add_argument("--before", required=True, help=f"run record of the inverter build at {BEFORE_COMMIT}")
    parser.add_argument("--step", default="jiage/parameters/step.toml", help="the committed step sweep")
    parser.add_argument("--ci-log", required=True, help="output of a timed .ci/run on 2 cores")
    parser.add_argument("--ci-label", required=True, help="how the CI run was made (commit, taskset, JIAGE_JOBS)")
    parser.add_argument("--scratch", help="folder of the scratch build with multi-input cells")
    parser.add_argument("--scratch-log", nargs="+", help="progress logs of a scratch build that did not finish")
    parser.add_argument("--scratch-step", help="the step sweep over the cells of a scratch build that did not "
                                               "finish")
    parser.add_argument("--scratch-label", required=True, help="how the scratch build was made")
    parser.add_argument("--scratch-verdicts", help="why the scratch build's signoff checks failed, in a sentence")
    parser.add_argument("--check-verdict", help="why the scratch build's failed steps failed, in a sentence")
    parser.add_argument("--lever-check", help="the aging-shift record of the check run with the next lever on the "
                                              "scratch build")
    parser.add_argument("--lever-label", help="what the next lever is and how its run was made")
    parser.add_argument("--out", default="reports/budget.md")
    parser.add_argument("--label", help="the run of --run (default: the inverter build at the current commit)")
    parser.add_argument("--before-label", default=f"the inverter build at commit {BEFORE_COMMIT}",
                        help="the run of --before")
    arguments = parser.parse_args(argv)
    commit = head_commit()
    labels = {"run": arguments.label or f"the inverter build at commit {commit}",
              "before": arguments.before_label, "ci": arguments.ci_label, "scratch": arguments.scratch_label,
              "scratch_verdicts": arguments.scratch_verdicts, "lever": arguments.lever_label,
              "check_verdict": arguments.check_verdict,
              "commit": commit}
    inputs = {"run": arguments.run or shipped_records("build/budget"), "before": arguments.before,
              "step": arguments.step,
              "ci_log": arguments.ci_log, "labels": labels,
              "scratch": arguments.scratch_log + [arguments.scratch_step] if arguments.scratch_log
              else [arguments.scratch]}
    try:
        kits = all_kits()
        run = read_runs(arguments.run or shipped_records("build/budget"), kits)
        old = read_old_run(arguments.before, kits)
        step_commit, sweeps = read_step(arguments.step, kits)
        ci_log = read_ci_log(arguments.ci_log, CI_STEPS + (CI_TOTAL,))
        signoff_steps(ci_log, arguments.ci_log, kits)
        if arguments.scratch_log:
            if not arguments.scratch_step:
                raise BudgetError("--scratch-log needs --scratch-step")
            scratch = read_unfinished(arguments.scratch_log, arguments.scratch_step, kits)
            figures = rows = terms = ci_check = ci_faults = checks = lever = None
        elif arguments.scratch:
            scratch = read_scratch(arguments.scratch, kits)
            arcs = {kit.name: side_state_arcs(kit) for kit in kits}
            inputs_of = {kit.name: input_counts(kit) for kit in kits}
            figures = kit_figures(scratch, arcs, inputs_of)
            ci_check, ci_faults = read_ci_check(arguments.ci_log), read_ci_faults(arguments.ci_log, kits)
            checks = check_figures(scratch["check"], arcs, inputs_of)
            rows, terms = estimate(figures, ci_log, checks, ci_check)
            lever = None
            if bool(arguments.lever_check) != bool(arguments.lever_label):
                raise BudgetError("--lever-check and --lever-label go together")
            if arguments.lever_check:
                record = read_check(arguments.lever_check, kits)
                lever = (record, check_figures(record, arcs, inputs_of))
        else:
            raise BudgetError("give the scratch build, as --scratch, or as --scratch-log and --scratch-step")
        loads = measure_loads(kits)
        total = write(arguments.out, inputs, kits, run, old, loads, step_commit, sweeps, ci_log, scratch, figures,
                      rows, terms, ci_check, ci_faults, checks, lever)
    except (BudgetError, KitError, logic.LogicError, spice.SpiceError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    bound = "at least " if arguments.scratch_log or not all(entry.get("faults_run", True)
                                                            for entry in figures.values()) else ""
    print(f"nine-cell estimate on {CORES} cores: {bound}{total / 60:.1f} min against {CI_LIMIT_MIN} "
          f"(plan {CI_PLAN_MIN})")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
