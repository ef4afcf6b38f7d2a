# ----------------------------------------------------------------------
#  datasheet.py   doc/datasheet.rst from the build's records
# ----------------------------------------------------------------------

import argparse
import json
import re
import statistics
import subprocess
import sys
from pathlib import Path

from jiage import aging, leftout, logic
from jiage.kit import BUILD, all_kits, read_liberty_cell
from jiage.liberty import UNIT_SCALE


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

def corners_part():
    rows = []
    for kit in all_kits():
        for corner in kit.corners:
            kind = f"aged by {corner.profile} from {corner.fresh}" if corner.aged else "fresh"
            rows.append([kit.name, corner.name, corner.section, f"{corner.supply_v:.2f}", f"{corner.temperature_c:g}",
                         kind, str(kit.liberty_out(corner).name)])
    return (section(2, "Corners")
            + ["Every corner below is written into build/lib/ by one run. Each aged corner sits at the kit's slow "
               "corner and is simulated beside its fresh twin in the same transients, on shared grids.", ""]
            + table(["kit", "corner", "models", "supply (V)", "temperature (C)", "kind", "Liberty file"], rows))


def cells_part():
    rows = []
    for kit in all_kits():
        written = leftout.corner_cells(kit).written
        for cell in kit.built:
            for corner in (corner for corner in kit.corners if cell in written[corner.name]):
                measured = read(kit.tables_out(corner, cell))
                arcs = ", ".join(sorted({f"{arc['pin']} to {arc['output']} {arc['sense']}"
                                         + (f" when {arc['state']}" if arc["state"] else "")
                                         for arc in measured["arcs"]}))
                grids = ", ".join(f"{pin} {edge} {len(grid['slews_s'])} x {len(grid['loads_f'])}"
                                  for pin, edges in measured["grids"].items() for edge, grid in edges.items())
                rounds = ", ".join(f"{pin} {edge} {grid['rounds']}"
                                   for pin, edges in measured["grids"].items() for edge, grid in edges.items())
                rows.append([cell, corner.name, arcs, grids, rounds])
    return (section(3, "Cells and arcs")
            + ["The built cells are listed below with their arcs and the grid that refinement settled on for each "
               "input pin and output edge at each corner. Every arc carries cell_rise, cell_fall, rise_transition and fall_transition, and "
               "internal_power with rise_power and fall_power. Each input pin has rise and fall capacitance, and "
               "each input state a leakage_power.", ""]
            + table(["cell", "corner", "arcs", "grid per pin and output edge (slews x loads)",
                     "refinement rounds per pin and output edge"], rows))


def shifts_part(parameters):
    rows = []
    for kit in all_kits():
        written = leftout.corner_cells(kit).written
        for corner in kit.corners:
            if not corner.aged:
                continue
            for cell in written[corner.name]:
                shifts = read(BUILD / "shift" / corner.name / f"{cell}.json")
                values = sorted({round(entry["dvth_v"] * 1e3, 3) for entry in shifts.values()})
                entry = next(iter(shifts.values()))
                rows.append([cell, corner.name, str(len(shifts)), f"{entry['probability']:.2f}",
                             f"{float(entry['field_mv_cm']):.2f}", f"{entry['dc_v'] * 1e3:.2f}",
                             f"{entry['duty']:.3f}", ", ".join(f"{value:.2f}" for value in values)])
    half = aging.duty_factor(0.5, parameters["duty"]["class"])
    return (section(4, "Threshold shifts")
            + ["The shift of every PMOS at the aged corners is listed below, from the stress operating points and "
               "the model of jiage/parameters/nbti.toml. Both inverters hold their input low half of the time.", ""]
            + table(["cell", "corner", "PMOS", "stress probability", "oxide field (MV/cm)", "DC shift (mV)",
                     "duty factor", "shift (mV)"], rows)
            + [f"The duty factor at a stress probability of 0.5 is {half:.3f}, so an AC shift is half the DC one. "
               "On the Circuit-Level Reliability Degradation Due to AC NBTI Stress reports a logic-threshold shift "
               "3 times lower under 0.5 duty than under DC (III-A), against the factor of 2 used here.", ""])


def worst_arc(report):
    worst = None
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        simulated = statistics.mean(item["ngspice_ps"])
        error = abs(item["table_ps"] - simulated) / simulated * 100
        if worst is None or error > worst[0]:
            worst = (error, item["name"], item["table_ps"], simulated)
    if worst is None:
        raise DatasheetError("signoff's report holds no compared arc")
    return worst


def accuracy_part():
    rows = []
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
    study = read(BUILD / "studies" / "kit_agreement.json")
    series_rows = [[row["model"], f"{row['width_um']:g}", f"{row['model_ohm']:.0f}",
                    f"{row['contact_diffusion_ohm']:.0f}", f"{row['diffusion_ohm']:.0f}"]
                   for row in study["series"]["rows"]]
    study_rows = [[entry["cell"], entry["corner"], f"{entry['median_pct']:.2f}",
                   f"{entry['signed_median_pct']:+.2f}", entry["simulation"]]
                  for entry in study["results"]
                  if (entry["variant"], entry["models"], entry["steps_factor"]) == ("product", "combined", 1)]
    return (section(5, "Accuracy against the kits")
            + ["Signoff compares every fresh corner with the kit's shipped tables (median error of all delay and "
               "slew entries) and every corner with fresh ngspice runs on and between grid points. Its figures "
               "are listed below, from build/signoff/NAME/report.json.", ""]
            + table(["configuration", "corner", "error (%)", "bound (%)", "worst item"], rows)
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
               "with its figure. reports/kit_agreement.md compares four other netlists and gives the drive ratio "
               "of the kit's tables against the models.", ""]
            + table(["cell", "corner", "median error (%)", "signed median (%)", "simulation"], study_rows))


def aging_part():
    path = BUILD / "verify" / "aging_shift.json"
    record = read(path)
    missing = [name for name in ("tables", "steps", "fine_steps") if name not in record]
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

    return (section(6, "Aging shift")
            + ["The aging shift of every table at the aged corners is compared with direct ngspice runs of the "
               "fresh and the reference aged netlist, simulated side by side in one transient of "
               f"{record['steps']} steps a point (jiage/verify/aging_shift.py). The bound is 20 % of the direct "
               "shift or 0.5 ps, whichever is larger. Each table is read at the centres of its grid cells in the "
               "last slew and load intervals, of its four corner cells, of eight cells picked by a Halton "
               "sequence in bases 2 and 3 over the cell indices, and of the eight cells where the shift table "
               "bends most against the bound. The edge and corner points are run again at "
               f"{record['fine_steps']} steps, and a table whose shift moves there by more than a tenth of the "
               "bound fails the check. Each table's worst point is listed below.", ""]
            + table(["cell", "corner", "arc and table", "points", "slew (ns)", "load (pF)", "shift (ps)",
                     "library shift (ps)", "use of bound (%)", "step error (% of bound)"], per_table)
            + ["The worst use of the bound and the largest step error of each kit are listed below.", ""]
            + table(["kit", "points", "worst table", "use of bound (%)", "largest step error",
                     "step error (% of bound)"], per_kit))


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
                    state = " ".join(f"{pin}={bit}" for pin, bit in entry["state"].items())
                    theirs = f"{kit_value(shipped, entry['state'], outputs) * 1e12:.3f}" if shipped else "none shipped"
                    condition = "&".join(pin if bit else f"!{pin}" for pin, bit in entry["state"].items())
                    compared = theirs_by_signoff.get((cell, corner.name, condition))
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
    lines += ["Jiage writes an end-of-life corner next to each kit's slow corner. The NBTI threshold shift of each "
              "PMOS, from the mission profile eol10y (10 years at 105 C and the nominal supply), is placed as a DC "
              "source in series with its gate, and the cell is measured again in ngspice. The fresh corners at the "
              "kits' typical and slow conditions are written by the same run.", "",
              f"Every figure below was made by the run `{label}`.", ""]
    lines += (corners_part() + cells_part() + shifts_part(parameters) + accuracy_part() + aging_part()
              + leakage_part())
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.datasheet")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--label", default="make library, make check, both signoff runs and "
                                           "python3 -m jiage.studies.kit_agreement")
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
