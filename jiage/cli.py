# ----------------------------------------------------------------------
#  cli.py   jiage run: every corner of every kit
# ----------------------------------------------------------------------

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

from jiage import aging, characterise, leftout, liberty, logic, netlist, spice, stress
from jiage.kit import BUILD, ROOT, KitError, all_kits, load_kit
from jiage.profile import ProfileError, load_profile


def typical(kit):
    return next(corner for corner in kit.corners if corner.typical)


def fresh_netlists(kit, cells):
    """Extract or copy each cell once a run, then place it at every fresh corner."""
    for cell in cells:
        source = BUILD / "extract" / kit.name / f"{cell}.sp"
        netlist.write_fresh(kit, cell, source)
        for corner in kit.corners:
            if not corner.aged:
                target = kit.netlist_path(corner, cell)
                if not target.exists() or target.read_bytes() != source.read_bytes():
                    netlist.copy_netlist(source, target)


def age(kit, corner, cell, profile, parameters):
    """Stress at the profile's conditions, threshold shifts, and the product's aged netlist."""
    fresh = kit.netlist_path(kit.corner(corner.fresh), cell)
    view = kit.cell_view(cell, typical(kit))
    stressed = stress.stress(kit, cell, view, fresh, profile)
    shifts = {}
    for name, device in stressed.items():
        shifts[name] = aging.threshold_shift(name, device.probability, device.vgs_v, kit.tox_nm, profile.years,
                                             profile.temperature_c, parameters)
    out = kit.characterised_netlist(corner, cell)
    netlist.write_aged(fresh, cell, kit.pmos, {name: shift.dvth_v for name, shift in shifts.items()}, out,
                       f"by jiage/netlist.py, profile {profile.name}")
    record = BUILD / "shift" / corner.name / f"{cell}.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({name: {**dataclasses.asdict(shift), "vectors": stressed[name].vectors}
                                  for name, shift in shifts.items()}, indent=1, default=str))
    return shifts


# Cells of each corner

@dataclasses.dataclass
class Plan:
    """The cells that a run writes at each chosen corner of one kit."""
    kit: object
    cells: list
    corners: list
    written: dict
    listed: dict


def plan_kit(kit, cells, corners, named, left):
    """Cells named on the command line are written at every chosen corner, whatever the list says."""
    found = leftout.corner_cells(kit, cells, named, left=left)
    written = {corner.name: found.written[corner.name] for corner in corners}
    return Plan(kit, cells, corners, written, found.listed)


def listed_twins(kit, cells, corners, left):
    """The fresh twins to write beside the chosen aged corners of a run of named cells: those that the list
    leaves a named cell out of, so that no build wrote the cell there. An aged corner holds a cell only where its
    twin is written."""
    found = []
    for corner in corners:
        if not corner.aged:
            continue
        twin = kit.corner(corner.fresh)
        listed = [cell for cell in cells if cell in left[twin.name]]
        if listed and twin not in corners and twin not in found:
            print(f"jiage: {twin.name} is written too, because the list leaves {', '.join(listed)} out of it and "
                  f"{corner.name} holds a cell only where its fresh twin is written", file=sys.stderr)
            found.append(twin)
    return found


def shown(pending):
    return pending.relative_to(ROOT) if pending.is_relative_to(ROOT) else pending


def announce(plan, named, quiet, pending):
    for corner in plan.corners:
        for cell, leaving in plan.listed[corner.name].items():
            if named:
                print(f"jiage: {cell} is built at {corner.name} although {shown(pending)} leaves it out "
                      f"({leaving.source})", file=sys.stderr)
            elif not quiet:
                print(f"jiage: {cell} left out of {corner.name} ({leaving.source})", file=sys.stderr)


def written_members(plan, group):
    return [index for index, member in enumerate(group.members)
            if group.cell in plan.written.get(member.corner.name, ())]


# Deck groups

def groups_for(plan):
    """Each fresh corner alone, and each aged corner with its fresh twin, simulated side by side in one deck.
    A twin that is not being written is measured on the grids it was written with. A twin that the list leaves
    a named cell out of has no such grids, so run() writes it too and the pair is refined together."""
    kit = plan.kit
    found = []
    for cell in plan.cells:
        paired = {corner.fresh for corner in plan.corners if corner.aged and cell in plan.written[corner.name]}
        for corner in plan.corners:
            if cell not in plan.written[corner.name] or corner.name in paired:
                continue
            members = [kit.corner(corner.fresh), corner] if corner.aged else [corner]
            view = kit.cell_view(cell, members[0])
            group = characterise.Group(
                kit, cell, view,
                [characterise.Member(member, kit.characterised_netlist(member, cell)) for member in members],
                logic.arcs(view), [value * 1e-9 for value in view.index_1], [value * 1e-12 for value in view.index_2])
            group.rules = characterise.step_rules(kit, cell, group.pins())
            if corner.aged and corner.fresh not in plan.written:
                group.fix(twin_grids(kit, kit.corner(corner.fresh), cell, corner))
            found.append(group)
    return found


def twin_grids(kit, twin, cell, corner):
    """The grid of each pin that the fresh twin was written with."""
    record = kit.tables_out(twin, cell)
    if not record.exists():
        raise KitError(f"{corner.name} alone needs its fresh twin {twin.name} built first ({record} is missing)")
    measured = json.loads(record.read_text())
    try:
        return {(pin, edge): (grid["slews_s"], grid["loads_f"]) for pin, edges in measured["grids"].items()
                for edge, grid in edges.items()}
    except (KeyError, TypeError, AttributeError):
        raise KitError(f"{record} holds no grid per pin and output edge") from None


def measured_cell(group, member_index, capacitance, leakage):
    member = group.members[member_index]
    view = group.view
    arcs = []
    for pin in group.pins():
        for state_index, arc in enumerate(group.arcs_of(pin)):
            tables = {}
            for edge in characterise.EDGES:
                grid = group.grids[(pin, edge)]
                rows = [[group.results[(member_index, pin, state_index, arc.output, edge, slew, load)]
                         for load in grid.loads] for slew in grid.slews]
                tables[f"cell_{edge}"] = [[result["delay_s"] for result in row] for row in rows]
                tables[f"{edge}_transition"] = [[result["transition_s"] for result in row] for row in rows]
                tables[f"{edge}_power"] = [[characterise.internal_energy_j(result, arc, pin, leakage)
                                            for result in row] for row in rows]
            arcs.append({"pin": pin, "output": arc.output, "sense": arc.sense, "state": arc.state, "tables": tables})
    grids = {}
    for (pin, edge), grid in group.grids.items():
        grids.setdefault(pin, {})[edge] = {
            "slews_s": grid.slews, "loads_f": grid.loads, "template": f"delay_{group.cell}_{pin}_{edge}",
            "power_template": f"energy_{group.cell}_{pin}_{edge}", "kept_points": len(grid.points),
            "check_points": grid.check_points, "rounds": grid.rounds,
            "misses": [[*miss["cell"], miss["usage"]] for miss in grid.misses]}
    return {"cell": group.cell, "corner": member.corner.name, "netlist": str(member.netlist),
            "area_um2": view.area_um2, "inputs": view.inputs,
            "outputs": [{"name": pin.name, "function": pin.function} for pin in view.outputs],
            "grids": grids, "arcs": arcs, "capacitance_f": capacitance, "leakage": leakage,
            "leakage_gmin_siemens": characterise.LEAKAGE_GMIN,
            "step_rules": {pin: dataclasses.asdict(rule) for pin, rule in group.rules.items()},
            "decks": group.decks_run}


def run(profile_path, kit_names=None, corner_kinds=("fresh", "aged"), cell_names=None, quiet=False, pending=None):
    started = time.time()
    pending = Path(pending or leftout.PENDING)
    kits = [load_kit(name) for name in kit_names] if kit_names else all_kits()
    parameters = aging.load_parameters()
    plans = []
    for kit in kits:
        cells = [cell for cell in kit.built if not cell_names or cell in cell_names]
        profile = load_profile(profile_path, kit.pins_by_cell(typical(kit)))
        corners = [corner for corner in kit.corners
                   if ("aged" if corner.aged else "fresh") in corner_kinds and (not corner.aged or
                                                                                corner.profile == profile.name)]
        if not cells or not corners:
            continue
        for corner in corners:
            kit.liberty_out(corner).unlink(missing_ok=True)
        left = leftout.left_out(kit, pending)
        if cell_names:
            for twin in listed_twins(kit, cells, corners, left):
                kit.liberty_out(twin).unlink(missing_ok=True)
                corners.append(twin)
        plan = plan_kit(kit, cells, corners, bool(cell_names), left)
        announce(plan, bool(cell_names), quiet, pending)
        fresh_netlists(kit, [cell for cell in cells if any(cell in plan.written[corner.name] for corner in corners)])
        for corner in corners:
            if corner.aged:
                for cell in plan.written[corner.name]:
                    age(kit, corner, cell, profile, parameters)
        plans.append(plan)

    work = [(plan, group) for plan in plans for group in groups_for(plan)]
    groups = [group for _, group in work]
    characterise.characterise(groups)

    # Leakage per state at every corner written
    members = [(group, index) for plan, group in work for index in written_members(plan, group)]
    decks = [(group, index, deck, state) for group, index in members
             for deck, state in characterise.leakage(group.kit, group.members[index].corner, group.cell, group.view,
                                                     group.members[index].netlist)]
    leakages = {}
    outcomes = spice.run_all([deck for *_, deck, _ in decks], stage="leakage")
    for (group, index, deck, state), values in zip(decks, outcomes):
        corner = group.members[index].corner
        power = characterise.read_leakage(values, state, corner.supply_v, deck)
        leakages.setdefault((group.cell, corner.name), []).append({"state": state, **power})

    # Tables and Liberty
    for plan in plans:
        kit = plan.kit
        for corner in plan.corners:
            measured = []
            for group in (group for owner, group in work if owner is plan):
                for index in written_members(plan, group):
                    if group.members[index].corner.name == corner.name:
                        entry = measured_cell(group, index, characterise.pin_capacitance(group, index),
                                              leakages[(group.cell, corner.name)])
                        liberty.save_tables(kit.tables_out(corner, group.cell), entry)
                        measured.append(entry)
            note = (f"Aged by the mission profile {corner.profile} from the fresh corner {corner.fresh}."
                    if corner.aged else "Fresh corner at the kit's conditions.")
            liberty.write(kit, corner, sorted(measured, key=lambda entry: plan.cells.index(entry["cell"])),
                          kit.liberty_out(corner), note)
            empty = "" if measured else f" with no cell, as {shown(pending)} leaves out every cell of this run"
            print(f"wrote {kit.liberty_out(corner)}{empty}")
    elapsed = time.time() - started
    budget = BUILD / "budget" / "run.json"
    budget.parent.mkdir(parents=True, exist_ok=True)
    grids = [{"cell": group.cell, "corner": group.members[-1].corner.name, "pin": pin, "edge": edge,
              "kit": group.kit.name, "slews": len(grid.slews), "loads": len(grid.loads),
              "tables": 2 * len(group.arcs_of(pin)), "members": len(group.members), "kept_points": len(grid.points),
              "check_points": grid.check_points, "rounds": grid.rounds, "fixed": grid.rounds == 0}
             for group in groups for (pin, edge), grid in group.grids.items()]
    budget.write_text(json.dumps({"wall_s": elapsed, "workers": spice.jobs(), "decks": spice.LEDGER,
                                  "grids": grids}, indent=1))
    print(f"jiage run took {elapsed:.0f} s on {spice.jobs()} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jiage")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("run", help="write every corner of every kit into build/lib")
    build.add_argument("profile")
    build.add_argument("--kit", action="append")
    build.add_argument("--corners", choices=("all", "fresh", "aged"), default="all")
    build.add_argument("--cells", nargs="*")
    build.add_argument("--backend", choices=spice.BACKENDS, default="loky",
                       help="loky workers, or a Dask cluster on this machine")
    build.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    arguments = parser.parse_args(argv)
    kinds = ("fresh", "aged") if arguments.corners == "all" else (arguments.corners,)
    spice.configure(arguments.backend, arguments.quiet)
    try:
        run(arguments.profile, arguments.kit, kinds, arguments.cells, arguments.quiet)
    except (KitError, ProfileError, aging.AgingError, spice.SpiceError, netlist.NetlistError,
            logic.LogicError, liberty.LibertyError, leftout.LeftOutError) as error:
        print(f"jiage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
