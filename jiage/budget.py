# ----------------------------------------------------------------------
#  budget.py   measured CPU budget and the 2-core estimate
# ----------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from jiage import logic, spice
from jiage.kit import BUILD, all_kits

CI_LIMIT_S = 3600
LOAD_DECK = """* {name} model loading alone
{models}
.temp 25
Vdd vdd 0 1
Rload vdd 0 1k
.control
op
let loaded = 1
print loaded
.endc
.end
"""


class BudgetError(RuntimeError):
    pass


def model_load_s(kit):
    """CPU time of an ngspice run that loads the kit's models and solves one resistor."""
    corner = next(corner for corner in kit.corners if corner.typical)
    text = LOAD_DECK.format(name=kit.name, models="\n".join(kit.model_lines(corner)))
    deck = spice.Deck(f"{kit.name} model load {time.time():.0f}", text + f"* {time.time()}\n", kit)
    spice.run(deck)
    return spice.cpu_s(deck)


def sub_arcs(kit):
    """Side-state arcs per cell of the kit, from the shipped functions."""
    typical = next(corner for corner in kit.corners if corner.typical)
    return {cell: len(logic.arcs(kit.cell_view(cell, typical))) for cell in kit.cells}


def summary(run, loads):
    """CPU per grid point and per deck, by kit, from the ledger of one run."""
    found = {}
    for kit in all_kits():
        decks = [entry for entry in run["decks"] if not entry["cached"] and entry["deck"].startswith(tuple(kit.cells))]
        grid = [entry for entry in decks if entry["transients"] > 0]
        if not grid:
            raise BudgetError(f"the ledger holds no delay deck of {kit.name} that ran in this build")
        points = sum(entry["transients"] for entry in grid)
        load = loads[kit.name]
        cpu = sum(entry["cpu_s"] for entry in decks)
        found[kit.name] = {
            "decks": len(decks), "delay_decks": len(grid), "points": points, "cpu_s": cpu,
            "per_point_s": (sum(entry["cpu_s"] for entry in grid) - load * len(grid)) / points,
            "per_deck_s": sum(entry["cpu_s"] for entry in grid) / len(grid), "load_s": load}
    return found


def estimate(found, run):
    """CPU of every cell of the kits, scaled from the built cells by their count of side-state arcs."""
    rows = []
    for kit in all_kits():
        arcs = sub_arcs(kit)
        built = sum(arcs[cell] for cell in kit.built)
        scale = sum(arcs.values()) / built
        rows.append({"kit": kit.name, "cells": len(kit.cells), "built": len(kit.built), "sub_arcs": sum(arcs.values()),
                     "built_sub_arcs": built, "cpu_s": found[kit.name]["cpu_s"] * scale})
    return rows


def write(path, run, found, rows, signoff, label):
    cpu_build = sum(row["cpu_s"] for row in rows)
    signoff_s = sum(signoff.values())
    two_core = cpu_build / 2 + signoff_s * 4 + 600
    lines = [
        "# CPU budget",
        "",
        f"The figures below were measured by `{label}`. Each ngspice run is one thread, and its CPU time is read",
        "from the operating system for the child process, so cached decks are not counted again.",
        "",
        "## 1 Measured costs",
        "",
        "Model loading, delay decks and grid points were measured per kit as listed below.",
        "",
        "| kit | model load (s) | delay decks | grid points | CPU per deck (s) | CPU per point after loading (s) | "
        "CPU of the build (s) |",
        "|---|---|---|---|---|---|---|",
    ]
    for kit, entry in found.items():
        lines.append(f"| {kit} | {entry['load_s']:.1f} | {entry['delay_decks']} | {entry['points']} | "
                     f"{entry['per_deck_s']:.1f} | {entry['per_point_s']:.2f} | {entry['cpu_s']:.0f} |")
    lines += [
        "",
        f"The whole build took {run['wall_s']:.0f} s of wall time on {run['workers']} workers. Its grids after "
        "refinement are listed below, per cell and aged or fresh corner group.",
        "",
        "| cell and corner | slews | loads |",
        "|---|---|---|",
    ]
    for name, (slews, loads) in sorted(run["grids"].items()):
        lines.append(f"| {name} | {slews} | {loads} |")
    lines += [
        "",
        "Signoff's checks took the wall times below, each from its report.json. The planted faults each rebuild "
        "the aged corner alone in a copy of the project, on the fresh twin's grid.",
        "",
        "| signoff run | wall time (s) |",
        "|---|---|",
    ]
    for name, seconds in sorted(signoff.items()):
        lines.append(f"| {name} | {seconds:.0f} |")
    lines += [
        "",
        "## 2 Estimate for all nine cells",
        "",
        "The CPU time of each kit's build is scaled from its built cells to every cell of the kit by the count of "
        "side-state arcs, which sets the number of tables measured.",
        "",
        "| kit | cells | built | side-state arcs | of them built | estimated CPU (s) |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['kit']} | {row['cells']} | {row['built']} | {row['sub_arcs']} | "
                     f"{row['built_sub_arcs']} | {row['cpu_s']:.0f} |")
    lines += [
        "",
        f"On 2 cores the build of all nine cells would take about {cpu_build / 2 / 60:.0f} minutes. With signoff's "
        "wall time taken 4 times, as if it used all 8 cores, and 10 minutes for installation and tests, CI would "
        "take about "
        f"{two_core / 60:.0f} minutes, against a limit of {CI_LIMIT_S // 60}.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.budget")
    parser.add_argument("--out", default="reports/budget.md")
    parser.add_argument("--label", default="make library on this machine")
    arguments = parser.parse_args(argv)
    record = BUILD / "budget" / "run.json"
    if not record.exists():
        print(f"budget: {record} is missing, so the build has not run", file=sys.stderr)
        return 1
    run = json.loads(record.read_text())
    loads = {kit.name: model_load_s(kit) for kit in all_kits()}
    signoff = {}
    for report in sorted((BUILD / "signoff").glob("*/report.json")):
        checks = json.loads(report.read_text())["checks"]
        faults = (checks.get("faults") or {}).get("seconds") or 0
        signoff[f"{report.parent.name}, planted faults"] = faults
        signoff[f"{report.parent.name}, other checks"] = sum(check.get("seconds", 0) or 0
                                                             for check in checks.values()) - faults
    try:
        found = summary(run, loads)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    write(arguments.out, run, found, estimate(found, run), signoff, f"{arguments.label}, commit {commit}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
