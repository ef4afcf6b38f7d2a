# ----------------------------------------------------------------------
#  test_aging_shift.py   aging-shift check without ngspice
# ----------------------------------------------------------------------

import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import jiage.kit
from jiage import leftout
from jiage.kit import load_kit
from jiage.verify import aging_shift
from jiage.verify.aging_shift import (FAIL, FINE, PASS, AgingShiftError, Row, Table, aged_subcircuit, bend_cells,
                                      check_points, halton, interior_points, interpolate, probe_points, read_liberty,
                                      second_differences, spread_cells, summaries, worst, worst_step)

pytestmark = pytest.mark.usefixtures("inverters_built")

LIBERTY = Path(__file__).resolve().parent / "cases" / "liberty"
LEFTOUT = Path(__file__).resolve().parent / "cases" / "leftout"
KIT     = "sky130_fd_sc_hd"
CELL    = "sky130_fd_sc_hd__clkinv_8"
HOT     = "tt_100C_1v80_eol10y"

# Shift of every table in clkinv_aged.lib, in seconds
SHIFT_S = {"cell_rise": 4e-12, "cell_fall": -0.2e-12, "rise_transition": 3e-12, "fall_transition": 0.1e-12}


def row(direct_shift_ps, library_shift_ps, table="cell_rise", fine_shift_ps=None):
    fine = (100e-12, (100 + fine_shift_ps) * 1e-12) if fine_shift_ps is not None else (None, None)
    return Row(KIT, "corner", CELL, "A>Y", table, 1e-9, 1e-12,
               100e-12, (100 + direct_shift_ps) * 1e-12, 200e-12, (200 + library_shift_ps) * 1e-12, *fine)


# Interpolation and points

def test_direct_decks_keep_ngspice_meas():
    """The direct runs stay a path apart from the product's crossings: meas trig and targ, no written waveform."""
    text = (Path(aging_shift.__file__).parent / "direct.sp.j2").read_text()
    assert " trig v(" in text and " targ v(" in text and "wrdata" not in text


def test_bilinear_in_last_interval():
    table = Table([0.01, 0.1, 0.5], [0.001, 0.01, 0.05], [[1, 2, 4], [3, 5, 8], [6, 9, 15]])

    # t = 0.25 between 0.1 and 0.5, u = 0.75 between 0.01 and 0.05, corners 5, 8, 9 and 15
    assert interpolate(table, 0.2, 0.04) == pytest.approx(0.1875 * 5 + 0.5625 * 8 + 0.0625 * 9 + 0.1875 * 15)
    assert interpolate(table, 0.2, 0.04) == pytest.approx(8.8125)
    assert interpolate(table, 0.5, 0.05) == pytest.approx(15)


def test_check_points():
    points = check_points([1, 2, 4, 8, 16], [1, 3, 9, 27])
    assert points == [(12, 18), (12, 6), (1.5, 18), (6, 18)]


def test_probe_points_add_the_corner_cells():
    points = probe_points([1, 2, 4, 8, 16], [1, 3, 9, 27])
    assert points == [(12, 18), (12, 6), (1.5, 18), (6, 18), (1.5, 2), (12, 2)]


def test_halton():
    assert [halton(index, 2) for index in (1, 2, 3, 4)] == [0.5, 0.25, 0.75, 0.125]
    assert halton(1, 3) == pytest.approx(1 / 3)

    # 5 is 12 in base 3, so its radical inverse is 2/3 + 1/9
    assert halton(5, 3) == pytest.approx(7 / 9)


def test_spread_cells():
    cells = spread_cells(6, 5)
    assert len(cells) == 8 == len(set(cells))
    assert all(0 <= i < 6 and 0 <= j < 5 for i, j in cells)
    assert cells[:3] == [(3, 1), (1, 3), (4, 0)]

    # A table with fewer cells than asked for has each of them once
    assert sorted(spread_cells(2, 2)) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_second_differences_of_a_parabola():
    axis = [0.0, 1.0, 3.0, 7.0]
    values = np.array([[x * x, 3 * x * x] for x in axis])
    found = second_differences(axis, values)
    assert found[1:-1] == pytest.approx(np.array([[2.0, 6.0], [2.0, 6.0]]))
    assert not found[0].any() and not found[-1].any()


@pytest.mark.parametrize("slopes, first", [((0.5, 0.1), (0, 0)), ((0.1, 0.5), (3, 0))])
def test_bend_cells_take_the_sharper_bend_first(slopes, first):
    """Two hinges along load, at slew nodes 1 and 4, with slope jumps in ps/ns in either order. The shift stays
    under 2.5 ps, so every bound is the floor and ties go to the lower cell."""
    index_1 = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    index_2 = [0.0, 1.0, 2.0, 3.0]
    shift = np.array([[1e-12 * (slopes[0] * max(slew - 1, 0) + slopes[1] * max(slew - 4, 0)) for _ in index_2]
                      for slew in index_1])
    cells = bend_cells(index_1, index_2, shift, count=12)
    assert cells[0] == first
    assert {i for i, _ in cells[:6]} == {first[0], first[0] + 1}
    assert set(cells) == {(i, j) for i in (0, 1, 3, 4) for j in (0, 1, 2)}


def test_interior_points_lie_inside():
    index_1, index_2 = [0.01, 0.05, 0.2, 0.5, 1.0], [0.001, 0.005, 0.02, 0.05, 0.1]
    points = interior_points(index_1, index_2, np.zeros((5, 5)))
    assert len(points) == len(set(points)) >= 8
    assert all(index_1[0] < slew < index_1[-1] and index_2[0] < load < index_2[-1] for slew, load in points)
    assert set(points) - set(check_points(index_1, index_2))


def test_one_interval_table_fails():
    with pytest.raises(AgingShiftError, match="no interval"):
        probe_points([0.1], [0.01, 0.02])


# Bounds

@pytest.mark.parametrize("direct_ps, library_ps, passed, floor_only", [
    (10.0, 12.05, False, False),
    (10.0, 11.95, True,  False),
    (1.0,  1.55,  False, False),
    (1.0,  1.45,  True,  True),
])
def test_bound(direct_ps, library_ps, passed, floor_only):
    checked = row(direct_ps, library_ps)
    assert checked.passed is passed
    assert checked.floor_only is floor_only


def test_worst_in_either_order():
    small, large = row(10.0, 10.1), row(10.0, 10.3)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_step_in_either_order():
    small, large, unprobed = row(10.0, 10.0, fine_shift_ps=10.1), row(10.0, 10.0, fine_shift_ps=10.3), row(10.0, 10.9)
    assert worst_step([small, large, unprobed]) is large
    assert worst_step([unprobed, large, small]) is large
    assert large.step_usage == pytest.approx(0.3 * 4 / 3 / 2.0)
    with pytest.raises(AgingShiftError, match="fine step"):
        worst_step([unprobed])


@pytest.mark.parametrize("order", [1, -1])
def test_summaries_keep_each_table_worst(order):
    rows = [row(10.0, 10.1, fine_shift_ps=10.0), row(10.0, 10.6, fine_shift_ps=10.0),
            row(10.0, 11.0, "rise_transition", 10.0), row(10.0, 10.2, "rise_transition", 10.0)]
    by_table = {summary.table: summary for summary in summaries(rows[::order])}
    assert by_table["cell_rise"].worst.library_shift_s == pytest.approx(10.6e-12)
    assert by_table["rise_transition"].worst.library_shift_s == pytest.approx(11.0e-12)
    assert by_table["cell_rise"].points == by_table["rise_transition"].points == 2


def test_aged_subcircuit_renamed(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* aged copy\n.subckt inv A Y VDD VSS\nXP0 Y g VDD VDD pmos\nVage g A DC 0.02\n.ends inv\n")
    name, text = aged_subcircuit(netlist, "inv")
    assert name == "inv__aged"
    assert text.splitlines()[1] == ".subckt inv__aged A Y VDD VSS" and text.splitlines()[-1] == ".ends inv__aged"
    assert "Vage g A DC 0.02" in text


@pytest.mark.parametrize("text", [".subckt other A Y\n.ends\n", ".subckt inv A Y\n.ends\n.subckt inv2 A Y\n.ends\n",
                                  ""])
def test_aged_subcircuit_not_one_cell_fails(tmp_path, text):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(text)
    with pytest.raises(AgingShiftError, match="not the one subcircuit inv"):
        aged_subcircuit(netlist, "inv")
    with pytest.raises(AgingShiftError, match="cannot read"):
        aged_subcircuit(tmp_path / "missing.sp", "inv")


# Whole check with the direct runs mocked

@pytest.fixture(autouse=True)
def pending(monkeypatch):
    """A pending list that leaves no cell out, unless a test points at another."""
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "nothing")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(jiage.kit, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def place(aged_file, fresh_file="clkinv_fresh.lib", corner=HOT):
    kit = load_kit(KIT)
    aged = kit.corner(corner)
    for corner, name in ((aged, aged_file), (kit.corner(aged.fresh), fresh_file)):
        target = kit.liberty_out(corner)
        target.parent.mkdir(parents=True, exist_ok=True)
        if name:
            shutil.copyfile(LIBERTY / name, target)


SPENT = {"decks": 1, "decks_run": 1, "cpu_s": 1.0, "cpu_run_s": 1.0, "steps": 1000}


def direct_runs(factor=1.0, miss=None, step=None):
    """Direct results whose shift is factor times each table's own in SHIFT_S. The aged run also moves by
    miss[(table, slew, load)] at one point, and the aged run at the fine step by step[table] everywhere."""
    miss, step = miss or {}, step or {}

    def simulate(kit, corner, cells, plans):
        results = {}
        for plan in plans:
            for stimulus, slew, load in plan.requests:
                for variant, scale in (("fresh", 0.0), ("aged", factor)):
                    for fine in ("", FINE):
                        values = {}
                        for name, shift in SHIFT_S.items():
                            values[name] = 100e-12 + scale * shift
                            if variant == "aged":
                                values[name] += miss.get((name, slew, load), 0.0)
                            if variant == "aged" and fine:
                                values[name] += step.get(name, 0.0)
                        results[(plan.cell, variant + fine, stimulus, slew, load)] = values
        return results, {plan.cell: SPENT for plan in plans}
    return simulate


def check(monkeypatch, capsys, factor=1.0, miss=None, step=None):
    monkeypatch.setattr(aging_shift, "simulate", direct_runs(factor, miss, step))
    code = aging_shift.main(["--kit", KIT, "--corners", HOT])
    return code, capsys.readouterr().out.strip().splitlines()


def record(build):
    return json.loads((build / "verify" / "aging_shift.json").read_text())


def test_clean_build_passes(build, monkeypatch, capsys):
    place("clkinv_aged.lib")
    code, lines = check(monkeypatch, capsys)
    assert code == 0 and lines[-1] == PASS

    # A 3 x 3 grid has four cells, each checked at its centre
    assert [table["points"] for table in record(build)["tables"]] == [4, 4, 4, 4]
    assert sum(line.startswith("table ") for line in lines) == 4
    assert any(line.startswith("worst step error") for line in lines)
    assert record(build)["cpu"] == [{"kit": KIT, "corner": HOT, "cell": CELL, **SPENT}]


def test_halved_shift_fails(build, monkeypatch, capsys):
    place("clkinv_aged.lib")
    code, lines = check(monkeypatch, capsys, factor=0.5)
    assert code == 1 and lines[-1] == FAIL
    assert "cell_rise" in next(line for line in lines if line.startswith("worst "))


def grid5_points():
    """The points of the 5 x 5 case's cell_rise table, and one interior point that is no edge or probe point."""
    table = read_liberty(LIBERTY / "grid5_aged.lib")[CELL].arcs[0].tables["cell_rise"]
    twin = read_liberty(LIBERTY / "grid5_fresh.lib")[CELL].arcs[0].tables["cell_rise"]
    points = aging_shift.table_points(table, twin)
    inside = [point for point in points if point not in probe_points(table.index_1, table.index_2)]
    return points, inside


def test_grid5_clean_passes(build, monkeypatch, capsys):
    place("grid5_aged.lib", "grid5_fresh.lib")
    code, lines = check(monkeypatch, capsys)
    assert code == 0 and lines[-1] == PASS
    points, inside = grid5_points()
    assert record(build)["tables"][0]["points"] == len(points) == len(inside) + 6


def test_interior_miss_fails(build, monkeypatch, capsys):
    """The shift misses by 2 ps at one interior point and nowhere else, so the four edge points alone would pass."""
    place("grid5_aged.lib", "grid5_fresh.lib")
    _, inside = grid5_points()
    slew, load = inside[len(inside) // 2]
    code, lines = check(monkeypatch, capsys, miss={("cell_rise", slew, load): 2e-12})
    assert code == 1 and lines[-1] == FAIL
    failed = [row for row in record(build)["rows"] if not row["passed"]]
    assert [(row["table"], row["slew_s"], row["load_f"]) for row in failed] == [("cell_rise", slew, load)]
    table = read_liberty(LIBERTY / "grid5_aged.lib")[CELL].arcs[0].tables["cell_rise"]
    assert (slew, load) not in check_points(table.index_1, table.index_2)
    assert any(line.startswith("table ") and "cell_rise: " in line and "worst 1" in line for line in lines)


@pytest.mark.parametrize("rise_ps, transition_ps, named", [(-2.0, -1.0, "cell_rise"), (-1.0, -2.0, "rise_transition")])
def test_unequal_misses_in_two_tables(build, monkeypatch, capsys, rise_ps, transition_ps, named):
    """Each miss takes the direct shift down, so both bounds stay at 20 % of it and the larger miss is the worst."""
    place("grid5_aged.lib", "grid5_fresh.lib")
    _, inside = grid5_points()
    point = inside[0]
    miss = {("cell_rise", *point): rise_ps * 1e-12, ("rise_transition", *point): transition_ps * 1e-12}
    code, lines = check(monkeypatch, capsys, miss=miss)
    assert code == 1 and lines[-1] == FAIL
    assert named in next(line for line in lines if line.startswith("worst ") and "step" not in line)

    # Each table prints its own worst, the miss over 20 % of the shift with the miss or the 0.5 ps floor
    usages = {table["table"]: table["usage"] for table in record(build)["tables"]}
    assert usages["cell_rise"] == pytest.approx(abs(rise_ps) / max(0.2 * (4.0 + rise_ps), 0.5), rel=1e-6)
    assert usages["rise_transition"] == pytest.approx(abs(transition_ps) / max(0.2 * (3.0 + transition_ps), 0.5),
                                                      rel=1e-6)
    for table, usage in usages.items():
        assert any(line.startswith("table ") and f"{table}: " in line and f"worst {usage:.0%}" in line
                   for line in lines)


@pytest.mark.parametrize("step_ps, code", [(0.0604, 1), (0.0596, 0)])
def test_step_error_past_a_tenth_fails(build, monkeypatch, capsys, step_ps, code):
    """cell_rise's shift of 4 ps has a bound of 0.8 ps, a tenth of which is 0.08 ps. The fine step is half the
    coarse one, so a move of 0.0604 ps at the fine step is a step error of 4/3 times that, 0.0805 ps."""
    place("clkinv_aged.lib")
    found, lines = check(monkeypatch, capsys, step={"cell_rise": step_ps * 1e-12})
    assert found == code and lines[-1] == (FAIL if code else PASS)
    assert any(line.startswith("step error of") for line in lines) is bool(code)


def test_missing_direct_result_fails(build, monkeypatch, capsys):
    place("clkinv_aged.lib")
    full = direct_runs()

    def simulate(kit, corner, cells, plans):
        results, cpu = full(kit, corner, cells, plans)
        del results[next(key for key in results if key[1] == "aged")]
        return results, cpu
    monkeypatch.setattr(aging_shift, "simulate", simulate)
    assert aging_shift.main(["--kit", KIT]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == FAIL and any("cannot check, no direct aged" in line for line in lines)


@pytest.mark.parametrize("aged_file, fresh_file, message", [
    ("clkinv_aged.lib",      None,               "cannot read"),
    ("garbled.lib",          "clkinv_fresh.lib", "cannot parse"),
    ("clkinv_aged_axes.lib", "clkinv_fresh.lib", "other axes"),
])
def test_unreadable_corner_fails(build, monkeypatch, capsys, aged_file, fresh_file, message):
    place(aged_file, fresh_file)
    code, lines = check(monkeypatch, capsys)
    assert code == 1 and lines[-1] == FAIL
    assert any(message in line for line in lines)


def test_unknown_kit_fails(capsys):
    assert aging_shift.main(["--kit", "nokit"]) == 1
    assert capsys.readouterr().out.strip().splitlines()[-1] == FAIL


# Decks read back, with ngspice's printout stood in for

NETLIST = ".subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y\n.ends\n"


# Table whose shift each measure of an inverter gives, for the input's rise (r) and fall (f)
MEASURED = {("delay", "r"): "cell_fall", ("delay", "f"): "cell_rise",
            ("trans", "r"): "fall_transition", ("trans", "f"): "rise_transition"}


def printed(deck, supply, change):
    """The measures of a deck as ngspice's log prints them: 100 ps fresh, 100 ps plus the planted shift aged, and
    each output settled where it should be. change replaces a measure's line by the text given, or drops it."""
    lines = []
    for name in re.findall(r"^meas tran (\S+) ", deck.text, re.MULTILINE):
        kind, edge, variant = re.fullmatch(r"(delay|trans|final)\d+([rf])_(fresh|aged)", name).groups()
        if kind == "final":
            value = 0.0 if edge == "r" else supply
        else:
            value = 100e-12 + (SHIFT_S[MEASURED[(kind, edge)]] if variant == "aged" else 0.0)
        line = change.get(name, f"{name:<16} =  {value:.6e}")
        if line is not None:
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, message", [
    ({},                                                   None),
    ({"trans0f_aged": None},                               "printed no trans0f_aged"),
    ({"delay1r_fresh": "delay1r_fresh    =  nan"},         "printed no delay1r_fresh"),
    ({"delay1r_fresh": "delay1r_fresh    =  1e999"},       "delay1r_fresh is 1e999"),
    ({"trans0r_fresh": "meas tran trans0r_fresh trig v(Y_fresh) val=1.28 fall=1 failed!"},
     "measure trans0r_fresh failed"),
    ({"final0r_aged": "final0r_aged     =  5.000000e-01"}, "the aged output has not settled"),
])
def test_deck_results_read_back(build, monkeypatch, capsys, change, message):
    """The decks are rendered, and their logs read by spice.parse as a real run's would be."""
    place("clkinv_aged.lib")
    kit = load_kit(KIT)
    for corner in kit.corners:
        path = kit.netlist_path(corner, CELL)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(NETLIST)
    supply = next(corner for corner in kit.corners if corner.aged).supply_v
    decks = []

    def run_all(batch, **options):
        decks.extend(batch)
        return [aging_shift.spice.parse(printed(deck, supply, change), deck) for deck in batch]
    monkeypatch.setattr(aging_shift.spice, "run_all", run_all)
    code = aging_shift.main(["--kit", KIT, "--corners", HOT])
    lines = capsys.readouterr().out.strip().splitlines()
    assert code == (1 if message else 0) and lines[-1] == (FAIL if message else PASS)
    if message:
        assert any(message in line for line in lines)
    else:
        assert all(f"{CELL}__aged" in deck.text and "Xaged" in deck.text and "Xfresh" in deck.text for deck in decks)

        # One deck a point, each of the 3 x 3 grid's four cells a probe with its fine runs
        assert len(decks) == 4
        assert all(deck.text.count("\ntran ") == 4 and "delay1f_aged" in deck.text for deck in decks)


# Cells that the pending list leaves out

IHP_AGED = ("sg13g2_stdcell", "slow_1p08V_125C_eol10y", ["sg13g2_inv_8"])
SKY_HOT  = (KIT, HOT, [CELL])
SKY_AGED = (KIT, "ss_100C_1v60_eol10y", [CELL])


def chosen(name, monkeypatch, cells=None, corners=None):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / name)
    jobs, skipped = aging_shift.selected(None, cells, corners)
    return ([(kit.name, corner.name, cells) for kit, corner, cells in jobs],
            [(kit.name, corner.name, cell, leaving.source) for kit, corner, cell, leaving in skipped])


def test_listed_corner_not_checked(monkeypatch):
    jobs, skipped = chosen("sky130_aged", monkeypatch)
    assert jobs == [IHP_AGED, SKY_HOT]
    assert skipped == [(KIT, "ss_100C_1v60_eol10y", CELL, f"sky130hd_nbti:liberty:{CELL}/ss_100C_1v60_eol10y/present")]


def test_listed_fresh_corner_keeps_aged_check(monkeypatch):
    """A row at a fresh corner that is no aged corner's twin leaves the aged check alone."""
    jobs, skipped = chosen("whole_corner", monkeypatch)
    assert jobs == [IHP_AGED, SKY_HOT, SKY_AGED] and skipped == []


def test_listed_twin_not_checked(monkeypatch):
    jobs, skipped = chosen("sky130_twin", monkeypatch)
    assert jobs == [IHP_AGED, SKY_HOT]
    assert skipped == [(KIT, "ss_100C_1v60_eol10y", CELL, f"sky130hd_nbti:liberty:{CELL}/ss_100C_1v60/present, "
                        "at its fresh twin ss_100C_1v60")]


def test_named_cells_override_the_list_only_at_named_corners(build, monkeypatch, capsys):
    skipped = (KIT, "ss_100C_1v60_eol10y", CELL, f"sky130hd_nbti:liberty:{CELL}/ss_100C_1v60/present, at its fresh "
                                                 "twin ss_100C_1v60")
    assert chosen("sky130_twin", monkeypatch, [CELL]) == ([SKY_HOT], [skipped])
    assert chosen("sky130_twin", monkeypatch, [CELL], ["ss_100C_1v60_eol10y"]) == ([SKY_AGED], [])
    place("clkinv_aged.lib", corner="ss_100C_1v60_eol10y")
    monkeypatch.setattr(aging_shift, "simulate", direct_runs(1.0))
    assert aging_shift.main(["--kit", KIT, "--cells", CELL, "--corners", "ss_100C_1v60_eol10y"]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == PASS and not any("leaves it out" in line for line in lines)


def test_nothing_left_to_check_fails(build, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "every_aged")
    assert aging_shift.main([]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines == [
        "sg13g2_stdcell slow_1p08V_125C_eol10y sg13g2_inv_8 not checked, the pending list leaves it out "
        "(sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present, at its fresh twin slow_1p08V_125C)",
        f"{KIT} tt_100C_1v80_eol10y {CELL} not checked, the pending list leaves it out "
        "(sky130hd_nbti:liberty:tt_100C_1v80_eol10y/present)",
        f"{KIT} ss_100C_1v60_eol10y {CELL} not checked, the pending list leaves it out "
        "(sky130hd_nbti:liberty:ss_100C_1v60_eol10y/present)",
        "aging shift cannot run, AgingShiftError: no aged corner and cell to check",
        FAIL]


def test_unreadable_list_fails(monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "unknown_cell")
    assert aging_shift.main(["--kit", KIT]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert "tests/cases/leftout/unknown_cell line 3" in lines[0] and lines[-1] == FAIL


# Time step

def test_fast_edge_after_slow_ramp_gets_its_own_step():
    """A 58 ps output edge after a 5.6 ns input ramp: a 4000th of the run would be 6.4 ps, nine steps an edge."""
    twin = read_liberty(LIBERTY / "clkinv_fresh.lib")[CELL].arcs[0]
    transition = 58e-12
    twin.tables["rise_transition"] = Table([1e-12, 10e-9], [0.5e-15, 1e-12], [[transition] * 2] * 2)
    twin.tables["cell_rise"] = Table([1e-12, 10e-9], [0.5e-15, 1e-12], [[0.3e-9] * 2] * 2)
    slow = aging_shift.edge_run(twin, "rise", 3.39e-9, 0.99e-15, "fall", 1.8)
    fast = aging_shift.edge_run(twin, "rise", 0.01e-9, 0.99e-15, "fall", 1.8)
    step = float(slow["step"])

    # The step is the edge's, whatever the ramp, and the crossing error h^2 / (8 tau) stays within its share
    assert step == float(fast["step"]) and step <= transition / aging_shift.EDGE_STEPS
    tau = transition / np.log(4)
    assert step ** 2 / (8 * tau) <= aging_shift.CROSSING_S * (1 + 1e-4)
    assert float(slow["stop"]) > 3.39e-9 / 0.6 and slow["steps"] > 3.39e-9 / 0.6 / step

    # The fine run is FINE_FACTOR times finer
    fine = aging_shift.edge_run(twin, "rise", 3.39e-9, 0.99e-15, "fall", 1.8, fine=True)
    assert float(fine["step"]) == pytest.approx(step / aging_shift.FINE_FACTOR, rel=1e-5)


def test_long_edge_step_held_by_the_crossing_error():
    """On a 1 ns edge a 20th of the transition, 50 ps, would misplace a crossing by h^2 / (8 tau), 0.43 ps."""
    step = aging_shift.edge_step(1e-9)
    assert step < 1e-9 / aging_shift.EDGE_STEPS
    assert step ** 2 / (8 * 1e-9 / np.log(4)) == pytest.approx(aging_shift.CROSSING_S, rel=1e-9)


# Runs a point needs

def two_state_cell():
    """An inverting A>Y arc in two side states, B=1 and B=0, whose rise tables lie on a 3 x 3 grid and whose fall
    tables on a 4 x 4 grid that shares no interval middle with it. Every value differs."""
    rise = ([0.01, 0.1, 1.0], [0.001, 0.01, 0.1])
    fall = ([0.02, 0.2, 0.5, 2.0], [0.002, 0.02, 0.05, 0.2])

    def tables(offset):
        found = {}
        for name in aging_shift.TABLES:
            index_1, index_2 = rise if aging_shift.table_edge(name) == "rise" else fall
            found[name] = Table(index_1, index_2, [[offset + 0.1 * slew + 2.0 * load + 0.001 * k
                                                    for k, load in enumerate(index_2)] for slew in index_1])
        return found

    def cell(offset):
        arcs = [aging_shift.Arc("A", "Y", "negative_unate", "combinational", when, tables(offset + extra))
                for when, extra in (("B", 0.0), ("!B", 0.0005))]
        return aging_shift.Cell("two_state", ["A", "B"], ["Y"], arcs)
    return cell(0.004), cell(0.0)


def test_each_point_runs_the_output_edges_its_tables_need():
    """A point that only the rise tables check runs the output's rise alone, from the input's fall, in one transient;
    the 3 x 3 and 4 x 4 grids share no point, so no point runs both edges. Each point of the largest-state check
    runs both states."""
    aged, fresh = two_state_cell()
    plan = aging_shift.plan_cell("two_state", aged, fresh)
    stimuli = [aging_shift.Stimulus("A", "Y", "negative_unate", (("B", level),)) for level in (1, 0)]
    edges = {"rise": set(), "fall": set()}
    for check in plan.checks:
        edges[aging_shift.table_edge(check.table)].add((check.slew, check.load))
    rise_points, fall_points = edges["rise"], edges["fall"]
    assert rise_points and fall_points and not rise_points & fall_points
    assert plan.edges == ({(stimulus, *point): {"rise"} for point in rise_points for stimulus in stimuli}
                          | {(stimulus, *point): {"fall"} for point in fall_points for stimulus in stimuli})
    assert plan.probes and all((slew, load) in (rise_points if edge == "rise" else fall_points)
                               for _, edge, slew, load in plan.probes)
    assert {check.label for check in plan.checks} == {"A>Y [B]", "A>Y [!B]", "A>Y [largest of 2 states]"}

    slew, load = sorted(rise_points)[0]
    runs = aging_shift.point_runs(0, stimuli[0], fresh.arcs[0], slew, load, 1.8, {"rise": 0})
    assert [(run["input"], run["output"]) for run in runs["edges"]] == [("fall", "rise")]
    with pytest.raises(AgingShiftError, match="no output edge"):
        aging_shift.point_runs(0, stimuli[0], fresh.arcs[0], slew, load, 1.8, {})


def test_run_shared_by_two_refined_tables_is_halved_once():
    """The B=1 arc and the largest-state check read cell_rise at the same runs, and both pass a tenth of the bound
    in one round: the shared runs go to half the step, not a quarter."""
    aged, fresh = two_state_cell()
    plan = aging_shift.plan_cell("two_state", aged, fresh)
    rows = [Row(KIT, "corner", "two_state", check.label, "cell_rise", check.slew, check.load, 100e-12, 101e-12,
                200e-12, 201e-12, 100e-12, 101.06e-12)
            for check in plan.checks if check.table == "cell_rise"]
    assert {row.arc for row in rows} == {"A>Y [B]", "A>Y [!B]", "A>Y [largest of 2 states]"}
    assert all(row.step_usage == pytest.approx(0.16) for row in rows)
    notes = aging_shift.finer_steps([plan], rows)
    assert len(notes) == 3 and all("1/2 of the step" in note for note in notes)
    assert plan.refine and set(plan.levels) == plan.refine and set(plan.levels.values()) == {1}
    assert {edge for _, edge, _, _ in plan.refine} == {"rise"}


def test_arc_without_when_beside_side_inputs_fails():
    aged, fresh = two_state_cell()
    for cell in (aged, fresh):
        cell.arcs[1].when = None
    with pytest.raises(AgingShiftError, match="has side inputs but no when"):
        aging_shift.plan_cell("two_state", aged, fresh)


# Largest state

def trading_cell(aged_offset, order=(0, 1)):
    """Two side states of A>Y whose delays cross in the last slew interval: B=1 rises with slew on a 2 x 2 grid
    and B=0 falls on a 3 x 2 grid. The aged corner adds aged_offset to B=1 alone. Order lists the states in the
    Liberty's order. Every corner value differs."""
    def state(level, offset):
        loads = [0.01, 0.1]
        if level:
            slews = [0.1, 1.0]
            values = [[0.100 + offset, 0.110 + offset], [0.300 + offset, 0.320 + offset]]
        else:
            slews = [0.1, 0.3, 1.0]
            values = [[0.305 - 0.1 * (slew - 0.1) / 0.9 + 0.01 * k for k in range(2)] for slew in slews]
        return aging_shift.Arc("A", "Y", "negative_unate", "combinational", "B" if level else "!B",
                               {name: Table(slews, loads, values) for name in aging_shift.TABLES})

    def cell(offset):
        arcs = [state(1, offset), state(0, 0.0)]
        return aging_shift.Cell("trading", ["A", "B"], ["Y"], [arcs[index] for index in order])
    return cell(aged_offset), cell(0.0)


# B=1 and B=0 at slew 0.65 and load 0.055 by hand: B=1 at t = 0.55 / 0.9 and u = 0.5, B=0 on its line
B1_FRESH = (1 - 0.55 / 0.9) * 0.105 + 0.55 / 0.9 * 0.310
B0       = 0.305 - 0.1 * 0.55 / 0.9 + 0.005


def test_largest_table_reads_each_state_on_the_union_index():
    """B=0's slew line at 0.3 joins the union, and each value is the larger state's bilinear read, whichever state
    comes first."""
    for order in ((0, 1), (1, 0)):
        aged, _ = trading_cell(0.0, order)
        table = aging_shift.largest_table(aged.arcs, "cell_rise")
        assert table.index_1 == [0.1, 0.3, 1.0] and table.index_2 == [0.01, 0.1]
        assert table.values[1] == pytest.approx([0.305 - 0.1 * 0.2 / 0.9, 0.315 - 0.1 * 0.2 / 0.9])
        assert table.values[2] == pytest.approx([0.300, 0.320])


def direct_from_tables(aged, fresh, plan, aged_move=0.0):
    """Direct results, at both steps, that equal each state's own tables at every requested point, the aged B=1
    moved by aged_move."""
    results = {}
    for (stimulus, slew, load) in plan.requests:
        when = "B" if dict(stimulus.state)["B"] else "!B"
        for variant, cell in (("fresh", fresh), ("aged", aged)):
            arc = next(arc for arc in cell.arcs if arc.when == when)
            move = aged_move if variant == "aged" and when == "B" else 0.0
            for step in ("", FINE):
                results[("trading", variant + step, stimulus, slew, load)] = {
                    name: interpolate(table, slew, load) + move for name, table in arc.tables.items()}
    return results


def largest_row(rows):
    return next(row for row in rows if row.arc == "A>Y [largest of 2 states]" and row.table == "cell_rise"
                and row.slew_s == pytest.approx(0.65) and row.load_f == pytest.approx(0.055))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_state_shift_where_the_states_trade_places(order):
    """With B=1 aged by 0.040 the largest aged state at slew 0.65 and load 0.055 is B=1 and the largest fresh state
    B=0, whichever state the Liberty lists first, and the library reads the largest aged state less the largest
    fresh one, not either state's own shift."""
    aged, fresh = trading_cell(0.040, order)
    plan = aging_shift.plan_cell("trading", aged, fresh)
    kit = load_kit(KIT)
    rows = aging_shift.rows_for(kit, kit.corner(HOT), plan, direct_from_tables(aged, fresh, plan))
    row = largest_row(rows)
    assert B1_FRESH < B0 < B1_FRESH + 0.040
    assert row.library_fresh_s == pytest.approx(B0) and row.library_aged_s == pytest.approx(B1_FRESH + 0.040)
    assert row.library_shift_s == pytest.approx(B1_FRESH + 0.040 - B0)
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_largest_state_shift_just_past_the_bound_fails(share, passed):
    """The direct aged B=1 runs move by share of the bound of the largest-state shift where B=1 is the largest aged
    state, so that shift's error is just inside or just past its bound of 20 % of the direct shift."""
    aged, fresh = trading_cell(0.040)
    plan = aging_shift.plan_cell("trading", aged, fresh)
    kit = load_kit(KIT)
    shift = B1_FRESH + 0.040 - B0
    move = aging_shift.RELATIVE_BOUND * share * shift / (1 - aging_shift.RELATIVE_BOUND * share)
    row = largest_row(aging_shift.rows_for(kit, kit.corner(HOT), plan, direct_from_tables(aged, fresh, plan, move)))
    assert row.usage == pytest.approx(share)
    assert row.passed is passed


# Deck cache, with ngspice stood in for

GRID_SLEWS = (0.01, 0.03, 0.06, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0)
GRID_LOADS = (0.001, 0.003, 0.006, 0.01, 0.02, 0.035, 0.05, 0.075, 0.1)


def grid9(path, corner, shift_ns, bump=None):
    """A 9 x 9 inverter Liberty whose tables are linear in slew and load, plus shift_ns, and bump[table] added at
    one node."""
    index_1, index_2 = ", ".join(map(str, GRID_SLEWS)), ", ".join(map(str, GRID_LOADS))
    lines = [f"library (sky130_fd_sc_hd__{corner}) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1,pf);",
             "  lu_table_template (delay_9x9) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{index_1}");',
             f'    index_2 ("{index_2}");', "  }", f"  cell ({CELL}) {{", "    pin (A) { direction : input; }",
             "    pin (Y) {", "      direction : output;", '      function : "!A";', "      timing () {",
             '        related_pin : "A";', "        timing_sense : negative_unate;"]
    for table in aging_shift.TABLES:
        rows = []
        for i, slew in enumerate(GRID_SLEWS):
            row = [0.02 + 0.1 * slew + 2.0 * load + shift_ns + (bump or {}).get(table, {}).get((i, j), 0.0)
                   for j, load in enumerate(GRID_LOADS)]
            rows.append('"' + ", ".join(f"{value:.6f}" for value in row) + '"')
        lines += [f"        {table} (delay_9x9) {{", "          values (" + ", ".join(rows) + ");", "        }"]
    lines += ["      }", "    }", "  }", "}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def fake_ngspice(calls):
    """Stands in for subprocess.run of ngspice: prints each measure of deck.sp, 100 ps, or the settled rail."""
    def run(command, cwd, stdout, **options):
        text = (Path(cwd) / "deck.sp").read_text()
        supply = float(re.search(r"^Vdd vdd 0 (\S+)", text, re.MULTILINE)[1])
        calls.append(text)
        output = None
        for line in text.splitlines():
            if line.startswith("* input "):
                output = re.search(r"output (rise|fall)", line)[1]
            found = re.match(r"meas tran ((delay|trans|final)\S+) ", line)
            if found:
                value = (supply if output == "rise" else 0.0) if found[2] == "final" else 100e-12
                stdout.write(f"{found[1]:<16} =  {value:.6e}\n")
        return subprocess.CompletedProcess(command, 0)
    return run


def test_second_run_reads_the_cache(build_folder, monkeypatch, capsys):
    """An unchanged build runs no deck again, and a changed aged table runs only the points that it moves."""
    kit = load_kit(KIT)
    aged = kit.corner(HOT)
    for corner in (aged, kit.corner(aged.fresh)):
        path = kit.netlist_path(corner, CELL)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(NETLIST)
    grid9(kit.liberty_out(kit.corner(aged.fresh)), aged.fresh, 0.0)
    grid9(kit.liberty_out(aged), HOT, 0.004)
    monkeypatch.setenv("JIAGE_JOBS", "1")
    calls = []
    monkeypatch.setattr(aging_shift.spice.subprocess, "run", fake_ngspice(calls))

    def points():
        library = read_liberty(kit.liberty_out(aged))
        fresh = read_liberty(kit.liberty_out(kit.corner(aged.fresh)))
        return {(slew, load) for _, slew, load in aging_shift.plan_cell(CELL, library[CELL], fresh[CELL]).requests}

    aging_shift.main(["--kit", KIT, "--corners", HOT])
    first = points()
    assert len(calls) == len(first) >= 16
    assert record(build_folder)["cpu"][0]["decks_run"] == len(first)

    # Unchanged
    aging_shift.main(["--kit", KIT, "--corners", HOT])
    assert len(calls) == len(first) and record(build_folder)["cpu"][0]["decks_run"] == 0

    # A bend in the aged cell_rise moves the bend points of that table alone
    grid9(kit.liberty_out(aged), HOT, 0.004, bump={"cell_rise": {(6, 6): 0.003}})
    aging_shift.main(["--kit", KIT, "--corners", HOT])
    moved = points() - first
    assert moved and len(calls) == len(first) + len(moved)
    assert record(build_folder)["cpu"][0]["decks_run"] == len(moved)
    capsys.readouterr()


def test_step_error_refined_at_a_finer_step(build, monkeypatch, capsys):
    """cell_rise's fine runs move by 0.0604 ps at the first step, a step error past a tenth of its 0.8 ps bound, and
    by a quarter of that at half the step. Only cell_rise's points are run again, at its output edge alone, and the
    check passes."""
    place("clkinv_aged.lib")
    calls = []

    def simulate(kit, corner, cells, plans):
        results = {}
        for plan in plans:
            calls.append({key: frozenset(plan.edges[key]) for key in plan.requests})
            for stimulus, slew, load in plan.requests:
                key = (stimulus, slew, load)
                level = plan.levels.get((stimulus, "rise", slew, load), 0)
                step = {"cell_rise": 0.0604e-12 / 4 ** level}
                found, _ = direct_runs(step=step)(kit, corner, cells, [dataclasses.replace(plan, requests={
                    key: plan.requests[key]})])
                results.update(found)
        return results, {plan.cell: SPENT for plan in plans}

    monkeypatch.setattr(aging_shift, "simulate", simulate)
    code = aging_shift.main(["--kit", KIT, "--corners", HOT])
    lines = capsys.readouterr().out.strip().splitlines()
    assert code == 0 and lines[-1] == PASS
    assert any("cell_rise has a step error of 10.1%" in line and "1/2 of the step" in line for line in lines)

    # The 3 x 3 grid's four points, all of them cell_rise's, run again once at the output's rise alone
    assert len(calls) == 2 and set(calls[1]) == set(calls[0]) and len(calls[0]) == 4
    assert all(edges == {"rise", "fall"} for edges in calls[0].values())
    assert all(edges == {"rise"} for edges in calls[1].values())
    assert record(build)["cpu"][0]["decks"] == 2 * SPENT["decks"]
