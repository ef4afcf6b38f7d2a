# ----------------------------------------------------------------------
#  step.py   step limit sweep against a fine-step reference
# ----------------------------------------------------------------------

import argparse
import json
import math
import subprocess
import sys
import time
from pathlib import Path

from jiage import aging, characterise, cli, logic, models, spice
from jiage.kit import BUILD, KitError, all_kits
from jiage.profile import ProfileError, load_profile

REFERENCE_STEPS = 6400
SWEEP_STEPS     = (3200, 1600, 800, 600, 400, 300, 250, 200, 150, 100, 75, 50)
SINGLE_BOUND    = 0.0025

# Integration tolerances swept with each step: ngspice's own, and a tight truncation-error test at two trtol
# values. With the default charge floor of 1e-14 C, more than the gate charge of a small cell's devices, the test
# never shortens a step, so a multi-stage cell whose output edge is far shorter than the window needed 3200 steps
# per window on sky130. Without the floor and at a tenth of the default trtol or less, the steps shorten on the
# edges alone. In a sweep at ea5b12e with cubic crossings, sky130_fd_sc_hd__a2bb2o_1 and both select pins kept
# the rule at 50 steps with them.
# Both tight sets failed on sky130_fd_sc_hd__clkinv_8 A at 800 steps (timestep too small at the ramp's start), so
# a failed setting is recorded and not admitted.
OPTION_SETS     = ("", "chgtol=1e-20 trtol=0.1", "chgtol=1e-20 trtol=0.03")

# CPU per point repeats to about 15 % between sweeps under load (sky130_fd_sc_hd__clkinv_8 A at 300 steps: 0.160
# to 0.212 s over four sweeps). Admitted settings within this factor of the cheapest are taken as equal in cost,
# and the one with the smaller difference error is used, because difference noise near its limit sends false
# misses into refinement (sky130_fd_sc_hd__mux2i_2 A0 aged rise: 56 x 41 points at 100 tight steps, 26 x 23 at
# 400 steps with ngspice's own tolerances).
CPU_SPREAD      = 1.25
PROFILE         = Path(__file__).resolve().parents[2] / "profiles" / "eol10y.toml"

# A quarter of the aging-shift tolerance of 20 % or 0.5 ps
DIFFERENCE_SHARE   = 0.25
DIFFERENCE_BOUND   = 0.20
DIFFERENCE_FLOOR_S = 0.5e-12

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


class StudyError(RuntimeError):
    pass


def model_load_s(kit, corner, lines, shared=(), label=""):
    """CPU time of an ngspice run that loads the given model lines and solves one resistor, never cached."""
    text = LOAD_DECK.format(name=f"{kit.name} {corner.section} {label}", models="\n".join(lines))
    deck = spice.Deck(f"{kit.name} {corner.section} model load {label}", text + f"* {time.time_ns()}\n", kit,
                      shared=shared, corners=[corner.name])
    spice.run(deck)
    return spice.cpu_s(deck)


# Sweep

def twin_group(kit, cell, profile, parameters, corner):
    """One built cell at one aged corner of the kit and its fresh twin, with the product's netlists."""
    cli.fresh_netlists(kit, [cell])
    cli.age(kit, corner, cell, profile, parameters)
    members = [kit.corner(corner.fresh), corner]
    view = kit.cell_view(cell, members[0])
    return characterise.Group(kit, cell, view,
                              [characterise.Member(member, kit.characterised_netlist(member, cell))
                               for member in members],
                              logic.arcs(view), [value * 1e-9 for value in view.index_1],
                              [value * 1e-12 for value in view.index_2],
                              {pin: characterise.StepRule(SWEEP_STEPS[2], 0.0) for pin in view.inputs})


def sweep_points(group, pin):
    """Every other index value of both kit axes, from the smallest to the largest, and the middle of both. Three
    points alone missed a difference error of 0.32 ps at 2.5 ns and 0.41 pF on sky130 at 400 steps."""
    grid = group.grids[(pin, 0, "rise")]
    slews, loads = grid.slews[::2] + grid.slews[-1:] * (len(grid.slews) % 2 == 0), \
        grid.loads[::2] + grid.loads[-1:] * (len(grid.loads) % 2 == 0)
    places = [(slew, load) for slew in slews for load in loads]
    places.append((grid.slews[len(grid.slews) // 2], grid.loads[len(grid.loads) // 2]))
    places = list(dict.fromkeys(places))
    return [point for edge in characterise.EDGES for point in characterise.pin_points(group, pin, edge, places)]


def measure(group, pin_points, settings, reference=None):
    """Every member's delay and transition at every point of each pin, for each (steps per window, options)
    setting, all pins' decks in one batch. The reference setting is read from ngspice's own linear meas, so that
    the product's cubic crossings are judged against a measure that does not share their code."""
    decks = []
    for pin, points in pin_points.items():
        settles = [group.estimates[(pin, point.state, point.edge)].settle_s(point.load) for point in points]
        for steps, options in settings:
            deck, fields = characterise.delay_deck(group, pin, points, settles,
                                                   f"step sweep {steps} {options}".strip(), steps, options)
            decks.append(((pin, steps, options), points, deck, fields))
    outcomes = spice.run_all([deck for _, _, deck, _ in decks], stage="step sweep", errors=True)
    found = {}
    for (key, points, deck, fields), values in zip(decks, outcomes):
        if isinstance(values, spice.SpiceError):
            if key[1:] == reference:
                raise StudyError(f"the reference failed: {values}")
            found[key] = {"failed": str(values), "cpu_s": spice.cpu_s(deck), "transients": len(points)}
            continue
        table = {}
        for point, field in zip(points, fields):
            for index, member in enumerate(group.members):
                measured = characterise.read_point(values, field, f"m{index}", member.corner.supply_v, point.load,
                                                   linear=key[1:] == reference)
                if measured is None:
                    raise StudyError(f"deck {deck.name}: point {field['name']} did not settle")
                for edge, result in measured.items():
                    for quantity in characterise.QUANTITIES:
                        table[(index, point, edge, quantity)] = result[quantity]
        found[key] = {"values": table, "cpu_s": spice.cpu_s(deck), "transients": len(points)}
    return found


def errors(table, reference, members):
    """Worst relative error of single values, and the worst share of a quarter of the aging-shift tolerance that
    the aged-minus-fresh difference uses, each with where it was found."""
    single, single_at = 0.0, ""
    difference, difference_at = 0.0, ""
    for key, value in table.items():
        truth = reference[key]
        error = abs(value - truth) / abs(truth)
        if error > single:
            single, single_at = error, label(key)
        member, point, edge, quantity = key
        if member == 0:
            continue
        shift = value - table[(0, point, edge, quantity)]
        true_shift = truth - reference[(0, point, edge, quantity)]
        bound = DIFFERENCE_SHARE * max(DIFFERENCE_BOUND * abs(true_shift), DIFFERENCE_FLOOR_S)
        usage = abs(shift - true_shift) / bound
        if usage > difference:
            difference, difference_at = usage, label(key) + f", shift {true_shift * 1e12:.3f} ps"
    return single, single_at, difference, difference_at


def label(key):
    member, point, edge, quantity = key
    name = "cell" if quantity == "delay_s" else "transition"
    return (f"member {member} state {point.state} {edge} {name} at {point.slew * 1e9:.4g} ns, "
            f"{point.load * 1e12:.4g} pF")


def admitted(rows):
    """The fewest steps per window of one set of options whose errors, and those of every finer step, keep within
    the rule, or None."""
    best = None
    for row in sorted(rows, key=lambda entry: -entry["steps_per_window"]):
        if row["single_error"] > SINGLE_BOUND or row["difference_usage"] > 1.0:
            break
        best = row
    return best


def chosen(rows):
    """Of the rows that the sets of options admit, those within CPU_SPREAD of the least CPU per point, and of these
    the one with the smallest difference error."""
    families = {}
    for row in rows:
        families.setdefault(row["options"], []).append(row)
    found = [best for best in map(admitted, families.values()) if best is not None]
    if not found:
        raise StudyError(f"no swept step keeps within {SINGLE_BOUND:.2%} and a quarter of the aging-shift "
                         f"tolerance")
    least = min(row["cpu_per_point_s"] for row in found)
    near = [row for row in found if row["cpu_per_point_s"] <= CPU_SPREAD * least]
    return min(near, key=lambda row: (row["difference_usage"], row["cpu_per_point_s"], -row["steps_per_window"]))


def study_cell(kit, cell, profile, parameters, corner, load_s):
    """The sweep on every input pin of the cell at one aged corner and its fresh twin, each pin with its own rule,
    because a select pin's path can end in a far shorter output edge than a data pin's."""
    group = twin_group(kit, cell, profile, parameters, corner)
    batch = characterise.probe_decks(group)
    for (_, deck, tag), values in zip(batch, spice.run_all([deck for _, deck, _ in batch], stage="step probe")):
        characterise.take_probe(group, tag, values, deck)
    pin_points = {pin: sweep_points(group, pin) for pin in group.pins()}
    reference = (REFERENCE_STEPS, "")
    settings = [(steps, options) for options in OPTION_SETS for steps in SWEEP_STEPS]
    measured = measure(group, pin_points, [reference, *settings], reference)
    found = []
    for pin, points in pin_points.items():
        truth = measured[(pin, *reference)]["values"]
        rows = []
        for steps, options in settings:
            entry = measured[(pin, steps, options)]
            row = {"options": options, "steps_per_window": steps,
                   "cpu_per_point_s": max(entry["cpu_s"] - load_s, 0.0) / len(points)}
            if "failed" in entry:
                row.update(single_error=math.inf, single_at="", difference_usage=math.inf, difference_at="",
                           failed=entry["failed"])
            else:
                single, single_at, difference, difference_at = errors(entry["values"], truth, group.members)
                row.update(single_error=single, single_at=single_at, difference_usage=difference,
                           difference_at=difference_at)
            rows.append(row)
        found.append({"kit": kit.name, "cell": cell, "pin": pin, "base": corner.fresh,
                      "corners": [member.corner.name for member in group.members], "reference": REFERENCE_STEPS,
                      "load_s": load_s, "points": len(points), "rows": rows, "chosen": chosen(rows)})
    return found


def study(kit, profile, parameters):
    """The sweep on every built cell of the kit at the twin group of each aging base, each cell with its own rules,
    because a multi-stage cell's output edge is far shorter against its window than an inverter's, and each base
    with its own, because the aging shift's share of a delay differs between bases."""
    results = []
    for corner in (corner for corner in kit.corners if corner.aged and corner.profile == profile.name):
        base = kit.corner(corner.fresh)
        lines, shared = models.product_lines(kit, base)
        load_s = sorted(model_load_s(kit, base, lines, shared, f"sweep {index}") for index in range(3))[1]
        results += [result for cell in kit.built
                    for result in study_cell(kit, cell, profile, parameters, corner, load_s)]
    return results


# Output

def toml_text(results, commit):
    lines = ["# ----------------------------------------------------------------------",
             "#  step.toml   step limit and integration options of the product decks",
             "# ----------------------------------------------------------------------",
             f"# Generated by python3 -m jiage.studies.step at commit {commit} from its own",
             "# ngspice runs; do not edit. One table per kit, built cell, input pin and",
             "# aging base, swept on the base's twin group.",
             "# single_error is the worst relative error of a delay or transition against",
             "# a step limit of a 6400th of the window with ngspice's own tolerances.", ""]
    for result in results:
        best = result["chosen"]
        name = f"{result['kit']}.{result['cell']}.{result['pin']}.{result['base']}"
        lines += [f"[{name}]",
                  f"steps_per_window = {best['steps_per_window']}",
                  f"options          = \"{best['options']}\"",
                  f"single_error     = {best['single_error']:.6f}",
                  f"corners          = {json.dumps(result['corners'])}",
                  f"points           = {result['points']}",
                  f"load_s           = {result['load_s']:.3f}", ""]
        for row in result["rows"]:
            lines += [f"[[{name}.sweep]]",
                      f"options          = \"{row['options']}\"",
                      f"steps_per_window = {row['steps_per_window']}",
                      f"single_error     = {row['single_error']:.6f}",
                      f"single_at        = \"{row['single_at']}\"",
                      f"difference_usage = {row['difference_usage']:.4f}",
                      f"difference_at    = \"{row['difference_at']}\"",
                      f"cpu_per_point_s  = {row['cpu_per_point_s']:.4f}"]
            if "failed" in row:
                lines.append(f"failed           = {json.dumps(row['failed'])}")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.studies.step",
                                     description="Sweep the step limit of each built cell and input pin and write the step rules.")
    parser.add_argument("--out", default=str(characterise.STEP_RULE))
    arguments = parser.parse_args(argv)
    try:
        kits = all_kits()
        parameters = aging.load_parameters()
        results = []
        for kit in kits:
            typical = next(corner for corner in kit.corners if corner.typical)
            profile = load_profile(PROFILE, kit.pins_by_cell(typical))
            results += study(kit, profile, parameters)
    except (StudyError, KitError, ProfileError, spice.SpiceError, aging.AgingError, logic.LogicError) as error:
        print(f"step study: {error}", file=sys.stderr)
        return 1
    for result in results:
        best = result["chosen"]
        print(f"{result['kit']} {result['cell']} {result['pin']} at {result['base']}: {best['steps_per_window']} "
              f"steps per window, options '{best['options']}', single error {best['single_error']:.3%}, difference at "
              f"{best['difference_usage']:.0%} of its bound, {best['cpu_per_point_s']:.4f} s a transient")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    Path(arguments.out).write_text(toml_text(results, commit))
    record = BUILD / "studies" / "step.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(results, indent=1, default=str))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
