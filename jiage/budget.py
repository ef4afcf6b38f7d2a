# ----------------------------------------------------------------------
#  budget.py   CPU budget report from timed runs
# ----------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

from jiage import logic
from jiage.cli import typical
from jiage.kit import KitError, all_kits
from jiage.machine import head_commit
from jiage.verify.aging_shift import STEP_SHARE

CORES     = 2
PLAN_MIN  = 55
LIMIT_MIN = 120
SLOWER    = 1.71

# Aging-shift check at 9063569, measured before the reference deck existed
EARLIER       = "9063569"
EARLIER_KIT_S = {"sg13g2_stdcell": 91.0, "sky130_fd_sc_hd": 111.0}
EARLIER_CELL  = {"sky130_fd_sc_hd__clkinv_8": 233.0}
EARLIER_STEP  = 0.266

SIGNOFF  = {"sky130_fd_sc_hd": "sky130hd_nbti", "sg13g2_stdcell": "sg13g2_nbti"}
CI_STEPS = ("apt-get install", "make install", "make library", "make check", "make test",
            *(f"signoff run signoff/{name}.toml" for name in SIGNOFF.values()), ".ci/run")

# Rows of architecture.md section 13.3 with their 2-core targets in minutes, and where each is timed
TARGETS = (
    ("install",           3, "install (apt and pip)",
     "`apt-get install` and `make install` in the CI log"),
    ("extraction",        1, "Magic RC extraction, 5 sky130 cells",
     "not timed apart from `make library` by any input"),
    ("characterisation", 25, "delay, slew, capacitance, leakage and energy, 9 cells, 6 corners",
     "scratch build's cells as measured, the rest scaled by arcs"),
    ("checks",            3, "stress operating points and own checks",
     "stress and check scaled by arcs, `make check` in the CI log less its check"),
    ("signoff",          15, "signoff run, both kits, with single-cell fault builds",
     "scratch build's checks scaled by arcs, faults as measured in the timed CI"),
    ("studies",           6, "studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter)",
     "no study runs in `.ci/run`"),
    ("tests",             2, "tests",
     "`make test` in the CI log"),
)

TOOK   = re.compile(r"^== took (\d+) s: (.+?)\s*$")
FAILED = re.compile(r"^== FAILED: (.+?)\s*$")
CHECK  = re.compile(r"^aging shift took (\d+) s on (\d+) workers, (\d+) s of ngspice CPU"
                    r"(?:, (\d+) of (\d+) decks run, (\d+) s of CPU in this run)?$")
BUILT  = re.compile(r"^jiage run took (\d+) s on (\d+) workers$")


class BudgetError(RuntimeError):
    pass


# Records

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BudgetError(f"the {what} {path} is missing or not JSON ({error})") from None


def field(entry, name, kind, where):
    """One field of a record entry, checked for its type; counts and times must not be negative."""
    value = entry.get(name) if isinstance(entry, dict) else None
    number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0
    if not (number and (kind is float or value == int(value)) if kind in (int, float) else isinstance(value, kind)):
        raise BudgetError(f"{where}: {name} is {value!r}, not {'a number' if kind in (int, float) else kind.__name__}")
    return value


def read_machine(folder):
    path = Path(folder) / "build" / "budget" / "machine.json"
    try:
        record = read_json(path, "machine record")
        found = {name: field(record, name, kind, path) for name, kind in (
            ("reference_cpu_s", float), ("runs_cpu_s", list), ("cpu_count", int), ("cpus", list), ("date", str))}
        if not found["reference_cpu_s"] > 0 or not isinstance(record.get("commit"), (str, type(None))):
            raise BudgetError(f"{path} holds no reference deck CPU or commit")
    except BudgetError as error:
        raise BudgetError(f"the run folder {folder} has no usable machine record: {error}") from None
    return {**found, "commit": record["commit"] or "outside git"}


def check_line(found):
    return {"wall_s": int(found[1]), "workers": int(found[2]), "cpu_s": int(found[3]),
            "decks_run": found[4] and int(found[4]), "decks": found[5] and int(found[5])}


def read_log(path):
    """Seconds of each CI step, the steps that failed and the aging-shift check's line in make check."""
    steps, failed, checks, current = {}, [], [], None
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("== took"):
            took = TOOK.match(line)
            if not took or took[2] in steps:
                raise BudgetError(f"{path}: {line!r} is not a step's time, or times a step twice")
            steps[took[2]], current = int(took[1]), None
        elif FAILED.match(line):
            failed.append(FAILED.match(line)[1])
        elif line.startswith("== "):
            current = line[3:].strip()
        elif current == "make check" and CHECK.match(line):
            checks.append(check_line(CHECK.match(line)))
    missing = [name for name in CI_STEPS if name not in steps]
    if missing or len(checks) != 1:
        raise BudgetError(f"{path} has no '== took' line for {missing[0]}" if missing else
                          f"{path} holds {len(checks)} lines of the aging-shift check's time in make check, not one")
    return {"steps": steps, "failed": failed, "check": checks[0]}


def timing_line(path, pattern):
    lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise BudgetError(f"the fault log {path} holds {len(found)} timing lines, not one")
    return found[0]


def read_signoff(folder, faults):
    """Each kit's signoff check times from report.json and, with faults, each planted fault's logs."""
    found = {}
    for kit, name in SIGNOFF.items():
        path = Path(folder) / "build" / "signoff" / name / "report.json"
        checks = field(read_json(path, "signoff report"), "checks", dict, path)
        found[kit] = {"seconds": {check: field(value, "seconds", float, f"{path}, check {check}")
                                  for check, value in checks.items()}, "faults": {}}
        for fault in sorted(entry for entry in path.parent.glob("faults/*") if entry.is_dir() and faults):
            found[kit]["faults"][fault.name] = {"build_s": int(timing_line(fault / "build.log", BUILT)[1]),
                                                **check_line(timing_line(fault / "command.log", CHECK))}
        if faults and not (found[kit]["faults"] and "faults" in checks):
            raise BudgetError(f"{path.parent} holds no planted fault's logs or time")
    return found


def read_runs(folder, kits):
    """Decks and grids of a build's run records of the shipped profile, one a kit."""
    decks, grids = [], []
    for kit in kits:
        path = Path(folder) / "build" / "budget" / f"run_eol10y_{kit.name}.json"
        record = read_json(path, "run record")
        for index, entry in enumerate(field(record, "decks", list, path), 1):
            where = f"{path}, deck {index}"
            cell = (field(entry, "deck", str, where).split() or [""])[0]
            if cell not in kit.cells:
                raise BudgetError(f"{where} names {cell!r}, which is not a cell of {kit.name}")
            decks.append({"kit": kit.name, "cell": cell, "stress": field(entry, "stage", str, where) == "stress",
                          "cpu_s": field(entry, "cpu_s", float, where)})
        grids += [{name: field(entry, name, kind, f"{path}, grid {index}") for name, kind in (
            ("cell", str), ("corner", str), ("pin", str), ("state", int), ("edge", str), ("slews", int),
            ("loads", int), ("kept_points", int))} for index, entry in enumerate(field(record, "grids", list, path), 1)]
    return {"decks": decks, "grids": grids}


def read_check(path, kits):
    """Decks, CPU and largest step error of the aging-shift check per kit and cell, over its corners."""
    record = read_json(path, "aging-shift record")
    cells = {kit.name: kit.cells for kit in kits}
    found = {}
    for group in ("cpu", "tables"):
        for index, entry in enumerate(field(record, group, list, path), 1):
            where = f"{path}, {group} entry {index}"
            key = (field(entry, "kit", str, where), field(entry, "cell", str, where))
            if key[1] not in cells.get(key[0], ()) or (group == "tables" and key not in found):
                raise BudgetError(f"{where} names {' '.join(key)}, which is no cell of a kit or has no CPU entry")
            total = found.setdefault(key, {"decks": 0, "decks_run": 0, "cpu_s": 0.0, "step": None})
            if group == "cpu":
                for name, kind in (("decks", int), ("decks_run", int), ("cpu_s", float)):
                    total[name] += field(entry, name, kind, where)
            else:
                total["step"] = max(total["step"] or 0.0, field(entry, "step_usage", float, where))
    if not found or any(entry["step"] is None for entry in found.values()):
        raise BudgetError(f"{path} holds a cell without tables, or no cell")
    return found


def read_inputs(arguments, kits):
    found = {role: {"label": getattr(arguments, f"{role}_label"), "machine": read_machine(getattr(arguments, role)),
                    "log": read_log(getattr(arguments, f"{role}_log")),
                    "signoff": read_signoff(getattr(arguments, role), faults=True)} for role in ("ci", "before")}
    if arguments.scratch:
        folder = Path(arguments.scratch)
        found["scratch"] = {"label": arguments.scratch_label, "machine": read_machine(folder),
                            **read_runs(folder, kits), "signoff": read_signoff(folder, faults=False),
                            "check": read_check(folder / "build" / "verify" / "aging_shift.json", kits)}
    return found


# Estimate

def cell_figures(kit):
    views = [kit.cell_view(cell, typical(kit)) for cell in kit.cells]
    return {view.name: (len(logic.arcs(view)), len(view.inputs)) for view in views}


def nine_cells(measured, figures, what):
    """CPU of every cell of a kit, any cell not measured at the CPU per arc of the measured multi-input cells."""
    multi = [cell for cell in measured if figures[cell][1] > 1]
    rest = sum(arcs for cell, (arcs, _) in figures.items() if cell not in measured)
    idle = [cell for cell in multi if not measured[cell]]
    if idle or (rest and not multi):
        raise BudgetError(f"{what} has no CPU of {(idle or ['a multi-input cell'])[0]}, so no cell can be scaled")
    per_arc_s = sum(measured[cell] for cell in multi) / sum(figures[cell][0] for cell in multi) if multi else 0.0
    return sum(measured.values()) + per_arc_s * rest


def estimate(inputs, figures):
    """Seconds on CORES cores per row of section 13.3, None where no input times it."""
    ci, scratch, steps = inputs["ci"], inputs.get("scratch"), inputs["ci"]["log"]["steps"]
    rows = {"install": steps["apt-get install"] + steps["make install"], "extraction": None,
            "characterisation": None, "checks": None, "signoff": None, "studies": None, "tests": steps["make test"]}
    if scratch is None:
        return rows
    rows.update(characterisation=0.0, checks=steps["make check"] - ci["log"]["check"]["wall_s"], signoff=0.0)
    for kit, cells in figures.items():
        decks = [deck for deck in scratch["decks"] if deck["kit"] == kit]
        built = list(dict.fromkeys(deck["cell"] for deck in decks))
        cpu = [{cell: sum(deck["cpu_s"] for deck in decks if deck["cell"] == cell and deck["stress"] == stress)
                for cell in built} for stress in (False, True)]
        checked = {cell: entry["cpu_s"] for (owner, cell), entry in scratch["check"].items() if owner == kit}
        others_s = sum(value for name, value in scratch["signoff"][kit]["seconds"].items() if name != "faults")
        rows["characterisation"] += nine_cells(cpu[0], cells, f"the scratch build's record of {kit}") / CORES
        rows["checks"] += (nine_cells(cpu[1], cells, f"the scratch build's stress decks of {kit}")
                           + nine_cells(checked, cells, f"the scratch build's check of {kit}")) / CORES
        rows["signoff"] += (others_s * sum(arcs for arcs, _ in cells.values()) / sum(cells[cell][0] for cell in built)
                            + ci["signoff"][kit]["seconds"]["faults"])
    return rows


# Tables

def fixed(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def minutes(seconds):
    return "not timed" if seconds is None else f"{seconds / 60:.1f}"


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


def named(run):
    return f"{run['label']} (reference deck {run['machine']['reference_cpu_s']:.3f} s)"


def against(seconds, limit_min):
    return f"{'within' if seconds <= limit_min * 60 else 'over'} the {limit_min}"


# Report

def introduction(inputs, commit):
    runs = {"timed CI": inputs["ci"], "CI before": inputs["before"], "scratch build": inputs.get("scratch")}
    machines = [[role, run["label"], machine["commit"], f"{len(machine['cpus'])} of {machine['cpu_count']}",
                 machine["date"], fixed(machine["reference_cpu_s"], 3)]
                for role, run in runs.items() if run for machine in [run["machine"]]]
    return ["# CPU budget", "",
            f"CI is planned at {PLAN_MIN} minutes on {CORES} cores, and a run past {LIMIT_MIN} minutes never lands. "
            "Machines differ in speed, so every run carries the ngspice CPU of one fixed reference deck "
            "(jiage/decks/machine.sp.j2), run three times by `python3 -m jiage.machine` at the start of `make "
            "library`. Each figure below names its run and that run's reference deck CPU. A deck found in the cache "
            f"counts at the CPU of the run that filled it. This report was written by `python3 -m jiage.budget` at "
            f"commit {commit}.", "", "## 1 Machines", "",
            "Each input run is listed below with the commit, usable cores and date of its machine record and the "
            "median CPU of its reference deck.", "",
            *table(["input", "run", "commit", "cores", "date", "reference deck (s)"], machines)]


def ci_section(inputs):
    ci, before = inputs["ci"], inputs["before"]
    rows = [[f"`{name}`", *(text for run in (ci, before) for seconds in [run["log"]["steps"].get(name)]
                            for text in ("" if seconds is None else seconds, minutes(seconds)))]
            for name in dict.fromkeys([*ci["log"]["steps"], *before["log"]["steps"]])]
    failed = [f"`{name}` in the {role}" for role, run in (("timed run", ci), ("run before", before))
              for name in run["log"]["failed"]]
    total = ci["log"]["steps"][".ci/run"]
    return ["## 2 Timed CI run", "",
            f"`.ci/run` was timed in {named(ci)}, and before in {named(before)}. Its steps took the times below.", "",
            *table(["step", "time (s)", "time (min)", "before (s)", "before (min)"], rows),
            f"The timed run took {total / 60:.1f} minutes, {against(total, PLAN_MIN)} planned. "
            + (f"{' and '.join(failed)} failed, and each time is counted as measured." if failed
               else "No step failed in either run."), ""]


def check_section(inputs, figures):
    ci, scratch, check = inputs["ci"], inputs.get("scratch"), inputs["ci"]["log"]["check"]
    lines = ["## 3 Aging-shift check", "",
             "The aging-shift check runs in `make check` on every cell written at an aged corner, and again at the "
             f"end of each planted fault. In {named(ci)} it took {check['wall_s']} s of wall time on "
             f"{check['workers']} workers and {check['cpu_s']} s of ngspice CPU in `make check`.", ""]
    if scratch is None:
        return lines + ["No scratch build was given, so the check's CPU per cell is not reported.", ""]
    rows = [[kit, cell, arcs, entry["decks"], entry["decks_run"], fixed(entry["cpu_s"]), fixed(entry["cpu_s"] / arcs),
             fixed(earlier) or "none", fixed(earlier and earlier / 3) or "none", fixed(entry["step"] * 100)]
            for (kit, cell), entry in scratch["check"].items() for arcs, count in [figures[kit][cell]]
            for earlier in [EARLIER_CELL.get(cell, EARLIER_KIT_S[kit] if count > 1 else None)]]
    (_, worst), entry = max(scratch["check"].items(), key=lambda item: item[1]["step"])
    return lines + [
        f"On the scratch build, {named(scratch)}, the check ran on every cell that the build holds at the aged "
        f"corners. Each cell is listed below beside the CPU per side-state arc at commit {EARLIER} (a multi-input "
        "cell at its kit's figure), measured on the developers' machine before the reference deck existed, and a "
        "third of that as the target.", "",
        *table(["kit", "cell", "side-state arcs", "decks", "decks run", "CPU (s)", "CPU per arc (s)",
                f"at {EARLIER} (s)", "target (s)", "largest step error (% of bound)"], rows),
        f"The largest step error at {EARLIER} was {EARLIER_STEP * 100:.1f} % of the bound, against the check's "
        f"limit of {STEP_SHARE * 100:.0f} % of it. On the scratch build it is {entry['step'] * 100:.1f} %, on {worst}.", ""]


def faults_section(inputs):
    before, ci = inputs["before"], inputs["ci"]
    rows = []
    for kit in SIGNOFF:
        faults = [run["signoff"][kit]["faults"] for run in (before, ci)]
        for fault in dict.fromkeys([*faults[0], *faults[1]]):
            cells = [(entry["build_s"], entry["wall_s"], "not recorded" if entry["decks"] is None
                      else f"{entry['decks_run']} of {entry['decks']}") if entry else ("not run", "", "")
                     for entry in (found.get(fault) for found in faults)]
            rows.append([kit, fault, *cells[0], *cells[1]])
    return ["## 4 Planted faults", "",
            "Each planted fault rebuilds one cell at one aged corner and ends in the aging-shift check. Its build and "
            f"check times are read from the fault's build.log and command.log, before in {named(before)} and after "
            f"in {named(ci)}. A check that predates the count of decks run leaves it not recorded.", "",
            *table(["kit", "fault", "build before (s)", "check before (s)", "decks run before", "build after (s)",
                    "check after (s)", "decks run after"], rows),
            "Signoff's reports give the planted faults of the timed run " + " and ".join(
                f"{ci['signoff'][kit]['seconds']['faults']:.0f} s on {kit}" for kit in SIGNOFF) + ".", ""]


def scratch_section(inputs, figures):
    scratch = inputs.get("scratch")
    if scratch is None:
        return ["## 5 Scratch build", "", "No scratch build was given.", ""]
    rows = [[kit, cell, figures[kit][cell][0], *(fixed(sum(deck["cpu_s"] for deck in scratch["decks"]
                                                          if deck["cell"] == cell and deck["stress"] == stress))
                                                 for stress in (False, True))]
            for kit, cell in dict.fromkeys((deck["kit"], deck["cell"]) for deck in scratch["decks"])]
    grids = [[grid["cell"], grid["corner"], grid["pin"], grid["state"], grid["edge"],
              f"{grid['slews']} x {grid['loads']}", grid["kept_points"]] for grid in scratch["grids"]]
    return ["## 5 Scratch build", "",
            f"The scratch build, {named(scratch)}, holds the cells below. Their CPU is read from its run records.",
            "", *table(["kit", "cell", "side-state arcs", "characterisation CPU (s)", "stress CPU (s)"], rows),
            "Its grids after refinement are listed below, one a pin, side state and output edge of a cell at a corner "
            "group.", "", *table(["cell", "corner", "pin", "state", "edge", "slews x loads", "kept points"], grids)]


def estimate_section(inputs, rows):
    built = "scratch" in inputs
    lines = ["## 6 Estimate for all nine cells", "",
             f"The estimate is given on {CORES} cores of the machine of the timed CI run, {named(inputs['ci'])}, and "
             f"on a machine {SLOWER} times slower. Each cell that the scratch build holds counts at its own measured "
             "CPU, and each other cell at the CPU per side-state arc of the kit's built multi-input cells times its "
             f"own arcs. The sum is divided by {CORES} cores. Stress decks and the aging-shift check are estimated the "
             "same way, and the rest of `make check` is its time in the CI log less the check's own. Signoff's checks "
             "other than the planted faults are scaled from the scratch build by side-state arcs, and the faults, "
             "which rebuild one cell each, are taken as measured in the timed CI. The runs are combined as measured, "
             "so they must come from one machine (section 1).", ""]
    total = sum(seconds for seconds in rows.values() if seconds is not None)
    lines += ["Each row of architecture.md section 13.3 is listed below with its target.", "",
              *table(["step", "target (min)", "estimate (min)", f"{SLOWER} times slower (min)", "from"],
                     [[title, target, minutes(rows[key]), minutes(rows[key] and rows[key] * SLOWER),
                       source if built or rows[key] is not None or key in ("extraction", "studies")
                       else "no scratch build was given"] for key, target, title, source in TARGETS]
                     + [["total", PLAN_MIN, minutes(total), minutes(total * SLOWER), ""]])]
    untimed = sum(value is None for value in rows.values())
    return lines + [
        (f"The nine cells would take about {total / 60:.1f} minutes on {CORES} cores, {against(total, PLAN_MIN)} "
         f"planned, and {total * SLOWER / 60:.1f} on the slower machine, {against(total * SLOWER, LIMIT_MIN)} past "
         "which nothing lands." if built else f"Without a scratch build no estimate is made for the nine cells, and "
         f"the rows that the CI log times take {total / 60:.1f} minutes.") + f" The total leaves out the {untimed} "
        "rows marked not timed.", ""], total


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.budget", description="Write the CPU budget report.")
    for role in ("ci", "before", "scratch"):
        parser.add_argument(f"--{role}", required=role != "scratch", metavar="FOLDER")
        parser.add_argument(f"--{role}-label", required=role != "scratch", metavar="TEXT")
        if role != "scratch":
            parser.add_argument(f"--{role}-log", required=True, metavar="LOG")
    parser.add_argument("--out", default="reports/budget.md")
    arguments = parser.parse_args(argv)
    try:
        if bool(arguments.scratch) != bool(arguments.scratch_label):
            raise BudgetError("--scratch and --scratch-label go together")
        kits = all_kits()
        inputs = read_inputs(arguments, kits)
        figures = {kit.name: cell_figures(kit) for kit in kits}
        rows = estimate(inputs, figures)
        estimate_lines, total = estimate_section(inputs, rows)
    except (BudgetError, KitError, logic.LogicError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    lines = (introduction(inputs, head_commit() or "outside git") + ci_section(inputs) + check_section(inputs, figures)
             + faults_section(inputs) + scratch_section(inputs, figures) + estimate_lines)
    Path(arguments.out).write_text("\n".join(lines).rstrip("\n") + "\n")
    print(f"wrote {arguments.out}")
    if not arguments.scratch:
        print("budget: no scratch build was given, so the report makes no nine-cell estimate", file=sys.stderr)
        return 1
    print(f"nine-cell estimate on {CORES} cores: {total / 60:.1f} min against {PLAN_MIN}, "
          f"{total * SLOWER / 60:.1f} min at {SLOWER} times slower against {LIMIT_MIN}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
