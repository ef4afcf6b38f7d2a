# ----------------------------------------------------------------------
#  cli.py   jiage run: every corner of every kit
# ----------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import json
import sys
import time
from pathlib import Path

from jiage import aging, characterise, leftout, liberty, logic, netlist, spice, stress
from jiage.kit import BUILD, ROOT, SHIPPED_PROFILE, KitError, all_kits, liberty_cell_start, load_kit
from jiage.profile import ProfileError, load_profile

SHIPPED = ROOT / "profiles" / f"{SHIPPED_PROFILE}.toml"


class RunError(ValueError):
    pass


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
    record.write_text(json.dumps({name: {**dataclasses.asdict(shift), "vectors": stressed[name].vectors,
                                         "biases_v": stressed[name].biases_v}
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
    forced: tuple = ()


def plan_kit(kit, cells, corners, forced, left):
    """Named cells are written at a corner named by its name whatever the list says, and elsewhere only where the
    list leaves them in."""
    found = leftout.corner_cells(kit, cells, forced, left=left)
    written = {corner.name: found.written[corner.name] for corner in corners}
    return Plan(kit, cells, corners, written, found.listed, tuple(forced))


def shown(pending):
    return pending.relative_to(ROOT) if pending.is_relative_to(ROOT) else pending


def announce(plan, quiet, pending):
    """Each listed cell of each chosen corner on stderr. A row carried from the shipped profile's aged corner to a
    user's is named even when quiet, because no CI run checks the user's corner."""
    for corner in plan.corners:
        for cell, leaving in plan.listed[corner.name].items():
            if cell in plan.written[corner.name]:
                print(f"jiage: {cell} is built at {corner.name} although {shown(pending)} leaves it out "
                      f"({leaving.source}), because --corners names {corner.name}", file=sys.stderr)
            elif not quiet or leaving.row.base:
                print(f"jiage: {cell} left out of {plan.kit.name} {corner.name} ({leaving.source})", file=sys.stderr)
        if corner.aged:
            twin = corner.fresh
            for cell in plan.written[corner.name]:
                if cell in plan.listed[twin] and cell not in plan.written.get(twin, ()):
                    print(f"jiage: {cell} is refined at {corner.name} beside {twin}, which is not written, so the "
                          f"aged corner holds a cell whose fresh twin the list leaves out", file=sys.stderr)


def written_members(plan, group):
    return [index for index, member in enumerate(group.members)
            if group.cell in plan.written.get(member.corner.name, ())]


# Deck groups

def groups_for(plan):
    """Each fresh corner alone, and each aged corner with its fresh twin, simulated side by side in one deck.
    A twin that this run does not write but that holds the cell is measured on the grids it was written with. A
    twin that the list leaves the cell out of has no such grids, so the pair is refined together, and the twin is
    written only where the run writes the cell there."""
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
            group.rules = characterise.step_rules(kit, cell, group.pins(), members[0])
            group.shared = kit.shared_grids(cell)
            if corner.aged and corner.fresh not in plan.written and cell not in plan.listed[corner.fresh]:
                group.fix(twin_grids(kit, kit.corner(corner.fresh), cell, corner))
            found.append(group)
    return found


def twin_grids(kit, twin, cell, corner):
    """The grid of each pin, side state and output edge that the fresh twin was written with, with the cells that
    passed refinement there and the share of the bound used in each."""
    record = kit.tables_out(twin, cell)
    if not record.exists():
        raise KitError(f"{corner.name} alone needs its fresh twin {twin.name} built first ({record} is missing)")
    measured = json.loads(record.read_text())
    try:
        found, states = {}, {}
        for arc in measured["arcs"]:
            state = states[arc["pin"]] = states.get(arc["pin"], -1) + 1
            for edge, grid in arc["grids"].items():
                found[(arc["pin"], state, edge)] = (grid["slews_s"], grid["loads_f"],
                                                    [entry[:4] for entry in grid["passed"]],
                                                    [entry[4] for entry in grid["passed"]])
        return found
    except (KeyError, TypeError, AttributeError, IndexError):
        raise KitError(f"{record} holds no grid per pin, side state and output edge") from None


def template_names(group, pin, state, edge):
    """Delay and energy template names of a side state's grid; a pin with one state keeps the pin's name."""
    suffix = f"_s{state}" if len(group.arcs_of(pin)) > 1 else ""
    return f"delay_{group.cell}_{pin}_{edge}{suffix}", f"energy_{group.cell}_{pin}_{edge}{suffix}"


def grid_record(group, pin, state, edge):
    grid = group.grids[(pin, state, edge)]
    delay, energy = template_names(group, pin, state, edge)
    return {"slews_s": grid.slews, "loads_f": grid.loads, "template": delay, "power_template": energy,
            "kept_points": len(grid.points), "check_points": grid.check_points, "rounds": grid.rounds,
            "passed": [[*cell, usage] for cell, usage in zip(grid.passed, grid.usages)],
            "misses": [[*miss["cell"], miss["usage"]] for miss in grid.misses]}


def measured_cell(group, member_index, capacitance, leakage):
    """One member's record: each side state's tables on its own grid, in the order of the states. Of a pin's
    states to one output, the one that is slowest at the most points carries default_timing."""
    member = group.members[member_index]
    view = group.view
    names = {"cell_{edge}": "delay_s", "{edge}_transition": "transition_s",
             "{edge}_power": lambda result, arc: characterise.internal_energy_j(result, arc, arc.pin, leakage)}
    arcs = []
    for pin in group.pins():
        outputs = [arc.output for arc in group.arcs_of(pin)]
        defaults = {output: characterise.default_state(group, pin, output, member_index)
                    for output in outputs if outputs.count(output) > 1}
        for state_index, arc in enumerate(group.arcs_of(pin)):
            tables = {}
            for edge in characterise.EDGES:
                named = {name.format(edge=edge): field for name, field in names.items()}
                tables.update(characterise.state_tables(group, pin, state_index, edge, member_index, named))
            arcs.append({"pin": pin, "output": arc.output, "sense": arc.sense, "state": arc.state, "tables": tables,
                         "default_timing": defaults.get(arc.output) == state_index,
                         "grids": {edge: grid_record(group, pin, state_index, edge) for edge in characterise.EDGES}})
    return {"cell": group.cell, "corner": member.corner.name, "netlist": str(member.netlist),
            "netlist_sha256": file_sha256(member.netlist),
            "area_um2": view.area_um2, "inputs": view.inputs,
            "outputs": [{"name": pin.name, "function": pin.function} for pin in view.outputs],
            "arcs": arcs, "capacitance_f": capacitance, "leakage": leakage,
            "leakage_gmin_siemens": characterise.LEAKAGE_GMIN,
            "step_rules": {pin: dataclasses.asdict(rule) for pin, rule in group.rules.items()},
            "decks": group.decks_run}


def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# Mission profile of a run

def read_profile(profile_path, kits):
    """The profile, checked against the pins of every kit so that one profile serves both, and whether it is the
    shipped profile, whose build writes the fresh corners."""
    known = {kit.name: kit for kit in all_kits()}
    known.update({kit.name: kit for kit in kits})
    pins = {}
    for kit in known.values():
        pins.update(kit.pins_by_cell(typical(kit)))
    profile = load_profile(profile_path, pins)
    shipped = Path(profile_path).resolve() == SHIPPED.resolve()
    if profile.name == SHIPPED_PROFILE and not shipped:
        raise RunError(f"profile {profile_path} is named {SHIPPED_PROFILE} like the shipped profile "
                       f"{SHIPPED.relative_to(ROOT)}, whose corners it would overwrite; give the file another name")
    for kit in known.values():
        for aged in kit.aged_corners(profile.name):
            for corner in kit.corners:
                if not corner.aged and corner.name in (profile.name, aged.name):
                    raise RunError(f"profile {profile.name} is named like the fresh corner {corner.name} of "
                                   f"{kit.name}, so its aged corner {aged.name} could be taken for a fresh one; give "
                                   f"the file another name")
    return profile, shipped


def corner_note(kit, corner, profile):
    if not corner.aged:
        return "Fresh corner at the kit's conditions."
    shares = [f"default {profile.default:g}"]
    shares += [f"{pin} {value:g}" for pin, value in sorted(profile.by_pin.items())]
    shares += [f"{key} {value:g}" for key, value in sorted(profile.by_cell_pin.items())]
    return (f"Aged by the mission profile {profile.name} from the fresh corner {corner.fresh}: "
            f"{profile.years:g} years at {profile.temperature_c:g} C, stress supply "
            f"{profile.stress_supply_v(kit.nominal_supply_v):g} V, share of time low by input pin "
            f"({', '.join(shares)}), bus_low {profile.bus_low:g}.")


# Plan of one kit

def chosen_corners(kit, profile, shipped, kinds, names):
    """The corners of one kit that a run writes, or None and the reason it writes none. The shipped profile writes
    the chosen fresh and aged corners, any other profile its own aged corners alone."""
    aged = [corner for corner in kit.corners if corner.aged]
    if shipped:
        corners = [corner for corner in kit.corners
                   if ("aged" if corner.aged else "fresh") in kinds or corner.name in names]
        return (corners, None) if corners else (None, "--corners names none of its corners")
    fresh = [name for name in names if name in [corner.name for corner in kit.corners if not corner.aged]]
    corners = [corner for corner in aged if "aged" in kinds or corner.name in names]
    if fresh or not corners:
        return None, (f"profile {profile.name} writes only its aged corners "
                      f"({', '.join(corner.name for corner in aged)}), and --corners asks for "
                      f"{', '.join(fresh) or 'none of them'}; the fresh corners are written by the shipped profile's "
                      f"build (make library)")
    return corners, None


def plan_run(kit, profile, shipped, kinds, names, cell_names, left, pending):
    """What a run writes for one kit, or None and the reason it writes nothing."""
    cells = [cell for cell in kit.built if not cell_names or cell in cell_names]
    if not cells:
        return None, f"--cells names none of its built cells ({', '.join(kit.built)})"
    corners, reason = chosen_corners(kit, profile, shipped, kinds, names)
    if corners is None:
        return None, reason
    forced = [name for name in names if name in [corner.name for corner in corners]] if cell_names else []
    plan = plan_kit(kit, cells, corners, forced, left)
    if not any(plan.written.values()):
        rows = sorted({leaving.source for corner in corners for leaving in plan.listed[corner.name].values()})
        return None, (f"{shown(pending)} leaves every chosen cell out of {', '.join(c.name for c in corners)} "
                      f"({'; '.join(rows)}), so no corner would hold a cell")
    if not shipped:
        for corner in corners:
            for cell in plan.written[corner.name]:
                check_base(kit, plan, corner, cell)
    return plan, None


def check_base(kit, plan, aged, cell):
    """Another profile's aged corner is simulated beside its base corner on the grids that base was written
    with, so the base must hold the cell from the netlist it was measured on."""
    base = kit.corner(aged.fresh)
    netlist_path = kit.netlist_path(base, cell)
    advice = "run `make library` first"
    if cell in plan.listed[base.name]:
        if not netlist_path.exists():
            raise RunError(f"{base.name} has no netlist of {cell} ({netlist_path} is missing); {advice}")
        return

    lib, record = kit.liberty_out(base), kit.tables_out(base, cell)
    for path in (lib, record, netlist_path):
        if not path.exists():
            raise RunError(f"{aged.name} is aged on the grids of {base.name}, which holds no {cell} yet "
                           f"({path} is missing); {advice}")
    if not liberty_cell_start(lib.read_text(), cell):
        raise RunError(f"{aged.name} is aged on the grids of {base.name}, whose {lib} holds no {cell}; {advice}")
    try:
        written_sha256 = json.loads(record.read_text()).get("netlist_sha256")
    except (json.JSONDecodeError, AttributeError):
        raise RunError(f"{record} is not a table record of {cell}; {advice}") from None
    if written_sha256 != file_sha256(netlist_path):
        raise RunError(f"{netlist_path} is not the netlist that {base.name} was written from ({record}); "
                       f"{advice}")


# Run

def corner_words(words):
    """The kinds (fresh, aged) and the corner names that --corners gives."""
    words = list(words or ["all"])
    kinds = {"fresh", "aged"} if "all" in words else {word for word in words if word in ("fresh", "aged")}
    return kinds, [word for word in words if word not in ("all", "fresh", "aged")]


def run(profile_path, kit_names=None, corners=("all",), cell_names=None, quiet=False, pending=None):
    started = time.time()
    pending = Path(pending or leftout.PENDING)
    kits = [load_kit(name) for name in kit_names] if kit_names else all_kits()
    profile, shipped = read_profile(profile_path, kits)
    parameters = aging.load_parameters()
    for kit in kits:
        aging.check_mission(f"profile {profile.name} on {kit.name}", profile.years, profile.temperature_c,
                            profile.stress_supply_v(kit.nominal_supply_v), kit.tox_nm, parameters)
    kinds, names = corner_words(corners)
    kits = [kit.for_profile(profile.name) for kit in kits]
    known = [corner.name for kit in kits for corner in kit.corners]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise RunError(f"--corners names {', '.join(unknown)}, which no chosen kit has with profile {profile.name}; "
                       f"the corners are {', '.join(known)}")
    unknown = sorted(set(cell_names or ()) - {cell for kit in kits for cell in kit.cells})
    if unknown:
        raise RunError(f"--cells names {', '.join(unknown)}, which no chosen kit has")

    # Every kit's plan and groups, before a file is removed or a deck runs
    plans, idle = [], []
    for kit in kits:
        plan, reason = plan_run(kit, profile, shipped, kinds, names, cell_names, leftout.left_out(kit, pending),
                                pending)
        if plan is None:
            idle.append(f"{kit.name}, because {reason}")
        else:
            plans.append(plan)
    if not plans or (kit_names and idle):
        raise RunError("the run would write nothing for " + "; and for ".join(idle))
    for line in idle:
        print(f"jiage: nothing written for {line}", file=sys.stderr)
    work = [(plan, group) for plan in plans for group in groups_for(plan)]
    groups = [group for _, group in work]

    # Netlists
    for plan in plans:
        kit = plan.kit
        for corner in plan.corners:
            kit.liberty_out(corner).unlink(missing_ok=True)
        announce(plan, quiet, pending)
        if shipped:
            fresh_netlists(kit, [cell for cell in plan.cells
                                 if any(cell in plan.written[corner.name] for corner in plan.corners)])
        for corner in plan.corners:
            if corner.aged:
                for cell in plan.written[corner.name]:
                    age(kit, corner, cell, profile, parameters)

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

    # Tables and Liberty, none for a corner that holds no cell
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
            if not measured:
                rows = sorted({leaving.source for leaving in plan.listed[corner.name].values()})
                print(f"jiage: no Liberty for {kit.name} {corner.name}, because {shown(pending)} leaves every cell "
                      f"of this run out of it ({'; '.join(rows)}); {kit.liberty_out(corner)} is not written",
                      file=sys.stderr)
                continue
            liberty.write(kit, corner, sorted(measured, key=lambda entry: plan.cells.index(entry["cell"])),
                          kit.liberty_out(corner), corner_note(kit, corner, profile))
            print(f"wrote {kit.liberty_out(corner)}")
    elapsed = time.time() - started
    for plan in plans:
        record_run(plan.kit, profile, elapsed, [group for owner, group in work if owner is plan])
    print(f"jiage run took {elapsed:.0f} s on {spice.jobs()} workers")


def record_run(kit, profile, elapsed, groups):
    """The run record of one profile and kit, with the decks and grids of that kit alone."""
    budget = BUILD / "budget" / f"run_{profile.name}_{kit.name}.json"
    budget.parent.mkdir(parents=True, exist_ok=True)
    grids = [{"cell": group.cell, "corner": group.members[-1].corner.name, "pin": pin, "state": state,
              "edge": edge, "kit": group.kit.name, "slews": len(grid.slews), "loads": len(grid.loads),
              "tables": 2, "members": len(group.members), "kept_points": len(grid.points),
              "check_points": grid.check_points, "rounds": grid.rounds, "fixed": grid.rounds == 0}
             for group in groups for (pin, state, edge), grid in group.grids.items()]
    decks = [entry for entry in spice.LEDGER if entry.get("kit") == kit.name]
    budget.write_text(json.dumps({"profile": profile.name, "kit": kit.name, "wall_s": elapsed,
                                  "workers": spice.jobs(), "decks": decks, "grids": grids}, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jiage", description="Aged (NBTI end-of-life) Liberty corners of "
                                     "standard-cell libraries.")
    commands = parser.add_subparsers(dest="command", required=True)
    kits = ", ".join(sorted(path.stem for path in (ROOT / "kits").glob("*.toml")))
    build = commands.add_parser(
        "run", help="write the corners of a mission profile into build/lib",
        description="Write the corners of a mission profile into build/lib. The shipped profile "
                    f"profiles/{SHIPPED_PROFILE}.toml writes every fresh corner and its aged corner at each aging "
                    "base of the kit; any other profile writes its own aged corners alone, on the grids that the "
                    "shipped profile's build wrote for their bases. A cell that signoff/pending leaves out of a "
                    "corner is written there only when --cells names it and --corners names that corner.")
    build.add_argument("profile", help="mission profile, a TOML file whose name (a letter, then letters, digits or "
                                       "underscores) names its aged corners BASE_NAME")
    build.add_argument("--kit", action="append", metavar="NAME",
                       help=f"one kit only, repeatable ({kits}); every kit when left out")
    build.add_argument("--corners", nargs="+", default=["all"], metavar="WORD",
                       help="all (the default), fresh, aged, or corner names such as tt_100C_1v80_eol10y; a corner "
                            "named by its name also takes the cells of --cells that the list leaves out of it")
    build.add_argument("--cells", nargs="*", metavar="CELL", help="only these built cells")
    build.add_argument("--backend", choices=spice.BACKENDS, default="loky",
                       help="loky workers, or a Dask cluster on this machine")
    build.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    arguments = parser.parse_args(argv)
    spice.configure(arguments.backend, arguments.quiet)
    try:
        run(arguments.profile, arguments.kit, arguments.corners, arguments.cells, arguments.quiet)
    except (RunError, KitError, ProfileError, aging.AgingError, spice.SpiceError, netlist.NetlistError,
            logic.LogicError, liberty.LibertyError, leftout.LeftOutError) as error:
        print(f"jiage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
