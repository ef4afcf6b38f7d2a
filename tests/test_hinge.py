# ----------------------------------------------------------------------
#  test_hinge.py   line need and point cost of the aged grids
# ----------------------------------------------------------------------

import json

import pytest

from jiage import characterise
from jiage.studies import hinge

KIT     = "sky130_fd_sc_hd"
CELL    = "sky130_fd_sc_hd__clkinv_8"
FRESH   = "tt_100C_1v80"
AGED    = "tt_100C_1v80_eol10y"
SLEWS   = [0.1e-9, 0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9]
LOADS   = [0.01e-12, 0.2e-12, 0.4e-12, 0.6e-12]
ERROR   = 0.002
PS      = 1e-12
RULE    = {"steps_per_window": 150, "single_error": ERROR, "options": ""}


def plane(slew, load):
    return 100 * PS + 50 * PS * slew / 1e-9 + 20 * PS * load / 1e-12 + 10 * PS * slew * load / 1e-21


def kink(slew, load):
    """A shift of 5 ps that bends up at 0.5 ns by 20 ps a ns, so the 0.5 ns line holds the hinge."""
    return 5 * PS + 20 * PS * max(0.0, slew - 0.5e-9) / 1e-9


def table_record(corner, delay, transition, slews=SLEWS, loads=LOADS, decks=2):
    tables = {"cell_rise": [[delay(slew, load) for load in loads] for slew in slews],
              "rise_transition": [[transition(slew, load) for load in loads] for slew in slews]}
    return {"cell": CELL, "corner": corner, "decks": decks, "step_rules": {"A": RULE},
            "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate", "state": {}, "tables": tables,
                      "grids": {"rise": {"slews_s": slews, "loads_f": loads}}}]}


def written(shift, slews=SLEWS, loads=LOADS):
    """A twin group whose fresh tables are bilinear and whose aged tables add the given shift to the delay."""
    records = (table_record(FRESH, plane, plane, slews, loads),
               table_record(AGED, lambda slew, load: plane(slew, load) + shift(slew, load), plane, slews, loads))
    return hinge.Written("A", "rise", [member(record) for record in records])


def member(record):
    grid = record["arcs"][0]["grids"]["rise"]
    return {"slews": grid["slews_s"], "loads": grid["loads_f"],
            "rule": characterise.StepRule(**RULE), "decks": record["decks"],
            "states": [{"output": "Y", "state": {}, "values": {
                "delay_s": record["arcs"][0]["tables"]["cell_rise"],
                "transition_s": record["arcs"][0]["tables"]["rise_transition"]}}]}


def needs(group):
    return hinge.line_needs(group.checks(), group.slews, group.loads, ERROR)


# Line need

def test_bilinear_tables_need_no_interior_line():
    group = written(lambda slew, load: 5 * PS + 2 * PS * slew / 1e-9 * load / 1e-12)
    lines = needs(group)
    assert len(lines) == (len(SLEWS) - 2) + (len(LOADS) - 2)
    assert not any(line.needed() for line in lines)
    assert all(line.usage.share < 1e-6 for line in lines)
    pruning = hinge.prune(group.checks(), group.slews, group.loads, ERROR, lines)
    assert (pruning.slews, pruning.loads) == ([SLEWS[0], SLEWS[-1]], [LOADS[0], LOADS[-1]])
    assert pruning.points == 4 and pruning.at_once.share < 1e-6


def test_kink_needs_its_own_line():
    lines = needs(written(kink))
    needed = [line for line in lines if line.needed()]
    assert [(line.axis, line.value) for line in needed] == [(0, 0.5e-9)]
    assert needed[0].usage.table == "shift of cell_rise"
    assert needed[0].usage.share == pytest.approx(2 * PS / (0.5 * PS))
    assert sum(not line.needed() for line in lines) == len(lines) - 1


@pytest.mark.parametrize("share, needed", [(1.001, True), (0.999, False)])
def test_bound_edge(share, needed):
    """A bump on the middle slew line of the shift, sized against shift_bound's 0.25 ps floor."""
    bump = share * characterise.SHIFT_FLOOR_S
    group = written(lambda slew, load: bump if slew == SLEWS[2] else 0.0)
    middle = next(line for line in needs(group) if line.axis == 0 and line.value == SLEWS[2])
    assert middle.usage.share == pytest.approx(share, rel=1e-6)
    assert middle.needed() is needed


@pytest.mark.parametrize("first, second", [(0.3 * PS, 0.2 * PS), (0.2 * PS, 0.3 * PS)])
def test_worst_point_of_a_line(first, second):
    """Two loads of one removed line miss by unequal amounts, and the larger is taken whichever comes first."""
    bumps = {LOADS[1]: first, LOADS[2]: second}
    group = written(lambda slew, load: bumps.get(load, 0.0) if slew == SLEWS[2] else 0.0)
    middle = next(line for line in needs(group) if line.axis == 0 and line.value == SLEWS[2])
    assert middle.usage.share == pytest.approx(max(first, second) / characterise.SHIFT_FLOOR_S, rel=1e-6)
    assert middle.usage.load == (LOADS[1] if first > second else LOADS[2])


@pytest.mark.parametrize("first, second", [(1.2, 1.0), (1.0, 1.2)])
def test_pruning_takes_the_least_used_line_first(first, second):
    """Either interior slew line may go alone but not both, and the one that uses less of the bound goes."""
    slews = SLEWS[:4]
    bumps = {slews[1]: first * characterise.SHIFT_FLOOR_S, slews[2]: second * characterise.SHIFT_FLOOR_S}
    group = written(lambda slew, load: bumps.get(slew, 0.0), slews=slews)
    lines = needs(group)
    assert not any(line.needed() for line in lines)
    pruning = hinge.prune(group.checks(), group.slews, group.loads, ERROR, lines)
    assert pruning.at_once.share == pytest.approx(max(first, second), rel=1e-6)
    assert pruning.slews == [slews[0], slews[1] if first > second else slews[2], slews[3]]
    assert pruning.loads == [LOADS[0], LOADS[-1]]
    assert pruning.final.share == pytest.approx(0.4, rel=1e-6)


def test_projection_to_the_middle():
    assert hinge.middle_factor((0.0, 4.0), 2.0) == 1.0
    assert hinge.middle_factor((0.0, 4.0), 1.0) == pytest.approx(4 / 3)
    assert hinge.middle_factor((0.0, 4.0), 0.0) == 1.0


# Cheapest setting

def row(options, steps, cpu, single=0.001, difference=0.1, failed=False):
    return {"options": options, "steps_per_window": steps, "single_error": single, "difference_usage": difference,
            "cpu_per_point_s": cpu, "failed": failed}


@pytest.mark.parametrize("own, tight", [(0.03, 0.02), (0.02, 0.03)])
def test_cheapest_admitted_setting(own, tight):
    rows = [row("", 400, 0.05), row("", 200, own), row("", 100, 0.001, single=0.004),
            row("chgtol=1e-20 trtol=0.1", 400, 0.06), row("chgtol=1e-20 trtol=0.1", 100, tight)]
    best = hinge.cheapest(rows)
    assert best["cpu_per_point_s"] == min(own, tight)
    assert best["options"] == ("" if own < tight else "chgtol=1e-20 trtol=0.1")


def test_cheaper_finer_step_is_admitted():
    """A finer step that happens to run faster than the family's fewest admitted steps is taken."""
    rows = [row("", 400, 0.05), row("", 300, 0.02), row("", 200, 0.03), row("", 100, 0.01, difference=1.2)]
    assert hinge.cheapest(rows)["steps_per_window"] == 300


def test_no_admitted_setting_fails():
    with pytest.raises(hinge.StudyError, match="admits no setting"):
        hinge.cheapest([row("", 200, 0.02, difference=1.5)])


# Records

def make_build(tmp_path, decks=None, step_rule=RULE, aged_decks=2):
    build = tmp_path / "build"
    for corner, shift in ((FRESH, lambda s, l: 0.0), (AGED, kink)):
        path = build / "tables" / corner / f"{CELL}.json"
        path.parent.mkdir(parents=True)
        record = table_record(corner, lambda s, l, shift=shift: plane(s, l) + shift(s, l), plane,
                              decks=aged_decks if corner == AGED else 2)
        path.write_text(json.dumps(record))
    ledger = decks if decks is not None else [
        {"deck": f"{CELL} A {FRESH}+{AGED} round {index} 0", "kit": KIT, "stage": f"round {index}",
         "cpu_s": 2.0 + index, "cached": False, "transients": 10, "instance_points": 20} for index in range(2)]
    grid = {"cell": CELL, "corner": AGED, "pin": "A", "state": 0, "edge": "rise", "kit": KIT, "slews": len(SLEWS),
            "loads": len(LOADS), "tables": 2, "members": 2, "kept_points": len(SLEWS) * len(LOADS),
            "check_points": 7, "rounds": 3, "fixed": False}
    (build / "budget").mkdir()
    (build / "budget" / f"run_eol10y_{KIT}.json").write_text(json.dumps(
        {"profile": "eol10y", "kit": KIT, "wall_s": 1.0, "workers": 2, "decks": ledger, "grids": [grid]}))
    sweep = [("", 300, 0.2), ("", 150, 0.1), ("", 100, 0.08), ("chgtol=1e-20 trtol=0.1", 150, 0.5)]
    lines = [f"[{KIT}.{CELL}.A.{FRESH}]", f"steps_per_window = {step_rule['steps_per_window']}",
             f"options = \"{step_rule['options']}\"", f"single_error = {step_rule['single_error']}", "load_s = 0.4"]
    for options, steps, cpu in sweep:
        lines += [f"[[{KIT}.{CELL}.A.{FRESH}.sweep]]", f"options = \"{options}\"", f"steps_per_window = {steps}",
                  f"single_error = {0.003 if steps == 100 else 0.001}", "difference_usage = 0.2",
                  f"cpu_per_point_s = {cpu}"]
    step = tmp_path / "step.toml"
    step.write_text("\n".join(lines) + "\n")
    return build, step


def test_study_of_a_build(tmp_path):
    build, step = make_build(tmp_path)
    grids, folders = hinge.study([build], step)
    grid = grids[0]
    assert hinge.is_hinge(grid) and folders[0]["grids"] == 1
    assert grid["cost"]["per_point_s"] == pytest.approx(5.0 / 40)
    assert grid["sweep"]["chosen"]["steps_per_window"] == 150
    assert grid["sweep"]["cheapest"] is grid["sweep"]["chosen"]
    assert [line.value for line in grid["lines"] if line.needed()] == [0.5e-9]
    text = hinge.report(grids, folders, "python3 -m jiage.studies.hinge", "0000000", ["none"])
    assert text.startswith("# Hinge grids") and "python3 -m jiage.studies.hinge" in text and "0000000" in text


def test_empty_build_fails(tmp_path):
    with pytest.raises(hinge.StudyError, match="holds no run record"):
        hinge.study([tmp_path], tmp_path / "step.toml")


def test_garbled_run_record_fails(tmp_path):
    build, step = make_build(tmp_path)
    (build / "budget" / f"run_eol10y_{KIT}.json").write_text("{\"profile\": ")
    with pytest.raises(hinge.StudyError, match="is not a run record"):
        hinge.study([build], step)


def test_missing_table_record_fails(tmp_path):
    build, step = make_build(tmp_path)
    (build / "tables" / FRESH / f"{CELL}.json").unlink()
    with pytest.raises(hinge.StudyError, match="is missing"):
        hinge.study([build], step)


def test_short_table_fails(tmp_path):
    build, step = make_build(tmp_path)
    path = build / "tables" / AGED / f"{CELL}.json"
    record = json.loads(path.read_text())
    record["arcs"][0]["tables"]["rise_transition"][2].pop()
    path.write_text(json.dumps(record))
    with pytest.raises(hinge.StudyError, match="is not 5 x 4 values"):
        hinge.study([build], step)


def test_deck_without_cpu_fails(tmp_path):
    build, step = make_build(tmp_path, decks=[
        {"deck": f"{CELL} A {FRESH}+{AGED} round {index} 0", "kit": KIT, "stage": "round", "cpu_s": 0.0 + index,
         "cached": True, "transients": 10, "instance_points": 20} for index in range(2)])
    with pytest.raises(hinge.StudyError, match="has no CPU"):
        hinge.study([build], step)


def test_records_of_two_runs_fail(tmp_path):
    build, step = make_build(tmp_path, aged_decks=3)
    with pytest.raises(hinge.StudyError, match="not of one run"):
        hinge.study([build], step)


def test_other_step_rule_fails(tmp_path):
    build, step = make_build(tmp_path, step_rule={**RULE, "steps_per_window": 300})
    with pytest.raises(hinge.StudyError, match="was written with"):
        hinge.study([build], step)
