# ----------------------------------------------------------------------
#  kit_agreement.py   sky130 cells against the kit's tables, by netlist
# ----------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from jiage import characterise, logic, netlist, spice
from jiage.kit import BUILD, ROOT, Kit, KitError, load_kit, read_liberty_cell
from jiage.netlist import NetlistError

KIT            = "sky130_fd_sc_hd"
C_ONLY_SCRIPT  = Path(__file__).resolve().parent.parent / "magic" / "extract_c.tcl"
OTHER_MODELS   = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
REPORT         = ROOT / "reports" / "kit_agreement.md"
KIT_BOUND_PCT  = 10.0

TABLES         = {"cell_rise":       ("rise", "delay_s"),
                  "cell_fall":       ("fall", "delay_s"),
                  "rise_transition": ("rise", "transition_s"),
                  "fall_transition": ("fall", "transition_s")}
ENABLE_TYPES   = ("three_state_enable", "three_state_disable")

TIME_UNITS     = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LOAD_UNITS     = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
AXIS_TOLERANCE = 1e-6

# Pins that the step sweep has not run take 1000 steps a window with
# ngspice's own tolerances. The sweep's tight truncation-error sets stopped
# sky130_fd_sc_hd__ebufn_2 at the end of its fastest ramp with "timestep too
# small" at charge floors of 1e-20 and 1e-18 C. The fine-step diagnostic
# repeats the product's netlist at twice the steps.
STUDY_RULE     = characterise.StepRule(1000, 0.0025, "")
FINE_STEPS     = 2

# Magic's technology lines that give diffusion and diffusion contacts their
# resistance, zeroed in a copy for the netlist without them
DIFFUSION_LINE = re.compile(r"^(\s*(?:resist\s+\((?:\*ndiff,nsd|\*pdiff,\*psd)\)/active|contact\s+(?:ndc,nsc|pdc,psc))"
                            r"\s+)\d+(\s*)$")

# Series resistance: devices, and the licon rules that place the contacts
SERIES_DEVICES = (("p", "sky130_fd_pr__pfet_01v8_hvt"), ("n", "sky130_fd_pr__nfet_01v8"))
SERIES_WIDTHS  = (1.0, 0.42)
SERIES_LENGTH  = 0.15
SERIES_DRAIN_V = 0.02
LICON_UM       = 0.17
LICON_SPACE_UM = 0.17
LICON_DIFF_UM  = 0.04
LICON_GATE_UM  = 0.055


class StudyError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    label: str
    extraction: str
    lod: bool
    model_series: bool


VARIANTS = (
    Variant("product",         "RC, sa sb sd from the layout, nrd = nrs = 0 (the product's netlist)", "rc", True, False),
    Variant("rc_first",        "Magic RC as first built (models' nrd, nrs; no sa, sb, sd)", "rc", False, True),
    Variant("rc_lod",          "RC with sa, sb, sd (models' nrd, nrs)", "rc", True, True),
    Variant("rc_no_diffusion", "RC without Magic's contact and diffusion resistance, with sa, sb, sd (models' nrd, "
                               "nrs)", "rc_no_diffusion", True, True),
    Variant("c_only",          "C-only with sa, sb, sd (models' nrd, nrs)", "c_only", True, True),
)

DIAGNOSTICS = {"other_models": "the product's netlist on libs.tech/ngspice's models",
               "fine_step":    f"the product's netlist at {FINE_STEPS} times the steps"}


def studies_folder():
    return BUILD / "studies"


# Netlists

def technology_without_diffusion(kit, out):
    """A copy of Magic's technology file in which diffusion and its contacts have no resistance."""
    source = kit.path("magicrc").with_suffix(".tech")
    if not source.exists():
        raise StudyError(f"no Magic technology file at {source}")
    lines, changed = [], 0
    for line in source.read_text().splitlines():
        found = DIFFUSION_LINE.match(line)
        if found:
            line = f"{found[1]}0{found[2]}"
            changed += 1
        lines.append(line)
    if not changed or changed % 4:
        raise StudyError(f"{source}: found {changed} diffusion resistance and contact lines, not four a style")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def extraction_of(kit, variant):
    scripts = {"rc": netlist.MAGIC_SCRIPT, "rc_no_diffusion": netlist.MAGIC_SCRIPT, "c_only": C_ONLY_SCRIPT}
    tech = None
    if variant.extraction == "rc_no_diffusion":
        tech = technology_without_diffusion(kit, studies_folder() / "magic" / "sky130A_no_diffusion_r.tech")
    return netlist.Extraction(scripts[variant.extraction], tech, variant.lod, variant.model_series)


def variant_netlist(kit, variant, cell):
    path = studies_folder() / "netlists" / variant.name / f"{cell}.sp"
    extraction = extraction_of(kit, variant)
    if variant.name == "product" and extraction != netlist.PRODUCT:
        raise StudyError("the study's product netlist is not extracted as the product's")
    netlist.extract_magic(kit, cell, path, extraction)
    return path


def other_models_kit(kit):
    """The kit with libs.tech/ngspice's model set, loaded whole."""
    data = {key: value for key, value in kit.data.items() if key != "reduce"}
    data["models"] = OTHER_MODELS
    data["version"] = f"{kit.data['version']}, libs.tech/ngspice models"
    return Kit(kit.name, data, kit.corners)


# Kit tables

def unit_scale(text, units, what, path):
    found = re.fullmatch(r"\s*([\d.eE+-]*)\s*([A-Za-z]+)\s*", str(text).strip('"'))
    if not found or found[2].lower() not in units:
        raise StudyError(f"{path}: cannot read the {what} unit {text!r}")
    return float(found[1] or 1.0) * units[found[2].lower()]


def kit_tables(path, cell):
    """The kit's delay and slew tables of one cell in seconds, one entry per timing group."""
    try:
        library = read_liberty_cell(path, cell)
    except KitError as error:
        raise StudyError(str(error)) from None
    time_s = unit_scale(library.get("time_unit"), TIME_UNITS, "time", path)
    load_unit = library.get("capacitive_load_unit")
    if load_unit is None or len(load_unit) != 2:
        raise StudyError(f"{path}: no capacitive_load_unit")
    load_f = float(load_unit[0]) * unit_scale(load_unit[1], LOAD_UNITS, "load", path)
    templates = {str(group.args[0]).strip('"'): tuple(str(group.get(key) or "").strip('"')
                                                     for key in ("variable_1", "variable_2"))
                 for group in library.get_groups("lu_table_template")}

    found = []
    for pin in library.get_group("cell", cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            output = str(pin.args[0]).strip('"')
            related = str(timing.get("related_pin", "")).strip('"')
            when = str(timing["when"]).strip('"') if timing.get("when") is not None else None
            sense = str(timing["timing_sense"]).strip('"') if timing.get("timing_sense") is not None else None
            kind = str(timing["timing_type"]).strip('"') if timing.get("timing_type") is not None else "combinational"
            label = f"{cell} {related}>{output} {sense or ''}".rstrip() + (f" when {when}" if when else "")
            tables = {}
            for name in TABLES if kind not in ENABLE_TYPES else ():
                groups = timing.get_groups(name)
                if len(groups) != 1:
                    raise StudyError(f"{path}: {label} has {len(groups)} {name} tables")
                template = str(groups[0].args[0]).strip('"')
                if templates.get(template) != ("input_net_transition", "total_output_net_capacitance"):
                    raise StudyError(f"{path}: {name} of {label} is on template {template}, whose variables "
                                     f"{templates.get(template, 'are not defined')} are not input_net_transition "
                                     f"and total_output_net_capacitance")
                try:
                    values = groups[0].get_array("values") * time_s
                    index_1 = groups[0].get_array("index_1")[0] * time_s
                    index_2 = groups[0].get_array("index_2")[0] * load_f
                except (KeyError, TypeError, ValueError, IndexError) as error:
                    raise StudyError(f"{path}: cannot read {name} of {label} ({error})") from None
                if values.shape != (len(index_1), len(index_2)) or not np.all(values > 0):
                    raise StudyError(f"{path}: {name} of {label} is not a positive "
                                     f"{len(index_1)} x {len(index_2)} table")
                tables[name] = {"index_1": index_1, "index_2": index_2, "values": values}
            found.append({"output": output, "related_pin": related, "when": when, "sense": sense,
                          "timing_type": kind, "tables": tables, "label": label})
    if not found:
        raise StudyError(f"{path}: {cell} has no timing group")
    return found


def state_matches(when, state):
    if when is None:
        return True
    try:
        return logic.evaluate(when, state) == 1
    except logic.LogicError as error:
        raise StudyError(f"cannot evaluate when {when!r}: {error}") from None


def data_arcs(view):
    """Every arc of the cell's function whose side state leaves its output driven."""
    outputs = {pin.name: pin for pin in view.outputs}
    found = []
    for arc in logic.arcs(view):
        condition = outputs[arc.output].three_state
        if condition and any(logic.evaluate(condition, {**arc.state, arc.pin: level}) for level in (0, 1)):
            continue
        found.append(arc)
    return found


# Errors against the kit

def summary(ours, kit):
    """Median of |ours - kit| / kit, the signed median, and the signed error of largest size, pooled over every
    entry given."""
    ours = np.concatenate([np.ravel(table) for table in ours])
    kit = np.concatenate([np.ravel(table) for table in kit])
    if ours.shape != kit.shape or not ours.size:
        raise StudyError(f"{ours.size} entries measured against {kit.size} of the kit")
    if not np.all(np.isfinite(ours)) or not np.all(kit > 0):
        raise StudyError("a measured entry is not finite, or a kit entry is not positive")
    signed = (ours - kit) / kit
    median = float(np.median(signed))
    worst = float(signed[int(np.argmax(np.abs(signed)))])
    return {"entries":           int(signed.size),
            "median_pct":        100 * float(np.median(np.abs(signed))),
            "signed_median_pct": 100 * median,
            "worst_pct":         100 * worst,
            "simulation":        "faster" if median < 0 else "slower" if median > 0 else "even"}


def measured_table(group, name, pin, output, states):
    """One table over the group's grid, the slowest of the given side states at each point."""
    edge, quantity = TABLES[name]
    table = np.empty((len(group.slews), len(group.loads)))
    for i, slew in enumerate(group.slews):
        for j, load in enumerate(group.loads):
            values = []
            for state in states:
                key = (0, pin, state, output, edge, slew, load)
                if key not in group.results:
                    raise StudyError(f"{group.cell} {group.members[0].corner.name}: no result at slew "
                                     f"{slew * 1e9:g} ns, load {load * 1e12:g} pF")
                values.append(group.results[key][quantity])
            table[i, j] = max(values)
    return table


def matching_states(group, entry):
    """Our side states of one kit timing group: same pin, output and sense, and its when."""
    pin, output = entry["related_pin"], entry["output"]
    return [index for index, arc in enumerate(group.arcs_of(pin))
            if arc.output == output and entry["sense"] in (None, "non_unate", arc.sense)
            and state_matches(entry["when"], arc.state)]


def on_grid(group, table):
    return (np.allclose(table["index_1"], group.slews, rtol=AXIS_TOLERANCE, atol=0)
            and np.allclose(table["index_2"], group.loads, rtol=AXIS_TOLERANCE, atol=0))


def compare(groups, shipped):
    """Our tables against every data timing group of the kit's cell, on the kit's own grid, each kit table
    against the slowest of its side states at each of the kit's index points. Each kit table is read from the group
    measured on its grid, so every value is the study's own ngspice run at that point and nothing is interpolated
    or read from the product's tables. A kit group without when thus meets the slowest state at each point, as
    OpenSTA times the product's state arcs. Where the kit also writes groups with when for the same pin and output
    (IHP's convention), the group without when is left out and those groups are compared state by state."""
    conditional = {(entry["related_pin"], entry["output"]) for entry in shipped if entry["when"]}
    ours, kits, per_table, not_covered, measured = [], [], {name: ([], []) for name in TABLES}, [], {}
    for entry in shipped:
        if entry["timing_type"] in ENABLE_TYPES:
            not_covered.append(f"{entry['label']} ({entry['timing_type']})")
            continue
        if entry["when"] is None and (entry["related_pin"], entry["output"]) in conditional:
            continue
        for name, table in entry["tables"].items():
            group = next((group for group in groups if on_grid(group, table)), None)
            if group is None:
                raise StudyError(f"{name} of {entry['label']} is not on a kit grid that was measured")
            states = matching_states(group, entry)
            if not states:
                raise StudyError(f"{entry['label']} matches no arc of ours")
            values = measured_table(group, name, entry["related_pin"], entry["output"], states)
            measured[(entry["label"], name)] = (values, group.loads)
            ours.append(values)
            kits.append(table["values"])
            per_table[name][0].append(values)
            per_table[name][1].append(table["values"])
    found = summary(ours, kits)
    found["tables"] = {name: summary(*pair) for name, pair in per_table.items() if pair[0]}
    found["not_covered"] = not_covered
    return found, measured


# Drive ratio

def output_slope(table, loads):
    """Transition per farad over the last load interval at the smallest slew: the output's drive resistance."""
    loads = np.asarray(loads)
    if len(loads) < 2 or loads[-1] <= loads[-2]:
        raise StudyError("a drive slope needs two rising loads")
    slope = (table[0][-1] - table[0][-2]) / (loads[-1] - loads[-2])
    if not slope > 0:
        raise StudyError(f"transition falls with load ({slope:g} s/F)")
    return float(slope)


DRIVE_KINDS    = (("pmos", "rise_transition"), ("nmos", "fall_transition"))


def drive_ratios(tables, typical, others):
    """The output resistance of each other corner over the typical's, pull-up from rise_transition and pull-down
    from fall_transition, as {corner: {"pmos": ratio, "nmos": ratio}}. tables maps (corner, kind) to (values,
    loads)."""
    found = {}
    for corner in others:
        found[corner] = {device: output_slope(*tables[(corner, kind)]) / output_slope(*tables[(typical, kind)])
                         for device, kind in DRIVE_KINDS}
    return found


# Series resistance

def contacts(width_um):
    """Diffusion contacts in one row across a device of the given width, by the licon rules."""
    room = width_um - 2 * LICON_DIFF_UM - LICON_UM
    if room < 0:
        raise StudyError(f"a {width_um:g} um device holds no contact")
    return math.floor(room / (LICON_UM + LICON_SPACE_UM) + 1e-9) + 1


def kit_resistances(kit):
    """The kit's own diffusion sheet and contact resistances in ohms: rdp, rdn, rcp and rcn."""
    folder = kit.path("models").parent
    found = {}
    for name, path, pattern in (
            ("rdp", folder / "continuous" / "parameters_res_nom.spice", r"\.param\s+sw_rdp\s*=\s*\{\s*([\d.]+)"),
            ("rdn", folder / "continuous" / "parameters_res_nom.spice", r"\.param\s+sw_rdn\s*=\s*\{\s*([\d.]+)"),
            ("rcp", folder / "rescap" / "res_typical__cap_typical.spice", r"^\+\s*rcp\s*=\s*([\d.]+)"),
            ("rcn", folder / "rescap" / "res_typical__cap_typical.spice", r"^\+\s*rcn\s*=\s*([\d.]+)")):
        if not path.exists():
            raise StudyError(f"no {path} for {name}")
        match = re.search(pattern, path.read_text(), re.M)
        if not match:
            raise StudyError(f"{path} sets no {name}")
        found[name] = float(match[1])
    return found


def series_rows(currents, resistances):
    """Per side: the model's series resistance from the currents with and without nrd and nrs, against the kit's
    contacts and diffusion from the gate edge to the middle of the contact, and the diffusion alone."""
    distance = LICON_GATE_UM + LICON_UM / 2
    rows = []
    for kind, model in SERIES_DEVICES:
        sheet, contact = (resistances["rdp"], resistances["rcp"]) if kind == "p" else (resistances["rdn"],
                                                                                      resistances["rcn"])
        for width in SERIES_WIDTHS:
            with_series, without = (currents[f"{kind}{width:g}".replace(".", "_") + suffix] for suffix in ("m", "z"))
            if not (with_series and without) or abs(with_series) >= abs(without):
                raise StudyError(f"{model} at w = {width:g} um: current {with_series:g} A with nrd and nrs against "
                                 f"{without:g} A without")
            model_ohm = (SERIES_DRAIN_V / abs(with_series) - SERIES_DRAIN_V / abs(without)) / 2
            diffusion = sheet * distance / width
            rows.append({"model": model, "width_um": width, "model_ohm": model_ohm,
                         "contacts": contacts(width), "contact_diffusion_ohm": contact / contacts(width) + diffusion,
                         "diffusion_ohm": diffusion})
    return rows


def series_deck(kit):
    corner = next(corner for corner in kit.corners if corner.typical)
    devices = []
    for kind, model in SERIES_DEVICES:
        for width in SERIES_WIDTHS:
            for suffix, model_series in (("m", True), ("z", False)):
                devices.append({"name": f"{kind}{width:g}".replace(".", "_") + suffix, "model": model,
                                "gate": f"g{kind}", "drain": -SERIES_DRAIN_V if kind == "p" else SERIES_DRAIN_V,
                                "width": width, "length": SERIES_LENGTH, "model_series": model_series})
    text = spice.render("series.sp.j2", kit=kit.name, models=kit.model_lines(corner),
                        temperature=corner.temperature_c, supply=corner.supply_v, devices=devices)
    return spice.Deck(f"{kit.name} series resistance {corner.name}", text, kit, corners=[corner.name]), corner


def series_resistance(kit):
    deck, corner = series_deck(kit)
    values, = spice.run_all([deck], stage="series resistance")
    currents = {key[2:]: value for key, value in values.items() if key.startswith("i_")}
    return {"corner": corner.name, "rows": series_rows(currents, kit_resistances(kit))}


# Study

@dataclasses.dataclass
class Run:
    variant: str
    models: str
    steps: int
    groups: list
    measured: dict = dataclasses.field(default_factory=dict)

    @property
    def cell(self):
        return self.groups[0].cell

    @property
    def corner(self):
        return self.groups[0].members[0].corner.name


def study_rules(kit, cell, pins, corner, factor=1):
    """The step sweep's rule at the corner of each pin that it has run, the study's own rule for the others. The
    sweep keeps a rule per aging base; characterise.step_rules gives a corner that is no base the finest of them."""
    path = characterise.STEP_RULE
    try:
        swept = tomllib.loads(Path(path).read_text()).get(kit.name, {}).get(cell, {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    rules = {pin: STUDY_RULE for pin in pins}
    try:
        rules |= characterise.step_rules(kit, cell, [pin for pin in pins if pin in swept], corner, path)
    except KitError as error:
        raise StudyError(str(error)) from None
    return {pin: dataclasses.replace(rule, steps_per_window=rule.steps_per_window * factor)
            for pin, rule in rules.items()}


def kit_grids(shipped):
    """Each distinct grid of the kit's data tables of one cell, in seconds and farads. Most cells have one;
    sky130_fd_sc_hd__fa_1 has a load index for each output."""
    grids = []
    for entry in shipped:
        for table in entry["tables"].values():
            grid = (tuple(table["index_1"]), tuple(table["index_2"]))
            if not any(np.allclose(grid[0], known[0], rtol=AXIS_TOLERANCE, atol=0) and len(grid[1]) == len(known[1])
                       and np.allclose(grid[1], known[1], rtol=AXIS_TOLERANCE, atol=0) for known in grids):
                grids.append(grid)
    return grids


def make_groups(kit, cell, corner, path, shipped, factor=1):
    """One group a kit grid, each holding every data arc, so that every output is loaded as in the product's
    decks."""
    view = kit.cell_view(cell, corner)
    groups = []
    for slews, loads in kit_grids(shipped):
        group = characterise.Group(kit, cell, view, [characterise.Member(corner, path)], data_arcs(view),
                                   list(slews), list(loads))
        group.rules = study_rules(kit, cell, group.pins(), corner, factor)
        group.fix({key: (list(slews), list(loads)) for key in group.grid_keys()})
        groups.append(group)
    return groups


def runs_for(kit, cells, variants, diagnostics, shipped):
    runs = []
    for variant in variants:
        for cell in cells:
            path = variant_netlist(kit, variant, cell)
            for corner in (corner for corner in kit.corners if not corner.aged):
                tables = shipped[(cell, corner.name)]
                runs.append(Run(variant.name, "combined", 1, make_groups(kit, cell, corner, path, tables)))
                if variant.name == "product" and "other_models" in diagnostics:
                    runs.append(Run("product", "ngspice", 1,
                                    make_groups(other_models_kit(kit), cell, corner, path, tables)))
                if variant.name == "product" and "fine_step" in diagnostics:
                    runs.append(Run("product", "combined", FINE_STEPS,
                                    make_groups(kit, cell, corner, path, tables, FINE_STEPS)))
    return runs


def drive_rows(runs, shipped, cells, typical, corners):
    """Drive ratio of each cell output at each fresh corner other than the typical, over the typical's, from the
    kit's tables and from each model set on the product's netlist; one row per corner, cell and output, corner by
    corner in the kit's order."""
    others = [corner for corner in corners if corner != typical]
    kinds = [kind for _, kind in DRIVE_KINDS]
    rows = []
    for cell in cells:
        outputs = dict.fromkeys(entry["output"] for entry in shipped[(cell, typical)]
                                if entry["timing_type"] not in ENABLE_TYPES)
        for output in outputs:
            label = next(entry["label"] for entry in shipped[(cell, typical)]
                         if entry["output"] == output and entry["timing_type"] not in ENABLE_TYPES)
            kit_tables_found = {}
            for corner in corners:
                entry = next((entry for entry in shipped[(cell, corner)] if entry["label"] == label), None)
                if entry is None:
                    raise StudyError(f"the kit has no {label} at {corner}")
                for kind in kinds:
                    kit_tables_found[(corner, kind)] = (entry["tables"][kind]["values"],
                                                        entry["tables"][kind]["index_2"])
            ratios = {"kit": drive_ratios(kit_tables_found, typical, others)}
            for models in ("combined", "ngspice"):
                found = {}
                for run in runs:
                    if (run.variant, run.models, run.steps, run.cell) == ("product", models, 1, cell):
                        for kind in kinds:
                            found[(run.corner, kind)] = run.measured[(label, kind)]
                if found and all((corner, kind) in found for corner in corners for kind in kinds):
                    ratios[models] = drive_ratios(found, typical, others)
            for corner in others:
                rows.append({"cell": cell, "output": output, "arc": label, "corner": corner,
                             **{models: found[corner] for models, found in ratios.items()}})
    return sorted(rows, key=lambda row: others.index(row["corner"]))


def run(cells, variants=VARIANTS, diagnostics=tuple(DIAGNOSTICS)):
    started = time.time()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    kit = load_kit(KIT)
    for cell in cells:
        if cell not in kit.cells:
            raise StudyError(f"kit {kit.name} has no cell {cell}")
    fresh = [corner for corner in kit.corners if not corner.aged]
    typical = [corner.name for corner in fresh if corner.typical]
    if len(typical) != 1:
        raise StudyError(f"kit {kit.name} marks {len(typical)} fresh corners typical, not one")
    typical = typical[0]
    corners = [corner.name for corner in fresh]

    shipped = {(cell, corner.name): kit_tables(kit.shipped_liberty(corner), cell)
               for cell in cells for corner in fresh}
    runs = runs_for(kit, cells, variants, diagnostics, shipped)
    first = len(spice.LEDGER)
    characterise.characterise([group for entry in runs for group in entry.groups])
    ledger = spice.LEDGER[first:]

    results = []
    for entry in runs:
        found, entry.measured = compare(entry.groups, shipped[(entry.cell, entry.corner)])
        results.append({"cell": entry.cell, "corner": entry.corner, "variant": entry.variant, "models": entry.models,
                        "steps_factor": entry.steps, "netlist": str(entry.groups[0].members[0].netlist),
                        "grids": len(entry.groups), **found})
    series = series_resistance(kit)
    return {"kit": kit.name, "commit": commit, "jobs": spice.jobs(), "wall_s": round(time.time() - started, 1),
            "ngspice_cpu_s": round(sum(entry["cpu_s"] for entry in ledger), 1), "decks": len(ledger),
            "cached_decks": sum(entry["cached"] for entry in ledger), "typical": typical, "corners": corners,
            "cells": list(cells), "variants": [dataclasses.asdict(variant) for variant in variants],
            "diagnostics": {name: DIAGNOSTICS[name] for name in diagnostics},
            "rules": {cell: {corner.name: {pin: dataclasses.asdict(rule) for pin, rule in
                                           study_rules(kit, cell, kit.cell_view(cell, corner).inputs,
                                                       corner).items()}
                             for corner in fresh}
                      for cell in cells},
            "results": results, "drive": drive_rows(runs, shipped, cells, typical, corners), "series": series}


# Report

def cell_verdict(report, cell, corner):
    entry = find(report, cell, corner, "product")
    return "meets" if entry["median_pct"] <= KIT_BOUND_PCT else "misses"


def find(report, cell, corner, variant, models="combined", steps=1):
    for entry in report["results"]:
        if (entry["cell"], entry["corner"], entry["variant"], entry["models"], entry["steps_factor"]) == \
                (cell, corner, variant, models, steps):
            return entry
    raise StudyError(f"the study holds no {variant} result of {cell} at {corner} ({models}, steps x{steps})")


def markdown_table(header, rows, intro):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    lines = [intro, ""]
    lines.append("| " + " | ".join(str(value).ljust(width) for value, width in zip(header, widths)) + " |")
    lines.append("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    lines += ["| " + " | ".join(str(value).ljust(width) for value, width in zip(row, widths)) + " |" for row in rows]
    return lines + [""]


def percent(value):
    return f"{value:+.1f}" if value else "0.0"


def names(items):
    """A list in words: a, b and c."""
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def plural(items, word):
    return word if len(items) == 1 else word + "s"


def covered(report):
    """The netlists and diagnostics that the record covers, each as (name, models, steps) of its results."""
    known = {variant.name for variant in VARIANTS}
    run_variants = [variant["name"] for variant in report["variants"]]
    unknown = [name for name in run_variants if name not in known] + \
              [name for name in report["diagnostics"] if name not in DIAGNOSTICS]
    if unknown:
        raise StudyError(f"the record names {unknown[0]}, which is no netlist or diagnostic of the study")
    if "product" not in run_variants:
        raise StudyError("the record holds no run of the product's netlist")
    combos = [(name, "combined", 1) for name in run_variants]
    if "other_models" in report["diagnostics"]:
        combos.append(("product", "ngspice", 1))
    if "fine_step" in report["diagnostics"]:
        combos.append(("product", "combined", FINE_STEPS))
    return run_variants, combos


def drive_models(report):
    return ["kit", "combined"] + (["ngspice"] if "other_models" in report["diagnostics"] else [])


def check_record(report):
    """Fails unless the record holds every result, step rule and drive ratio of what it claims to cover."""
    corners, typical, cells = report["corners"], report["typical"], report["cells"]
    if not corners or typical not in corners or len(set(corners)) != len(corners):
        raise StudyError(f"the record's corners {corners} do not hold its typical corner {typical} once")
    if not cells:
        raise StudyError("the record holds no cell")
    _, combos = covered(report)
    for cell in cells:
        for corner in corners:
            for combo in combos:
                find(report, cell, corner, *combo)
            if corner not in report["rules"].get(cell, {}):
                raise StudyError(f"the record holds no step rule of {cell} at {corner}")
    others = [corner for corner in corners if corner != typical]
    outputs = {}
    for row in report["drive"]:
        if row["cell"] not in cells or row["corner"] not in others:
            raise StudyError(f"the record holds a drive ratio of {row['cell']} at {row['corner']}, which is no "
                             f"cell and non-typical corner of its run")
        for models in drive_models(report):
            for device, _ in DRIVE_KINDS:
                value = row.get(models, {}).get(device)
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise StudyError(f"the record holds no {models} {device} drive ratio of {row['cell']} "
                                     f"{row['output']} at {row['corner']}")
        outputs.setdefault(row["cell"], {}).setdefault(row["corner"], set()).add(row["output"])
    for cell in cells:
        for corner in others:
            if corner not in outputs.get(cell, {}):
                raise StudyError(f"the record holds no drive ratio of {cell} at {corner}")
        if len({frozenset(found) for found in outputs.get(cell, {}).values()}) > 1:
            raise StudyError(f"the record's drive ratios of {cell} are not of the same outputs at every corner")


def run_command(report):
    words = ["python3 -m jiage.studies.kit_agreement"]
    run_variants = [variant["name"] for variant in report["variants"]]
    if set(run_variants) != {variant.name for variant in VARIANTS}:
        words += ["--variants", *run_variants]
    if set(report["diagnostics"]) != set(DIAGNOSTICS):
        words += ["--diagnostics", *report["diagnostics"]]
    return " ".join(words)


def per_corner(values, corners):
    return " / ".join(values[corner] for corner in corners)


def report_text(report):
    check_record(report)
    typical, corners, cells = report["typical"], report["corners"], report["cells"]
    others = [corner for corner in corners if corner != typical]
    run_variants, _ = covered(report)
    not_run = [variant.name for variant in VARIANTS if variant.name not in run_variants]
    diagnostics = list(report["diagnostics"])
    diagnostics_not_run = [name for name in DIAGNOSTICS if name not in diagnostics]
    corner_words = names([f"{corner} (the typical)" if corner == typical else corner for corner in corners])
    run_label = (f"`{run_command(report)}` at commit {report['commit']}, {report['jobs']} jobs, "
                 f"{report['decks']} decks ({report['cached_decks']} from the cache), {report['ngspice_cpu_s']:.0f} s "
                 f"of ngspice CPU, {report['wall_s']:.0f} s wall")
    lines = ["# sky130 cells against the kit's tables", "",
             f"Generated by jiage/studies/kit_agreement.py from its own ngspice runs; do not edit. Every figure below "
             f"comes from the run {run_label}.", ""]

    # Method
    coverage = (f"This run covered the {plural(run_variants, 'netlist')} {names(run_variants)}, and "
                + (f"the {plural(diagnostics, 'diagnostic')} "
                   + names(f"{name} ({report['diagnostics'][name]})" for name in diagnostics)
                   if diagnostics else "no diagnostic") + ".")
    skipped = []
    if not_run:
        skipped.append(f"the {plural(not_run, 'netlist')} {names(not_run)}")
    if diagnostics_not_run:
        skipped.append(f"the {plural(diagnostics_not_run, 'diagnostic')} "
                       + names(f"{name} ({DIAGNOSTICS[name]})" for name in diagnostics_not_run))
    if len(skipped) == 2:
        coverage += f" It ran neither {skipped[0]} nor {skipped[1]}."
    elif skipped:
        coverage += f" It did not run {skipped[0]}."
    lines += ["## 1 Method", "",
              f"Each sky130_fd_sc_hd cell is simulated on the kit's own 7 x 7 grid of every data arc at each fresh "
              f"corner of the kit file, {corner_words}, with the product's decks (thresholds, ramp, step rules), "
              "every side state that drives the output measured. Each kit table is compared with the slowest of "
              "the side states that its pin, output and sense allow, as signoff judges a delay, at each of the "
              "kit's index points from the study's own runs there, with no value read from the product's tables. "
              "A kit group without when therefore meets the slowest state at each point, as OpenSTA times the "
              "product's state arcs. The error is "
              "(simulated - kit) / kit. A median is taken over the absolute errors, and the worst is the signed "
              f"error of largest size. The bound is signoff's {KIT_BOUND_PCT:g} % median on an extracted netlist, "
              "which the build holds each cell to at each fresh corner.", "", coverage, ""]
    not_covered = sorted({item for entry in report["results"] for item in entry["not_covered"]})
    if not_covered:
        lines += ["The enable and disable arcs are not covered, because their decks are not built yet: "
                  + ", ".join(not_covered) + ".", ""]
    rules = []
    for cell in cells:
        for pin in report["rules"][cell][typical]:
            row = [cell, pin]
            for corner in corners:
                rule = report["rules"][cell][corner][pin]
                row.append(f"{rule['steps_per_window']}" + (f", {rule['options']}" if rule["options"] else ""))
            rules.append(row)
    lines += markdown_table(["cell", "pin"] + [f"steps a window at {corner}" for corner in corners], rules,
                            "The step of each pin at each corner is listed below, as steps a window, with any "
                            "tolerances that are not ngspice's own. Pins with a table in "
                            "jiage/parameters/step.toml take its rule at the corner's aging base, and a fresh "
                            "corner that is no aging base takes the finest of the bases' rules. The other pins "
                            f"take the study's own setting of {STUDY_RULE.steps_per_window} steps a window with "
                            "ngspice's own tolerances.")

    # Netlists
    variants = report["variants"]
    lines += ["## 2 Netlists", ""]
    lines += markdown_table(["netlist", "meaning"], [[variant["name"], variant["label"]] for variant in variants],
                            "Every netlist is extracted by Magic from the kit's layout. The ones compared in this "
                            "run are listed below.")
    if not_run:
        lines += [f"The {plural(not_run, 'netlist')} {names(not_run)} {'was' if len(not_run) == 1 else 'were'} "
                  "not run.", ""]

    # Series resistance
    series = report["series"]
    rows = [[row["model"], f"{row['width_um']:g}", f"{row['model_ohm']:.0f}", row["contacts"],
             f"{row['contact_diffusion_ohm']:.0f}", f"{row['diffusion_ohm']:.0f}"] for row in series["rows"]]
    lines += ["## 3 Series resistance", "",
              "The model file says that nrd and nrs are the distance from the gate to the middle of the contact "
              "over w, and its default of 0.14/w is that distance at the minimum spacing (licon.11 plus half a "
              "licon). The models' series resistance was measured in ngspice at "
              f"{series['corner']} as half the change of drain-source resistance in the linear region "
              f"({SERIES_DRAIN_V * 1e3:g} mV, full gate drive) when nrd and nrs are set to 0. It is set against the "
              "kit's own contact resistance (rcp, rcn, a contact in a row placed by licon.1, licon.2 and licon.5a) "
              "plus its diffusion sheet resistance (rdp, rdn) over the same distance, and against the diffusion "
              "alone.", ""]
    lines += markdown_table(["model", "w (um)", "model (Ohm)", "contacts", "contacts and diffusion (Ohm)",
                             "diffusion alone (Ohm)"], rows,
                            "The figures per side are listed below.")
    lines += ["The models' figure follows the contacts and diffusion, not the diffusion alone, so rsh times nrd "
              "and nrs stands for both. Magic's RC extraction holds the contacts (585 and 185 Ohm a contact in its "
              "technology file) and the diffusion (197 and 120 Ohm a square) of each device as it is laid out, so "
              "the product's netlist sets nrd = nrs = 0 and counts each series resistance once, in the extraction. "
              "The netlist rc_no_diffusion counts them once the other way, by the models' default distance on "
              "every side of every device, contacted or not.", ""]

    # Product netlist
    rows = []
    for cell in cells:
        for corner in corners:
            entry = find(report, cell, corner, "product")
            tables = entry["tables"]
            rows.append([cell, corner, f"{entry['median_pct']:.2f}", percent(entry["signed_median_pct"])]
                        + [f"{tables[name]['median_pct']:.1f} / {percent(tables[name]['worst_pct'])}"
                           for name in TABLES] + [cell_verdict(report, cell, corner)])
    lines += ["## 4 The product's netlist", ""]
    lines += markdown_table(["cell", "corner", "median (%)", "signed median (%)"]
                            + [f"{name} median / worst (%)" for name in TABLES] + ["10 % bound"], rows,
                            "The errors of the product's netlist are listed below, per cell and fresh corner, and "
                            "per table kind as median and worst signed error.")

    # Variants
    lines += ["## 5 Netlists compared", ""]
    if len(run_variants) > 1:
        rows = [[cell, corner] + [f"{find(report, cell, corner, name)['median_pct']:.1f}" for name in run_variants]
                for cell in cells for corner in corners]
        lines += markdown_table(["cell", "corner"] + [f"{name} (%)" for name in run_variants], rows,
                                "The median error of each netlist is listed below, per cell and fresh corner.")
        if not_run:
            lines += [f"The {plural(not_run, 'netlist')} {names(not_run)} "
                      f"{'was' if len(not_run) == 1 else 'were'} not run.", ""]
        subject = "every netlist compared and every cell"
    else:
        lines += [f"This run compared the product's netlist alone: the {plural(not_run, 'netlist')} "
                  f"{names(not_run)} {'was' if len(not_run) == 1 else 'were'} not run, so section 4 holds its "
                  "only figures.", ""]
        subject = "every cell on the product's netlist"
    spans = []
    for corner in others:
        ratios = []
        for name in run_variants:
            for cell in cells:
                low, high = (find(report, cell, at, name) for at in (typical, corner))
                if low["signed_median_pct"] and high["signed_median_pct"]:
                    ratios.append(high["signed_median_pct"] / low["signed_median_pct"])
        if ratios:
            spans.append(f"{min(ratios):.2f} to {max(ratios):.2f} times" if spans else
                         f"{min(ratios):.2f} to {max(ratios):.2f} times the one at {typical}")
            spans[-1] = f"at {corner} is {spans[-1]}" if len(spans) == 1 else f"at {corner} {spans[-1]}"
    if spans:
        lines += [f"Over {subject}, the signed median {', and '.join(spans)}.", ""]

    # Drive ratio
    models_run = drive_models(report)
    titles = {"kit": "the kit's tables", "combined": "libs.tech/combined", "ngspice": "libs.tech/ngspice"}
    lines += ["## 6 Drive ratio", ""]
    if others:
        rows = []
        for corner in others:
            for row in report["drive"]:
                if row["corner"] == corner:
                    rows.append([corner, row["cell"], row["output"]]
                                + [f"{row[models][device]:.2f}" for device, _ in DRIVE_KINDS
                                   for models in models_run])
        lines += ["The drive resistance of each output is taken from the slope of its transition against load "
                  "over the last load interval at the smallest slew, pull-up from rise_transition and pull-down "
                  "from fall_transition, on the first data arc of the output. Its ratio at each other fresh corner "
                  f"over the one at {typical} is listed below for the kit's tables and for the product's netlist on "
                  + ("each model set: libs.tech/combined, which the product and signoff simulate, and "
                     "libs.tech/ngspice, as a diagnostic only." if "ngspice" in models_run else
                     "libs.tech/combined, which the product and signoff simulate."), ""]
        if "ngspice" not in models_run:
            lines += ["The product's netlist on libs.tech/ngspice's models (the diagnostic other_models) was not "
                      "run, so its ratio is not listed.", ""]
        lines += markdown_table([f"corner over {typical}", "cell", "output"]
                                + [f"{device} {models}" for device, _ in DRIVE_KINDS for models in models_run],
                                rows, "The ratios are listed below.")
        for corner in others:
            ranges = []
            for device, _ in DRIVE_KINDS:
                spans = []
                for models in models_run:
                    values = [row[models][device] for row in report["drive"] if row["corner"] == corner]
                    spans.append(f"{min(values):.2f} to {max(values):.2f} in {titles[models]}")
                ranges.append(f"{device.upper()} {', '.join(spans)}")
            lines += [f"Over the cells, the ratio {corner} over {typical} is {'; '.join(ranges)}.", ""]
    else:
        lines += [f"The kit file lists no fresh corner besides {typical}, so no drive ratio is taken.", ""]

    # Diagnostics
    lines += ["## 7 Diagnostics", ""]
    columns = [("combined", 1, "combined (%)")]
    if "other_models" in diagnostics:
        columns.append(("ngspice", 1, "ngspice (%)"))
    if "fine_step" in diagnostics:
        columns.append(("combined", FINE_STEPS, f"combined, {FINE_STEPS} x steps (%)"))
    unrun = names(f"{name} ({DIAGNOSTICS[name]})" for name in diagnostics_not_run) if diagnostics_not_run else ""
    if diagnostics:
        if "other_models" in diagnostics:
            spans = []
            for corner in corners:
                values = [find(report, cell, corner, "product", "ngspice")["median_pct"] for cell in cells]
                spans.append(f"{min(values):.1f} to {max(values):.1f} % at {corner}")
            lines += ["On libs.tech/ngspice's models, the product's netlist gives medians of "
                      f"{names(spans)}. The product stays on libs.tech/combined, which signoff simulates.", ""]
        rows = [[cell, corner] + [f"{find(report, cell, corner, 'product', models, steps)['median_pct']:.1f}"
                                  for models, steps, _ in columns]
                for cell in cells for corner in corners]
        lines += markdown_table(["cell", "corner"] + [title for _, _, title in columns], rows,
                                "The product's netlist gives the medians below on libs.tech/combined and in each "
                                "diagnostic run.")
        if diagnostics_not_run:
            lines += [f"The {plural(diagnostics_not_run, 'diagnostic')} {unrun} "
                      f"{'was' if len(diagnostics_not_run) == 1 else 'were'} not run.", ""]
    else:
        lines += [f"This run ran no diagnostic: the {plural(diagnostics_not_run, 'diagnostic')} {unrun} "
                  f"{'was' if len(diagnostics_not_run) == 1 else 'were'} not run.", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.studies.kit_agreement",
                                     description="sky130 cells against the kit's tables, by netlist.")
    parser.add_argument("--cells", nargs="+", help=f"{KIT} cells (default every cell of the kit)")
    parser.add_argument("--variants", nargs="+", choices=[variant.name for variant in VARIANTS])
    parser.add_argument("--diagnostics", nargs="*", choices=list(DIAGNOSTICS), default=list(DIAGNOSTICS))
    parser.add_argument("--report", default=str(REPORT), help="the markdown report to write")
    parser.add_argument("--render", metavar="JSON", help="write the report from a study's record, running nothing")
    options = parser.parse_args(argv)
    if options.render:
        try:
            text = report_text(json.loads(Path(options.render).read_text()))
        except (OSError, ValueError, KeyError, TypeError, AttributeError, StudyError) as error:
            print(f"kit agreement report failed: {error}", file=sys.stderr)
            return 1
        Path(options.report).write_text(text)
        print(f"written {options.report} from {options.render}")
        return 0
    try:
        kit = load_kit(KIT)
        cells = options.cells or kit.cells
        variants = [variant for variant in VARIANTS
                    if not options.variants or variant.name in options.variants or variant.name == "product"]
        report = run(cells, variants, options.diagnostics)
        text = report_text(report)
    except (StudyError, KitError, NetlistError, logic.LogicError, spice.SpiceError) as error:
        print(f"kit agreement study failed: {error}", file=sys.stderr)
        return 1

    out = studies_folder() / "kit_agreement.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1, default=float) + "\n")
    Path(options.report).write_text(text)
    print(text)
    print(f"written {out} and {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
