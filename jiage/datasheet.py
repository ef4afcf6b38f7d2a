# ----------------------------------------------------------------------
#  datasheet.py   doc/datasheet.rst from the build's records
# ----------------------------------------------------------------------

import argparse
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

from jiage import aging, characterise, leftout, logic
from jiage.kit import BUILD, KitError, all_kits, load_kit, read_liberty_cell
from jiage.liberty import UNIT_SCALE, condition
from jiage.studies import kit_agreement, logic_threshold

DELAY_TABLES  = ("cell_rise", "cell_fall")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# How far a hand figure may lie from the table's shift to be called close
CLOSE_SHARE   = 0.25


class DatasheetError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing, so its part of the datasheet cannot be written")
    return json.loads(path.read_text())


def table(header, rows):
    """A reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def section(number, title):
    text = f"{number} {title}"
    return [text, "-" * len(text), ""]


# Parts

def words(items):
    """A list in words: a, b and c."""
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def empty_corners(kit):
    """The corners of a kit that signoff/pending leaves with no built cell."""
    written = leftout.corner_cells(kit).written
    return [corner for corner in kit.corners if not written[corner.name]]


def design_text(kits):
    bases = [f"{words(base.name for base in kit.aging_bases)} of {kit.name}" for kit in kits]
    lines = [f"Jiage writes an end-of-life corner at each aging base that a kit file names, {words(bases)}. The NBTI "
             "threshold shift of each PMOS, from the mission profile eol10y (10 years at 105 C and the nominal "
             "supply), is placed as a DC source in series with its gate, and the cell is measured again in ngspice "
             "at the base's models, supply and temperature. The fresh corners of every kit are written by the same "
             "run."]
    for kit in kits:
        empty = [corner for corner in empty_corners(kit) if corner.aged or corner in kit.aging_bases]
        if not empty:
            continue
        first = kit.aging_bases[0]
        held = (f", and the kit's first base is {first.name} ({first.section} models at {first.temperature_c:g} C) "
                "for that reason" if first not in empty else "")
        lines.append(f"In {kit.name}, signoff/pending leaves every built cell out of "
                     f"{words(corner.name for corner in empty)}, which hold no cell{held}. Section 5 gives each "
                     "cell's agreement with the kit's tables at every fresh corner.")
    return [" ".join(lines), ""]


def corners_part():
    rows, empty = [], []
    for kit in all_kits():
        written = leftout.corner_cells(kit).written
        for corner in kit.corners:
            kind = f"aged by {corner.profile} from {corner.fresh}" if corner.aged else "fresh"
            liberty = str(kit.liberty_out(corner).name) if written[corner.name] else "none, no cell"
            if not written[corner.name]:
                empty.append(corner.name)
            rows.append([kit.name, corner.name, corner.section, f"{corner.supply_v:.2f}", f"{corner.temperature_c:g}",
                         kind, liberty])
    note = (f" A corner that holds no cell ({words(empty)}) has no Liberty file." if empty else "")
    return (section(2, "Corners")
            + ["Every corner below is written into build/lib/ by one run. Each aged corner sits at one aging base "
               "of its kit, at the base's models, supply and temperature, and is simulated beside that fresh twin "
               f"in the same transients, on the grids they share.{note}", ""]
            + table(["kit", "corner", "models", "supply (V)", "temperature (C)", "kind", "Liberty file"], rows))


def cells_part():
    rows = []
    for kit in all_kits():
        written = leftout.corner_cells(kit).written
        for cell in kit.built:
            for corner in (corner for corner in kit.corners if cell in written[corner.name]):
                measured = read(kit.tables_out(corner, cell))
                arcs = ", ".join(sorted({f"{arc['pin']} to {arc['output']} {arc['sense']}"
                                         + (f" when {condition(arc['state'])}" if arc["state"] else "")
                                         + (" (default_timing)" if arc.get("default_timing") else "")
                                         for arc in measured["arcs"]}))
                grids = ", ".join(f"{arc_grid_label(arc)} {edge} {len(grid['slews_s'])} x {len(grid['loads_f'])}"
                                  for arc in measured["arcs"] for edge, grid in arc["grids"].items())
                rounds = ", ".join(f"{arc_grid_label(arc)} {edge} {grid['rounds']}"
                                   for arc in measured["arcs"] for edge, grid in arc["grids"].items())
                rows.append([cell, corner.name, arcs, grids, rounds])
    return (section(3, "Cells and arcs")
            + ["The built cells are listed below with their arcs and the grid that refinement settled on for each "
               "input pin, side state and output edge at each corner. Each when is written as in the Liberty file. "
               "A pin with several side states has one arc per state and no arc without when. Of its states to one "
               "output, the one that is slowest at the most points of its grids is written first and carries "
               "default_timing. Every arc carries cell_rise, cell_fall, rise_transition and fall_transition, and "
               "internal_power with rise_power and fall_power. Each input pin has rise and fall capacitance, and "
               "each input state a leakage_power.", ""]
            + table(["cell", "corner", "arcs", "grid per pin and output edge (slews x loads)",
                     "refinement rounds per pin and output edge"], rows))


def shifts_part(parameters):
    """One row a group of PMOS of a cell that share their stress probability, field and shift."""
    rows = []
    for kit in all_kits():
        written = leftout.corner_cells(kit).written
        for corner in kit.corners:
            if not corner.aged:
                continue
            for cell in written[corner.name]:
                shifts = read(BUILD / "shift" / corner.name / f"{cell}.json")
                groups = {}
                for name, entry in shifts.items():
                    key = (f"{entry['probability']:.4f}", f"{float(entry['field_mv_cm']):.2f}",
                           f"{entry['dc_v'] * 1e3:.2f}", f"{entry['duty']:.3f}", f"{entry['dvth_v'] * 1e3:.2f}")
                    groups.setdefault(key, []).append(name)
                for (probability, field, dc, duty, shift), names in sorted(groups.items(), key=lambda item: item[1]):
                    devices = str(len(names)) if len(groups) == 1 else " ".join(names)
                    rows.append([cell, corner.name, devices, probability, field, dc, duty, shift])
    half = aging.duty_factor(0.5, parameters["duty"]["class"])
    return (section(4, "Threshold shifts")
            + ["The shift of every PMOS at the aged corners is listed below, from the stress operating points and "
               "the model of jiage/parameters/nbti.toml, as python3 -m jiage.cli run (make library) made them in the "
               "run named in section 1. Where every PMOS of a cell shares its stress, one row gives their number, "
               "and otherwise each row names its devices.", ""]
            + table(["cell", "corner", "PMOS", "stress probability", "oxide field (MV/cm)", "DC shift (mV)",
                     "duty factor", "shift (mV)"], rows)
            + [f"The duty factor at a stress probability of 0.5 is {half:.3f}, so an AC shift is half the DC one. "
               "On the Circuit-Level Reliability Degradation Due to AC NBTI Stress reports a logic-threshold shift "
               "3 times lower under 0.5 duty than under DC (III-A), against the factor of 2 used here.", ""])


def arc_errors(report):
    """Every compared arc of signoff's report as (error %, item, table ps, slowest side state's ps). Signoff gives the
    least and the most of its direct runs over the arc's side states, and holds the table to the slowest."""
    found = []
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        simulated = max(item["ngspice_ps"])
        found.append((abs(item["table_ps"] - simulated) / simulated * 100, item["name"], item["table_ps"], simulated))
    if not found:
        raise DatasheetError("signoff's report holds no compared arc")
    return found


def worst_arc(report):
    return max(arc_errors(report))


def worst_arc_by_cell(report):
    """The worst compared arc of each cell, in the order the report names them."""
    worst = {}
    for entry in arc_errors(report):
        cell = entry[1].split("/")[0]
        if cell not in worst or entry[0] > worst[cell][0]:
            worst[cell] = entry
    return worst


# Own median against the kit

# The study simulates the kit's grid points and the tables hold them where refinement kept the seed grid, so the
# two medians differ by the tables' interpolation and step error alone
STUDY_AGREEMENT_PP = 0.5


def kit_timing(kit, corner, cell):
    """The shipped combinational timing groups of a cell, read as the kit-agreement study reads them."""
    try:
        entries = kit_agreement.kit_tables(kit.shipped_liberty(corner), cell)
    except kit_agreement.StudyError as error:
        raise DatasheetError(str(error)) from None
    return [entry for entry in entries if entry["timing_type"] == "combinational"]


def own_pairs(measured, shipped):
    """Each shipped timing group with the written state arcs of its pin and output that stand for it. A group with
    when takes the one side state that satisfies it. A pin's one group without when takes every side state, and
    groups without when split by sense take the side states of their sense. A group is compared with the slowest
    of its states at each point, as OpenSTA times a pin's state arcs."""
    pairs = []
    for entry in shipped:
        pin, output, when, sense = entry["related_pin"], entry["output"], entry["when"], entry["sense"]
        label = f"{measured['cell']} {pin} to {output} {sense}" + (f" when {when}" if when else "")
        states = [arc for arc in measured["arcs"] if arc["pin"] == pin and arc["output"] == output]
        if when is not None:
            try:
                found = [arc for arc in states if arc["state"] and logic.evaluate(when, arc["state"]) == 1]
            except logic.LogicError as error:
                raise DatasheetError(f"{label}: {error}") from None
        elif sum(1 for other in shipped if (other["related_pin"], other["output"], other["when"]) ==
                 (pin, output, None)) == 1:
            found = states
        else:
            found = [arc for arc in states if arc["sense"] == sense]
        if not found or (when is not None and len(found) > 1):
            raise DatasheetError(f"{label}: {len(found)} written state arcs match the kit's group")
        pairs.append((found, entry["tables"]))
    return pairs


def written_value(arcs, name, slew, load):
    """The largest of the written state tables read at one point by bilinear interpolation, each on its own grid.
    A kit index value that is an end of the grid but for rounding in the unit conversion is taken as that end."""
    if not arcs:
        raise DatasheetError(f"{name} is read at {slew:g} s, {load:g} F from no written arc")
    found = []
    for arc in arcs:
        grid = arc.get("grids", {}).get("rise" if "rise" in name else "fall", {})
        slews, loads, rows = grid.get("slews_s"), grid.get("loads_f"), arc.get("tables", {}).get(name)
        if (not slews or not loads or len(slews) < 2 or len(loads) < 2 or rows is None or len(rows) != len(slews)
                or any(len(row) != len(loads) for row in rows)):
            raise DatasheetError(f"{arc.get('pin')} {name} is no table over its grid of slews and loads")
        at = [min(max(value, axis[0]), axis[-1]) if math.isclose(value, axis[0], rel_tol=1e-9)
              or math.isclose(value, axis[-1], rel_tol=1e-9) else value
              for value, axis in ((slew, slews), (load, loads))]
        if not all(axis[0] <= value <= axis[-1] for value, axis in zip(at, (slews, loads))):
            raise DatasheetError(f"{arc['pin']} {name} is read at {slew:g} s, {load:g} F, outside its grid")
        found.append(characterise.lookup(slews, loads, rows, *at))
    return max(found)


def own_median(kit, corner, cell, measured):
    """Median relative error of every delay and transition entry of the kit's tables against the slowest of the
    written state arcs that stand for its group, each read by bilinear interpolation at the kit's index points, with
    the number of entries."""
    errors = []
    for arcs, tables in own_pairs(measured, kit_timing(kit, corner, cell)):
        for name, table in tables.items():
            for i, slew in enumerate(table["index_1"]):
                for j, load in enumerate(table["index_2"]):
                    errors.append(abs(written_value(arcs, name, slew, load) / table["values"][i][j] - 1.0) * 100)
    if not errors:
        raise DatasheetError(f"{cell} at {corner.name} has no entry to compare with the kit")
    return statistics.median(errors), len(errors)


def own_median_rows():
    """Each written cell's own median at each fresh corner, with the bound of its kit's signoff configuration."""
    rows = []
    for kit, name in zip(all_kits(), ("sg13g2_nbti", "sky130hd_nbti")):
        written = leftout.corner_cells(kit).written
        figures = read(BUILD / "signoff" / name / "report.json")["figures"]
        bound = "10" if any("extracted" in figure for figure in figures) else "25"
        for corner in (corner for corner in kit.corners if not corner.aged):
            for cell in written[corner.name]:
                median, entries = own_median(kit, corner, cell, read(kit.tables_out(corner, cell)))
                rows.append([cell, corner.name, median, entries, bound])
    return rows


def study_difference(rows, study_rows):
    """Largest difference in percentage points between a written cell's own median and the kit-agreement study's
    ngspice runs of the same netlist on the kit's grid, and the number of cell and corner pairs compared."""
    study = {(entry[0], entry[1]): float(entry[2]) for entry in study_rows}
    pairs = [(row[2], study[(row[0], row[1])]) for row in rows if (row[0], row[1]) in study]
    if not pairs:
        raise DatasheetError("no written cell and corner is in the kit-agreement study")
    difference = max(abs(mine - theirs) for mine, theirs in pairs)
    if difference > STUDY_AGREEMENT_PP:
        raise DatasheetError(f"a written cell's own median differs from the kit-agreement study's by {difference:.2f} "
                             f"percentage points, more than {STUDY_AGREEMENT_PP}")
    return difference, len(pairs)


def product_results(study):
    """The kit-agreement study's results on the product's netlist, cell by cell in the record's order and corner
    by corner in the kit file's order. Every cell must have one result at every corner that the record holds."""
    try:
        kit = load_kit(study["kit"])
    except KitError as error:
        raise DatasheetError(f"the kit-agreement record names no known kit: {error}") from None
    order = [corner.name for corner in kit.corners if not corner.aged]
    found = {}
    for entry in study["results"]:
        if (entry["variant"], entry["models"], entry["steps_factor"]) != ("product", "combined", 1):
            continue
        if entry["corner"] not in order:
            raise DatasheetError(f"the kit-agreement record holds {entry['corner']}, which is no fresh corner of "
                                 f"{kit.name}")
        if (entry["cell"], entry["corner"]) in found:
            raise DatasheetError(f"the kit-agreement record holds {entry['cell']} at {entry['corner']} twice")
        found[(entry["cell"], entry["corner"])] = entry
    corners = set(study.get("corners", [])) | {corner for _, corner in found}
    unknown = sorted(corners - set(order))
    if unknown:
        raise DatasheetError(f"the kit-agreement record names {unknown[0]}, which is no fresh corner of {kit.name}")
    cells = list(dict.fromkeys(list(study.get("cells", [])) + [cell for cell, _ in found]))
    rows = []
    for cell in cells:
        for corner in (name for name in order if name in corners):
            if (cell, corner) not in found:
                raise DatasheetError(f"the kit-agreement record holds no result of {cell} at {corner} on the "
                                     "product's netlist; run python3 -m jiage.studies.kit_agreement again")
            rows.append(found[(cell, corner)])
    if not rows:
        raise DatasheetError("the kit-agreement record holds no result on the product's netlist")
    return rows


def accuracy_part():
    rows, cell_rows = [], []
    for name in ("sky130hd_nbti", "sg13g2_nbti"):
        report = read(BUILD / "signoff" / name / "report.json")
        figures = report["figures"]
        error, item, table_ps, simulated = worst_arc(report)
        for figure, value in sorted(figures.items()):
            if figure.startswith("kit_median_error_"):
                corner = figure[len("kit_median_error_"):].rsplit("_", 2)[0]
                rows.append([name, corner, f"{value:.2f}", "10" if "extracted" in figure else "25", ""])
        rows.append([name, "worst arc", f"{error:.2f}", "5 or 2 ps",
                     f"{item}, table {table_ps:.2f} ps against ngspice {simulated:.2f} ps"])
        cell_rows += [[cell, f"{error:.2f}", item.split("/", 1)[1], f"{table_ps:.2f}", f"{simulated:.2f}"]
                      for cell, (error, item, table_ps, simulated) in worst_arc_by_cell(report).items()]
    study = read(BUILD / "studies" / "kit_agreement.json")
    series_rows = [[row["model"], f"{row['width_um']:g}", f"{row['model_ohm']:.0f}",
                    f"{row['contact_diffusion_ohm']:.0f}", f"{row['diffusion_ohm']:.0f}"]
                   for row in study["series"]["rows"]]
    study_rows = [[entry["cell"], entry["corner"], f"{entry['median_pct']:.2f}",
                   f"{entry['signed_median_pct']:+.2f}", entry["simulation"]] for entry in product_results(study)]
    own_rows = own_median_rows()
    difference, pairs_compared = study_difference(own_rows, study_rows)
    others = [variant["name"] for variant in study["variants"] if variant["name"] != "product"]
    compared = (f"reports/kit_agreement.md compares {len(others)} other "
                f"{'netlist' if len(others) == 1 else 'netlists'} and gives" if others else
                "The study's record holds the product's netlist alone, and reports/kit_agreement.md gives")
    return (section(5, "Accuracy against the kits")
            + ["Signoff compares every fresh corner with the kit's shipped tables (median error of all delay and "
               "slew entries) and every corner with fresh ngspice runs on and between grid points. Its figures "
               "are listed below, from build/signoff/NAME/report.json.", ""]
            + table(["configuration", "corner", "error (%)", "bound (%)", "worst item"], rows)
            + ["The worst arc of each cell against signoff's direct runs is listed below, over every corner that "
               "writes it. Signoff runs each side state that an arc's when allows and holds the table to the "
               "slowest of them, so the error is taken against that one.", ""]
            + table(["cell", "error (%)", "worst arc", "table (ps)", "slowest side state (ps)"], cell_rows)
            + ["Each cell's own median error against the kit's tables at every fresh corner that writes it is listed "
               "below: every delay and transition entry of the kit's timing groups, each against the written state "
               "arcs that stand for it, read by bilinear interpolation at the kit's index points. A group with when "
               "takes the one side state that satisfies it. A pin's one group without when takes every side state "
               "of the pin, and groups without when split by sense take the side states of their sense. Such a "
               "group is compared at each index point with the slowest of its states there, as OpenSTA times a "
               "pin's state arcs, each state read on its own grid. "
               f"On the sky130 cells these figures and the kit-agreement study's own ngspice runs on the kit's grid "
               f"(the last table of this section) differ by at most {difference:.2f} percentage points over "
               f"{pairs_compared} cells and corners.", ""]
            + table(["cell", "corner", "own median (%)", "entries", "bound (%)"],
                    [[cell, corner, f"{median:.2f}", str(entries), bound]
                     for cell, corner, median, entries, bound in own_rows])
            + ["Each sky130 cell is extracted from the kit's layout by Magic with resistance and capacitance, and "
               "each series resistance is counted once, in the extraction. The model file defines nrd and nrs as "
               "the distance from the gate to the middle of the contact over w, and the models' own series "
               "resistance, measured in ngspice as below, follows the kit's contact and diffusion resistance over "
               "that distance and not the diffusion alone. Magic's extraction holds both as laid out, so every "
               "device is written with nrd = nrs = 0. Every device also carries BSIM4's sa, sb and sd, measured "
               "on the kit's GDS through any shared diffusion and matched to Magic's device by position, model, "
               "W, L and nets. The series resistance per side is listed below, from "
               f"jiage/studies/kit_agreement.py at {study['series']['corner']}.", ""]
            + table(["model", "w (um)", "models (Ohm)", "kit contacts and diffusion (Ohm)",
                     "diffusion alone (Ohm)"], series_rows)
            + ["The median error of every sky130 cell on that netlist against the kit's tables, over every data "
               "arc on the kit's own 7 x 7 grid, is listed below from the same study. A cell that misses 10 % at a "
               "fresh corner is left out of that corner and of its aged corner, and stands on signoff/pending "
               f"with its figure. {compared} the drive ratio of the kit's tables against the models.", ""]
            + table(["cell", "corner", "median error (%)", "signed median (%)", "simulation"], study_rows))


def aging_part():
    path = BUILD / "verify" / "aging_shift.json"
    record = read(path)
    missing = [name for name in ("tables", "edge_steps", "crossing_s", "fine_factor") if name not in record]
    if missing:
        raise DatasheetError(f"{path} has no {missing[0]}; run make check again")
    tables = record["tables"]
    fields = ("kit", "corner", "cell", "arc", "table", "points", "slew_s", "load_f", "direct_shift_s",
              "library_shift_s", "usage", "step_usage")
    for found in tables:
        missing = [name for name in fields if name not in found]
        if missing:
            raise DatasheetError(f"{path} has a table without {missing[0]}; run make check again")

    per_table = [[found["cell"], found["corner"], f"{found['arc']} {found['table']}", found["points"],
                  f"{found['slew_s'] * 1e9:.4f}", f"{found['load_f'] * 1e12:.4f}",
                  f"{found['direct_shift_s'] * 1e12:.2f}", f"{found['library_shift_s'] * 1e12:.2f}",
                  f"{found['usage'] * 100:.0f}", f"{found['step_usage'] * 100:.1f}"] for found in tables]

    # A kit's points are its tables' points, and its worst figures their worst
    per_kit = []
    for kit in dict.fromkeys(found["kit"] for found in tables):
        own = [found for found in tables if found["kit"] == kit]
        worst = max(own, key=lambda found: found["usage"])
        step = max(own, key=lambda found: found["step_usage"])
        per_kit.append([kit, sum(found["points"] for found in own), f"{worst['cell']} {worst['table']}",
                        f"{worst['usage'] * 100:.0f}", f"{step['cell']} {step['table']}",
                        f"{step['step_usage'] * 100:.1f}"])

    # A cell's tables at each aged corner
    per_cell = []
    for key in dict.fromkeys((found["cell"], found["corner"]) for found in tables):
        own = [found for found in tables if (found["cell"], found["corner"]) == key]
        worst = max(own, key=lambda found: found["usage"])
        step = max(own, key=lambda found: found["step_usage"])
        per_cell.append([*key, len(own), sum(found["points"] for found in own), f"{worst['arc']} {worst['table']}",
                         f"{worst['usage'] * 100:.0f}", f"{step['step_usage'] * 100:.1f}"])

    return (section(6, "Aging shift")
            + ["The aging shift of every table at the aged corners is compared with direct ngspice runs of the "
               "fresh and the reference aged netlist, simulated side by side in one transient for each input edge "
               "that a table of its output edge checks at the point (jiage/verify/aging_shift.py). The step of "
               "each transient follows its output edge: at most "
               f"1/{record['edge_steps']} of the fresh transition at the point, and short enough that a crossing "
               "read by linear interpolation between time points is off by at most "
               f"{record['crossing_s'] * 1e12:g} ps on an exponential edge. The bound is 20 % of the direct "
               "shift or 0.5 ps, whichever is larger. Each table is read at the centres of its grid cells in the "
               "last slew and load intervals, of its four corner cells, of eight cells picked by a Halton "
               "sequence in bases 2 and 3 over the cell indices, and of the eight cells where the shift table "
               "bends most against the bound. The edge and corner points are run again at a step "
               f"{record['fine_factor']} times finer, and the step error is taken from the move by Richardson's rule "
               "for a second-order error. A table whose step error passes a tenth of the bound is run again at "
               "half the step, twice at most, and fails the check if it still does. Each table's worst point is "
               "listed below.", ""]
            + table(["cell", "corner", "arc and table", "points", "slew (ns)", "load (pF)", "shift (ps)",
                     "library shift (ps)", "use of bound (%)", "step error (% of bound)"], per_table)
            + ["The worst use of the bound and the largest step error of each kit are listed below.", ""]
            + table(["kit", "points", "worst table", "use of bound (%)", "largest step error",
                     "step error (% of bound)"], per_kit)
            + ["The aged figures of each cell at each aged corner are listed below: the tables checked, their "
               "points, the worst table and its use of the bound, and the largest step error. They were made by "
               "python3 -m jiage.verify.aging_shift (make check) in the run named in section 1.", ""]
            + table(["cell", "corner", "tables", "points", "worst arc and table", "use of bound (%)",
                     "step error (% of bound)"], per_cell))


# Aged entries below their fresh twins

def faster_entries(fresh, aged, slews, loads):
    """The entries of one aged table below its fresh twin on the same axes: how many, out of how many, and the
    most negative shift (aged minus fresh) with its slew, load and fresh value; None where there is none."""
    shape = (len(slews), len(loads))
    try:
        fresh, aged = np.array(fresh, dtype=float), np.array(aged, dtype=float)
    except (TypeError, ValueError):
        raise DatasheetError("a table is not a grid of numbers") from None
    if fresh.shape != shape or aged.shape != shape:
        raise DatasheetError(f"tables of {fresh.shape} and {aged.shape} entries do not fit {shape[0]} slews "
                             f"by {shape[1]} loads")
    if not (np.all(np.isfinite(fresh)) and np.all(np.isfinite(aged))):
        raise DatasheetError("a table holds an entry that is not a number")
    shift = aged - fresh
    below = shift < 0
    if not below.any():
        return None
    slew, load = np.unravel_index(np.argmin(shift), shape)
    return {"count": int(below.sum()), "total": int(shift.size), "shift_s": float(shift[slew, load]),
            "slew_s": float(slews[slew]), "load_f": float(loads[load]), "fresh_s": float(fresh[slew, load])}


def arc_key(arc):
    return arc["pin"], arc["output"], json.dumps(arc["state"], sort_keys=True)


def arc_grid_label(arc):
    """A grid's owner in the cells table: the pin, and its side state as its when where it has one."""
    return f"{arc['pin']} [{condition(arc['state'])}]" if arc["state"] else arc["pin"]


def arc_label(arc):
    return f"{arc['pin']} to {arc['output']}" + (f" when {condition(arc['state'])}" if arc["state"] else "")


def twin_tables(kit, corner, cell):
    """Each timing table of each arc of a cell at an aged corner, with its fresh twin's and their shared axes."""
    aged = read(kit.tables_out(corner, cell))
    fresh = read(kit.tables_out(kit.corner(corner.fresh), cell))
    fresh_arcs = {arc_key(arc): arc for arc in fresh["arcs"]}
    found = []
    for arc in aged["arcs"]:
        twin = fresh_arcs.get(arc_key(arc))
        if twin is None:
            raise DatasheetError(f"{cell} at {corner.fresh} has no arc {arc_label(arc)}, which {corner.name} has")
        for name in TIMING_TABLES:
            edge = name.split("_")[1] if name.startswith("cell_") else name.split("_")[0]
            grids = [arc["grids"][edge], twin["grids"][edge]]
            if any(grids[0][axis] != grids[1][axis] for axis in ("slews_s", "loads_f")):
                raise DatasheetError(f"{cell} {arc_label(arc)} {name} is not on the same axes at {corner.name} and "
                                     f"{corner.fresh}")
            found.append((arc, name, twin["tables"][name], arc["tables"][name], grids[0]["slews_s"],
                          grids[0]["loads_f"]))
    return aged, fresh, found


def threshold_entry(study, kit, corner, cell, aged, fresh):
    """The logic-threshold study's entry of a cell at an aged corner, measured on the netlists that the tables
    were written from."""
    entry = next((entry for entry in study["cells"] if (entry["kit"], entry["corner"], entry["cell"]) ==
                  (kit.name, corner.name, cell)), None)
    rerun = "run python3 -m jiage.studies.logic_threshold again"
    if entry is None:
        raise DatasheetError(f"the logic-threshold record holds no {cell} at {corner.name}; {rerun}")
    if not entry["measured"]:
        return entry
    if (entry["fresh_netlist_sha256"], entry["aged_netlist_sha256"]) != (fresh["netlist_sha256"],
                                                                         aged["netlist_sha256"]):
        raise DatasheetError(f"the logic-threshold record measured {cell} at {corner.name} on other netlists than "
                             f"its tables were written from; {rerun}")
    for name in ("fresh_v", "aged_v", "shift_v"):
        if not isinstance(entry.get(name), (int, float)) or not math.isfinite(entry[name]):
            raise DatasheetError(f"the logic-threshold record holds no {name} of {cell} at {corner.name}; {rerun}")
    return entry


def faster_part():
    study = read(BUILD / "studies" / "logic_threshold.json")
    if not study.get("commit"):
        raise DatasheetError("the logic-threshold record names no commit; run python3 -m jiage.studies.logic_threshold "
                             "again")
    rows, causes = [], []
    for kit in all_kits():
        written = leftout.corner_cells(kit).written
        for corner in (corner for corner in kit.corners if corner.aged):
            for cell in written[corner.name]:
                aged, fresh, tables = twin_tables(kit, corner, cell)
                entry = threshold_entry(study, kit, corner, cell, aged, fresh)
                worst_delay = None
                for arc, name, fresh_table, aged_table, slews, loads in tables:
                    found = faster_entries(fresh_table, aged_table, slews, loads)
                    if found is None:
                        continue
                    hand = ""
                    if name in DELAY_TABLES and entry["measured"]:
                        sense = logic.Arc(arc["pin"], arc["output"], arc["sense"], arc["state"])
                        found["input_edge"] = characterise.input_edge(sense, name.split("_")[1])
                        found["hand_s"] = logic_threshold.hand_shift_s(entry["shift_v"], found["slew_s"],
                                                                       corner.supply_v, found["input_edge"])
                        hand = f"{found['hand_s'] * 1e12:+.2f}"
                        if worst_delay is None or found["shift_s"] < worst_delay[1]["shift_s"]:
                            worst_delay = (name, found)
                    elif name in DELAY_TABLES:
                        hand = "not measured"
                    rows.append([cell, corner.name, arc_label(arc), name, f"{found['count']} of {found['total']}",
                                 f"{found['shift_s'] * 1e12:+.2f}", f"{found['slew_s'] * 1e9:.4f}",
                                 f"{found['load_f'] * 1e12:.4f}", f"{found['fresh_s'] * 1e12:.2f}", hand])
                if worst_delay:
                    causes += cause_text(cell, corner, entry, *worst_delay)
    if not rows:
        return ["No aged entry of any timing table at the aged corners lies below its fresh twin.", ""]
    return (["An aged entry below its fresh twin is an arc that aging makes faster. Every timing table with such "
             "entries at the aged corners is listed below from build/tables/, with their number, the most negative "
             "shift (aged minus fresh), its slew and load and the fresh value there. For the delay tables of the "
             "single-input inverting cells, the hand figure is the shift of the switching voltage V_inv (where the "
             f"output equals the input, from the run of jiage/studies/logic_threshold.py at commit {study['commit']}) "
             "over the rate of the input ramp at that slew, which runs rail to rail in slew / 0.6. Its sign follows "
             "the input edge, because a rising input reaches a lower V_inv earlier and a falling one later. An aged "
             "corner used for hold analysis sees each of these entries.", ""]
            + table(["cell", "corner", "arc", "table", "entries below fresh", "most negative shift (ps)",
                     "slew (ns)", "load (pF)", "fresh (ps)", "hand figure (ps)"], rows)
            + causes)


def cause_text(cell, corner, entry, name, found):
    """The cause of the most negative delay shift of one cell, from the switching-voltage shift."""
    supply = corner.supply_v
    rate_v_ns = supply * characterise.SLEW_SHARE / found["slew_s"] * 1e-9
    rising = found["input_edge"] == "rise"
    lead_ps = (entry["fresh_v"] - supply / 2) / rate_v_ns * 1e3 * (1 if rising else -1)
    hand_ps, table_ps = found["hand_s"] * 1e12, found["shift_s"] * 1e12
    ratio = hand_ps / table_ps
    weaker = ", because the aged PMOS is weaker" if entry["shift_v"] < 0 else ""
    lines = [f"On {cell} at {corner.name}, V_inv moves {'down' if entry['shift_v'] < 0 else 'up'} from "
             f"{entry['fresh_v'] * 1e3:.1f} mV fresh to {entry['aged_v'] * 1e3:.1f} mV aged "
             f"({entry['shift_v'] * 1e3:+.2f} mV){weaker}. At the slew of {found['slew_s'] * 1e9:.3f} ns the "
             f"{'rising' if rising else 'falling'} input moves {rate_v_ns:.4f} V/ns, and the hand figure of {name} "
             f"is {hand_ps:+.1f} ps against the table's {table_ps:+.1f} ps."]
    size = f"{abs(ratio - 1) * 100:.0f} % {'larger' if abs(hand_ps) > abs(table_ps) else 'smaller'}"
    if abs(ratio - 1) <= CLOSE_SHARE:
        lines.append(f"It has the same sign and is {size} than the table's shift, so the switching-voltage shift "
                     "accounts for it. The hand figure takes the output to follow the transfer curve without lag, "
                     "which it does not do at this slew. The input crosses the fresh V_inv "
                     f"{abs(lead_ps):.1f} ps {'after' if lead_ps >= 0 else 'before'} its half-supply point, but the "
                     f"fresh delay there is {found['fresh_s'] * 1e12:.1f} ps, and the "
                     f"{abs(table_ps - hand_ps):.1f} ps between the two shifts is left to the change of that lag, "
                     "which is not measured here.")
    elif 0.5 <= ratio <= 2:
        lines.append(f"It has the same sign but is {size} than the table's shift, so the switching-voltage shift "
                     "explains its sign and rough size only, and the rest of it is not found here.")
    else:
        lines.append(f"The hand figure is far off, at {ratio:.2f} times the table's shift, so the switching-voltage "
                     "shift alone does not explain this entry, and its cause is not found here.")
    return [" ".join(lines), ""]


def kit_leakage_w(kit, corner, cell):
    """The shipped leakage_power groups of a cell as (when, watts)."""
    path = kit.shipped_liberty(corner)
    library = read_liberty_cell(path, cell)
    unit = str(library.get("leakage_power_unit") or "").strip('"').lower().replace(" ", "")
    if unit not in UNIT_SCALE:
        raise DatasheetError(f"{path} has leakage_power_unit {unit or 'none'}, which is not handled")
    found = []
    for group in library.get_group("cell", cell).get_groups("leakage_power"):
        if group.get("when") is not None:
            found.append((str(group["when"]).strip('"'), float(group["value"]) / UNIT_SCALE[unit]))
    return found


def kit_value(shipped, state, outputs):
    """The kit's figure for one input state, from the one when that holds in it. The kits' conditions name the
    outputs too, so each output takes its function's value."""
    levels = {**state, **{pin.name: logic.evaluate(pin.function, state) for pin in outputs}}
    matching = [value for when, value in shipped if logic.evaluate(when, levels) == 1]
    if len(matching) != 1:
        raise DatasheetError(f"{len(matching)} of the kit's leakage_power groups hold with {state}")
    return matching[0]


SIGNOFF_LEAKAGE = re.compile(r"all sources in ngspice give ([\d.eE+-]+) (fW|pW|nW|uW) at the configured gmin and "
                             r"([\d.eE+-]+) (fW|pW|nW|uW) at 1e-15")
POWER_UNITS = {"fW": 1e-15, "pW": 1e-12, "nW": 1e-9, "uW": 1e-6}


def signoff_leakage():
    """Signoff's own figures of each state it compared, at its configured gmin and at 1e-15, in watts."""
    found = {}
    for name in ("sky130hd_nbti", "sg13g2_nbti"):
        report = read(BUILD / "signoff" / name / "report.json")
        for item in report["checks"]["arcs"]["items"]:
            cell, corner, kind, condition = (item["name"].split("/", 3) + ["", "", "", ""])[:4]
            if kind != "leakage" or condition == "mean":
                continue
            match = SIGNOFF_LEAKAGE.search(item.get("text", ""))
            if not match:
                raise DatasheetError(f"cannot read signoff's leakage item {item['name']}: {item.get('text')!r}")
            found[(cell, corner, re.sub(r"\s+", "", condition))] = (
                float(match[1]) * POWER_UNITS[match[2]], float(match[3]) * POWER_UNITS[match[4]])
    return found


def leakage_part():
    rows, inputs = [], []
    theirs_by_signoff = signoff_leakage()
    for kit in all_kits():
        written = leftout.corner_cells(kit).written
        for cell in kit.built:
            for corner in (corner for corner in kit.corners if cell in written[corner.name]):
                measured = read(kit.tables_out(corner, cell))
                shipped = [] if corner.aged else kit_leakage_w(kit, corner, cell)
                outputs = [] if corner.aged else kit.cell_view(cell, corner).outputs
                for entry in measured["leakage"]:
                    state = condition(entry["state"])
                    theirs = f"{kit_value(shipped, entry['state'], outputs) * 1e12:.3f}" if shipped else "none shipped"
                    compared = theirs_by_signoff.get((cell, corner.name, state.replace(" ", "")))
                    signoff = [f"{value * 1e12:.3f}" for value in compared] if compared else ["not compared"] * 2
                    rows.append([cell, corner.name, state, f"{entry['power_w'] * 1e12:.3f}", *signoff, theirs])
                    share = (entry["power_w"] - entry["supply_power_w"]) / entry["power_w"]
                    inputs.append((share, f"{cell} at {corner.name} with {state}"))
    if not inputs:
        raise DatasheetError("no corner of any kit has a written cell with a leakage state")
    share, where = max(inputs)
    return (section(7, "Leakage")
            + ["Leakage power is the power that the supply and every high input deliver at one operating point "
               "of each input state, at gmin 1e-15 (jiage/decks/leakage.sp.j2). The inputs count because a high "
               f"input feeds gate leakage, up to {share:.0%} of the total ({where}). At ngspice's own gmin "
               "of 1e-12 the conductance that ngspice places across every device junction carries more current "
               "than the devices on the sky130 RC extractions. The written value of each state is listed below "
               "with signoff's own ngspice figures at its configured gmin and at 1e-15 (from "
               "build/signoff/NAME/report.json), and with the kit's shipped value at the same corner as a "
               "comparison. The kit ships no aged corner.", ""]
            + table(["cell", "corner", "state", "Liberty (pW)", "signoff at its gmin (pW)", "signoff at 1e-15 (pW)",
                     "kit (pW)"], rows))


def write(out, label):
    parameters = aging.load_parameters()
    lines = [".. ----------------------------------------------------------------------",
             "..  datasheet.rst   written corners, cells, arcs and their errors",
             ".. ----------------------------------------------------------------------",
             "",
             ".. Generated by jiage/datasheet.py from the build's records; do not edit.",
             "",
             "Jiage aged corners",
             "==================",
             ""]
    lines += section(1, "Design")
    lines += design_text(all_kits())
    lines += [f"Every figure below was made by the run `{label}`.", ""]
    lines += (corners_part() + cells_part() + shifts_part(parameters) + accuracy_part() + aging_part()
              + faster_part() + leakage_part())
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.datasheet")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--label", default="make library, make check, both signoff runs, "
                                           "python3 -m jiage.studies.kit_agreement and "
                                           "python3 -m jiage.studies.logic_threshold")
    arguments = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    try:
        write(arguments.out, f"{arguments.label} at commit {commit}")
    except (DatasheetError, leftout.LeftOutError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
