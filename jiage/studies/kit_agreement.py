# ----------------------------------------------------------------------
#  extraction.py   kit median of C-only and RC extractions
# ----------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from jiage import characterise, logic, spice
from jiage.kit import BUILD, KitError, load_kit, read_liberty_cell
from jiage.netlist import NetlistError, read_subcircuit

KIT            = "sky130_fd_sc_hd"
CELLS          = ["sky130_fd_sc_hd__clkinv_8"]
C_ONLY_SCRIPT  = Path(__file__).resolve().parent.parent / "magic" / "extract_c.tcl"

TABLES         = {"cell_rise":       ("rise", "delay_s"),
                  "cell_fall":       ("fall", "delay_s"),
                  "rise_transition": ("rise", "transition_s"),
                  "fall_transition": ("fall", "transition_s")}

TIME_UNITS     = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LOAD_UNITS     = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
AXIS_TOLERANCE = 1e-6


class StudyError(ValueError):
    pass


def studies_folder():
    return BUILD / "studies"


def c_only_netlist(cell):
    return studies_folder() / "c_only" / f"{cell}.sp"


# Netlists

def elements(path, cell):
    """Resistors and capacitors of one cell's subcircuit."""
    lines = read_subcircuit(path, cell).lines
    return (sum(line[0] in "Rr" for line in lines), sum(line[0] in "Cc" for line in lines))


def extract_c_only(kit, cell, out):
    environment = {**os.environ, "JIAGE_CELL": cell, "JIAGE_LAYOUT": str(kit.path("layout"))}
    with tempfile.TemporaryDirectory(prefix="jiage-magic-") as folder:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.path("magicrc")),
                               str(C_ONLY_SCRIPT)],
                              cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        result = Path(folder) / f"{cell}.spice"
        if done.returncode != 0 or not result.exists():
            raise StudyError(f"Magic C-only extraction of {cell} failed (exit {done.returncode}): "
                             f"{done.stdout[-400:]}")
        subcircuit = read_subcircuit(result, cell)
    text = f"* {cell} extracted by Magic with capacitance only (jiage/magic/extract_c.tcl)\n" + subcircuit.text()

    # Magic lists the capacitors in a different order on each run. The file
    # is kept when only the order changed, so the deck cache stays valid.
    out = Path(out)
    if not out.exists() or sorted(out.read_text().splitlines()) != sorted(text.splitlines()):
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)


def checked_netlist(path, cell, resistance):
    if not Path(path).exists():
        raise StudyError(f"no netlist of {cell} at {path}")
    resistors, capacitors = elements(path, cell)
    if not capacitors:
        raise StudyError(f"{path} holds no capacitor, so it is not an extraction")
    if resistance and not resistors:
        raise StudyError(f"{path} holds no resistor, so it is not an RC extraction")
    if not resistance and resistors:
        raise StudyError(f"{path} holds {resistors} resistors, so it is not a C-only extraction")
    return Path(path)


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

    found = []
    for pin in library.get_group("cell", cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            output = str(pin.args[0]).strip('"')
            related = str(timing.get("related_pin", "")).strip('"')
            when = str(timing["when"]).strip('"') if timing.get("when") is not None else None
            label = f"{cell} {related}>{output}" + (f" when {when}" if when else "")
            tables = {}
            for name in TABLES:
                groups = timing.get_groups(name)
                if len(groups) != 1:
                    raise StudyError(f"{path}: {label} has {len(groups)} {name} tables")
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
            found.append({"output": output, "related_pin": related, "when": when, "tables": tables, "label": label})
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


# Errors against the kit

def summary(ours, kit):
    """Median of |ours - kit| / kit and of the signed error, pooled over every entry given."""
    ours = np.concatenate([np.ravel(table) for table in ours])
    kit = np.concatenate([np.ravel(table) for table in kit])
    if ours.shape != kit.shape or not ours.size:
        raise StudyError(f"{ours.size} entries measured against {kit.size} of the kit")
    if not np.all(np.isfinite(ours)) or not np.all(kit > 0):
        raise StudyError("a measured entry is not finite, or a kit entry is not positive")
    signed = (ours - kit) / kit
    median = float(np.median(signed))
    return {"entries":           int(signed.size),
            "median_pct":        100 * float(np.median(np.abs(signed))),
            "signed_median_pct": 100 * median,
            "simulation":        "faster" if median < 0 else "slower" if median > 0 else "even"}


def measured_table(group, name, pin, output, states):
    """One table over the group's grid, the pointwise maximum over the matching side states."""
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


def compare(group, shipped):
    """Our tables against every kit table of the group's cell, on the kit's own grid."""
    conditional = {(entry["related_pin"], entry["output"]) for entry in shipped if entry["when"]}
    ours, kits, per_table = [], [], {name: ([], []) for name in TABLES}
    for entry in shipped:
        pin, output = entry["related_pin"], entry["output"]
        if entry["when"] is None and (pin, output) in conditional:
            continue
        states = [index for index, arc in enumerate(group.arcs_of(pin))
                  if arc.output == output and state_matches(entry["when"], arc.state)]
        if not states:
            raise StudyError(f"{entry['label']} matches no arc of ours")
        for name, table in entry["tables"].items():
            if not (np.allclose(table["index_1"], group.slews, rtol=AXIS_TOLERANCE, atol=0)
                    and np.allclose(table["index_2"], group.loads, rtol=AXIS_TOLERANCE, atol=0)):
                raise StudyError(f"{name} of {entry['label']} is not on the kit grid that was measured")
            measured = measured_table(group, name, pin, output, states)
            ours.append(measured)
            kits.append(table["values"])
            per_table[name][0].append(measured)
            per_table[name][1].append(table["values"])
    found = summary(ours, kits)
    found["tables"] = {name: summary(*pair) for name, pair in per_table.items() if pair[0]}
    return found


# Study

def groups_for(kit, cells):
    """One group per cell, fresh corner and extraction, each on the kit's own grid."""
    found = []
    for cell in cells:
        for corner in kit.corners:
            if corner.aged:
                continue
            view = kit.cell_view(cell, corner)
            netlists = {"C-only": checked_netlist(c_only_netlist(cell), cell, resistance=False),
                        "RC":     checked_netlist(kit.netlist_path(corner, cell), cell, resistance=True)}
            for extraction, netlist in netlists.items():
                slews, loads = [value * 1e-9 for value in view.index_1], [value * 1e-12 for value in view.index_2]
                group = characterise.Group(kit, cell, view, [characterise.Member(corner, netlist)], logic.arcs(view),
                                           slews, loads)
                group.rules = characterise.step_rules(kit, cell, group.pins())
                group.fix({key: (slews, loads) for key in group.grid_keys()})
                found.append((extraction, group))
    return found


def run(cells):
    started = time.time()
    kit = load_kit(KIT)
    for cell in cells:
        if cell not in kit.cells:
            raise StudyError(f"kit {kit.name} has no cell {cell}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for cell in cells:
        extract_c_only(kit, cell, c_only_netlist(cell))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    magic_cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    groups = groups_for(kit, cells)
    shipped = {(group.cell, group.members[0].corner.name):
               kit_tables(kit.shipped_liberty(group.members[0].corner), group.cell) for _, group in groups}
    # A deck taken from the cache is counted at the CPU time of the run that filled it.
    first = len(spice.LEDGER)
    characterise.characterise([group for _, group in groups])
    ledger = spice.LEDGER[first:]

    results = []
    for extraction, group in groups:
        corner = group.members[0].corner
        results.append({"cell": group.cell, "corner": corner.name, "extraction": extraction,
                        "netlist": str(group.members[0].netlist), "grid": [len(group.slews), len(group.loads)],
                        **compare(group, shipped[(group.cell, corner.name)])})
    return {"kit": kit.name, "jobs": spice.jobs(), "wall_s": round(time.time() - started, 1),
            "magic_cpu_s": round(magic_cpu_s, 2),
            "ngspice_cpu_s": round(sum(entry["cpu_s"] for entry in ledger), 1),
            "decks": len(ledger), "cached_decks": sum(entry["cached"] for entry in ledger),
            "results": results}


def table_text(report):
    rows = [("cell", "corner", "netlist", "entries", "median", "signed", "simulation")]
    for entry in report["results"]:
        rows.append((entry["cell"], entry["corner"], entry["extraction"], str(entry["entries"]),
                     f"{entry['median_pct']:.2f} %", f"{entry['signed_median_pct']:+.2f} %", entry["simulation"]))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(f"ngspice {report['ngspice_cpu_s']:.1f} s CPU over {report['decks']} decks "
                 f"({report['cached_decks']} taken from the cache), Magic {report['magic_cpu_s']:.2f} s, "
                 f"wall {report['wall_s']:.1f} s with {report['jobs']} jobs")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.studies.extraction",
                                     description="Median error of C-only and RC extractions against the kit's tables.")
    parser.add_argument("--cells", nargs="+", default=CELLS, help=f"{KIT} cells (default {' '.join(CELLS)})")
    options = parser.parse_args(argv)
    try:
        report = run(options.cells)
    except (StudyError, KitError, NetlistError, logic.LogicError, spice.SpiceError) as error:
        print(f"extraction study failed: {error}", file=sys.stderr)
        return 1

    out = studies_folder() / "extraction.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    print(table_text(report))
    print(f"written {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
