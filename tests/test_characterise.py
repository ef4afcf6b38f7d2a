# ----------------------------------------------------------------------
#  test_characterise.py   grid refinement, twin decks and deck sizing
# ----------------------------------------------------------------------

import shutil

import pytest

from jiage import characterise, cli, logic, netlist, spice
from jiage.kit import CellView, KitError, Pin, load_kit
from jiage.logic import Arc
from jiage.netlist import read_subcircuit

SLEWS = [1e-11, 3e-11, 9e-11, 27e-11]
LOADS = [1e-15, 4e-15, 16e-15, 64e-15]
CASES = "tests/cases"


def linear(slew, load):
    return 100e-12 + 0.5 * slew + 2e3 * load


def group_with(functions, step_error=0.0):
    """A one-arc group whose members' delays come from the given functions of slew and load."""
    arc = Arc("A", "Y", "negative_unate", {})
    view = CellView("inv", [Pin("A", "input"), Pin("Y", "output", "(!A)")], 1.0, SLEWS, LOADS, SLEWS)
    group = characterise.Group(None, "inv", view, [None] * len(functions), [arc], list(SLEWS), list(LOADS),
                               {"A": characterise.StepRule(400, step_error)})
    group.functions = functions
    return group


EDGE = ("A", 0, "fall")


def simulate(group):
    """Fill every point the output fall grid still wants from the group's functions, as a round of decks would."""
    for point in characterise.wanted(group, *EDGE):
        for member, function in enumerate(group.functions):
            result = {"delay_s": function(point.slew, point.load), "transition_s": 20e-12}
            group.results[characterise.table_key(member, "A", point)] = result
        group.grids[EDGE].simulated.add((point.slew, point.load))


def refine_once(group):
    simulate(group)
    before = (list(group.grids[EDGE].slews), list(group.grids[EDGE].loads))
    characterise.refine_grid(group, *EDGE)
    grid = group.grids[EDGE]
    return sorted(set(grid.slews) - set(before[0])), sorted(set(grid.loads) - set(before[1]))


def centre(slew_index, load_index):
    return ((SLEWS[slew_index] + SLEWS[slew_index + 1]) / 2, (LOADS[load_index] + LOADS[load_index + 1]) / 2)


def bump_at(place, share):
    def function(slew, load):
        value = linear(slew, load)
        return value * (1 + share) if (slew, load) == place else value
    return function


# Refinement

def test_linear_table_needs_nothing():
    group = group_with([linear])
    assert refine_once(group) == ([], [])
    assert group.grids[EDGE].refined and len(group.grids[EDGE].passed) == 9


@pytest.mark.parametrize("share, split", [(0.0530, True), (0.0520, False)])
def test_centre_just_past_bound(share, split):
    """The bound is 5 % of the measured value, so a bump of share s reads s / (1 + s) off."""
    group = group_with([bump_at(centre(1, 2), share)])
    added = refine_once(group)
    assert bool(added[0] or added[1]) is split


@pytest.mark.parametrize("share, split", [(0.0475, True), (0.0467, False)])
def test_step_error_narrows_bound(share, split):
    """With a measured step error of 0.25 %, a check point must read within 4.5 %."""
    group = group_with([bump_at(centre(1, 2), share)], step_error=0.0025)
    added = refine_once(group)
    assert bool(added[0] or added[1]) is split


@pytest.mark.parametrize("bump_s, split", [(2.1e-12, True), (1.9e-12, False)])
def test_floor_of_two_picoseconds(bump_s, split):
    """A small delay is held to 2 ps, not to 5 % of itself."""
    def small(slew, load):
        value = 1e-12 + 1e-3 * slew
        return value + bump_s if (slew, load) == centre(0, 0) else value
    added = refine_once(group_with([small]))
    assert bool(added[0] or added[1]) is split


@pytest.mark.parametrize("order", [0, 1])
def test_twins_share_grid(order):
    """A point needed by either twin alone is added to the one grid both use."""
    functions = [linear, bump_at(centre(2, 2), 0.08)]
    if order:
        functions.reverse()
    slews, loads = refine_once(group_with(functions))
    assert centre(2, 2)[0] in slews or centre(2, 2)[1] in loads


def test_shift_refined_where_tables_pass():
    """Each table reads within 5 %, but the aged-minus-fresh shift at the centre does not."""
    slews, loads = refine_once(group_with([linear, bump_at(centre(2, 2), 0.03)]))
    assert slews or loads


def curved_along(axis):
    def function(slew, load):
        variable = slew / SLEWS[-1] if axis == 0 else load / LOADS[-1]
        return linear(slew, load) + 400e-12 * variable ** 2
    return function


@pytest.mark.parametrize("axis", [0, 1])
def test_split_along_the_curved_axis(axis):
    """A table curved along one axis only gets points on that axis only, whichever axis it is."""
    slews, loads = refine_once(group_with([curved_along(axis)]))
    assert (bool(slews), bool(loads)) == ((True, False) if axis == 0 else (False, True))


def test_passed_cells_are_not_checked_again():
    group = group_with([curved_along(0)])
    refine_once(group)
    grid = group.grids[EDGE]
    opened = characterise.open_cells(grid)
    assert opened and all(cell[0] >= SLEWS[1] for cell in opened)
    assert all(not (done[0] <= cell[0] and cell[1] <= done[1] and done[2] <= cell[2] and cell[3] <= done[3])
               for cell in opened for done in grid.passed)


def test_refinement_converges_within_rounds():
    group = group_with([curved_along(0)])
    while not group.grids[EDGE].refined:
        refine_once(group)
    grid = group.grids[EDGE]
    assert not grid.misses and grid.rounds < characterise.REFINE_ROUNDS
    assert grid.check_points > 0


def test_missing_check_point_fails():
    group = group_with([linear])
    simulate(group)
    del group.results[characterise.table_key(0, "A", characterise.Point(0, "Y", "fall", *centre(0, 0)))]
    with pytest.raises(spice.SpiceError, match="A state 0 fall: no result at the check point"):
        characterise.refine_grid(group, *EDGE)


def test_each_side_state_refined_on_its_own_grid():
    """Of two side states of one pin, only the one curved along slew gets slew lines; the other keeps the seed
    grid and passes in the first round."""
    arcs = [Arc("A", "Y", "negative_unate", {"B": 0}), Arc("A", "Y", "negative_unate", {"B": 1})]
    view = CellView("nor", [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "(!(A|B))")], 1.0, SLEWS,
                    LOADS, SLEWS)
    group = characterise.Group(None, "nor", view, [None], arcs, list(SLEWS), list(LOADS),
                               {"A": characterise.StepRule(400, 0.0)})
    assert group.grid_keys() == [("A", 0, "rise"), ("A", 0, "fall"), ("A", 1, "rise"), ("A", 1, "fall")]
    functions = [linear, curved_along(0)]
    for state, function in enumerate(functions):
        for point in characterise.wanted(group, "A", state, "fall"):
            assert point.state == state
            group.results[characterise.table_key(0, "A", point)] = {"delay_s": function(point.slew, point.load),
                                                                    "transition_s": 20e-12}
        characterise.refine_grid(group, "A", state, "fall")
    flat, curved = group.grids[("A", 0, "fall")], group.grids[("A", 1, "fall")]
    assert flat.refined and flat.slews == SLEWS and len(flat.passed) == len(flat.usages) == 9
    assert not curved.refined and len(curved.slews) > len(SLEWS) and curved.loads == LOADS


def two_state_group(members=2, swapped=False):
    """A NOR-like pin A with side states B=0 and B=1, each grid refined: B=0 on the seed grid, B=1 with one more
    slew line, its delay larger at low slew and smaller at high slew than B=0's. Swapped gives B=0 the other
    state's delay and grid."""
    arcs = [Arc("A", "Y", "negative_unate", {"B": 0}), Arc("A", "Y", "negative_unate", {"B": 1})]
    view = CellView("nor", [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "(!(A|B))")], 1.0, SLEWS,
                    LOADS, SLEWS)
    group = characterise.Group(None, "nor", view, [None] * members, arcs, list(SLEWS), list(LOADS),
                               {"A": characterise.StepRule(400, 0.0)})
    functions = [lambda s, l, m: linear(s, l) + m * 1e-12, lambda s, l, m: 300e-12 - 0.5 * s + 2e3 * l + m * 2e-12]
    if swapped:
        functions.reverse()
    for state, function in enumerate(functions):
        for edge in characterise.EDGES:
            grid = group.grids[("A", state, edge)]
            if state != swapped:
                grid.slews = sorted(grid.slews + [6e-11])
            cells = [(*slews, *loads) for slews in characterise.intervals(grid.slews)
                     for loads in characterise.intervals(grid.loads)]
            grid.passed, grid.usages, grid.refined = cells, [0.5] * len(cells), True
            for slew, load in grid.points:
                for member in range(members):
                    group.results[(member, "A", state, "Y", edge, slew, load)] = {
                        "delay_s": function(slew, load, member), "transition_s": 20e-12 + member * 1e-12,
                        "supply_energy_j": 1e-15, "window_s": 1e-9, "input_charge_c": 1e-16}
    return group


def test_default_state_is_slowest_at_most_points():
    """The rising state is slower at four of the five union slew lines (10, 30, 60 and 90 ps; the states cross at
    200 ps), whichever place it is given."""
    assert characterise.default_state(two_state_group(), "A", "Y", 0) == 1
    assert characterise.default_state(two_state_group(swapped=True), "A", "Y", 0) == 0


def test_slowest_counts_read_off_grid_and_tie_to_the_first():
    """The second state's grid lacks the slew 2, where the first state's line is read against its interpolation;
    two equal states give every point to the first."""
    first = ([1.0, 2.0, 3.0], [1.0, 2.0], [[1.0, 1.0], [5.0, 5.0], [1.0, 1.0]])
    second = ([1.0, 3.0], [1.0, 2.0], [[2.0, 2.0], [2.0, 2.0]])
    assert characterise.slowest_counts([first, second]) == [2, 4]
    assert characterise.slowest_counts([second, first]) == [4, 2]
    assert characterise.slowest_counts([second, second]) == [4, 0]


def test_lookup_off_grid_and_in_the_last_interval():
    """A table whose corners all differ, read off the grid in both axes and in the last interval of each."""
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    rows = [[slew * 3 + load * 0.5 + slew * load * 0.01 for load in loads] for slew in slews]

    def by_hand(slew, load, i, j):
        t = (slew - slews[i]) / (slews[i + 1] - slews[i])
        u = (load - loads[j]) / (loads[j + 1] - loads[j])
        return ((1 - t) * (1 - u) * rows[i][j] + (1 - t) * u * rows[i][j + 1] + t * (1 - u) * rows[i + 1][j]
                + t * u * rows[i + 1][j + 1])

    assert characterise.lookup(slews, loads, rows, 1.5, 12.0) == pytest.approx(by_hand(1.5, 12.0, 0, 0))
    assert characterise.lookup(slews, loads, rows, 3.5, 35.0) == pytest.approx(by_hand(3.5, 35.0, 1, 1))
    assert characterise.lookup(slews, loads, rows, 4.0, 40.0) == pytest.approx(rows[2][2])


def test_record_marks_the_default_state(tmp_path):
    """The member's record holds each side state on its own grid, in state order, and the state that is slowest
    at the most points carries default_timing."""
    group = two_state_group()
    kit, netlist_path = load_kit("sg13g2_stdcell"), tmp_path / "nor.sp"
    netlist_path.write_text("* nor\n")
    group.members = [characterise.Member(kit.corner(name), netlist_path)
                     for name in ("slow_1p08V_125C", "slow_1p08V_125C_eol10y")]
    leakage = [{"state": {"A": a, "B": b}, "supply_power_w": 0.0, "power_w": 0.0} for a in (0, 1) for b in (0, 1)]
    record = cli.measured_cell(group, 1, {"A": [1e-15, 1e-15]}, leakage)
    assert [len(arc["grids"]["fall"]["slews_s"]) for arc in record["arcs"]] == [4, 5]
    assert [arc["state"] for arc in record["arcs"]] == [{"B": 0}, {"B": 1}]
    assert [arc["default_timing"] for arc in record["arcs"]] == [False, True]
    assert "defaults" not in record


def test_checkpoints_of_wide_interval():
    assert characterise.checkpoints(1.0, 3.0) == [2.0]
    assert characterise.checkpoints(1.0, 16.0) == [8.5, 4.0]


def test_bilinear_off_grid_in_both_axes():
    """Corners 1, 3, 4 and 14 all differ. At (0.3, 0.7) of the cell, 1 + 2 s + 3 l + 8 s l reads 5.38, and in the
    last interval of a two-cell grid the same holds."""
    def function(slew, load):
        return 1 + 2 * slew + 3 * load + 8 * slew * load
    assert characterise.bilinear(function, (0.0, 1.0, 0.0, 1.0), 0.3, 0.7) == pytest.approx(5.38)
    assert characterise.bilinear(function, (1.0, 2.0, 1.0, 3.0), 1.3, 2.4) == pytest.approx(function(1.3, 2.4))
    assert characterise.bilinear(function, (1.0, 2.0, 1.0, 3.0), 1.3, 2.4) != pytest.approx(
        function(1.0, 1.0) + 0.3 * (function(2.0, 1.0) - function(1.0, 1.0)))


def test_quadratic_error_exact_on_parabola():
    axis = [1.0, 2.0, 4.0]
    error, value = characterise.quadratic_error(axis, 0, 1.5, lambda x: x * x)
    assert value == pytest.approx(2.25)
    assert error == pytest.approx(0.25)
    assert characterise.quadratic_error([1.0, 2.0], 0, 1.5, lambda x: x) is None


# Grids taken as given

def test_fix_takes_every_pin_state_and_edge():
    group = group_with([linear])
    group.fix({("A", 0, "rise"): ([1e-11, 2e-11], [1e-15, 2e-15]),
               ("A", 0, "fall"): ([1e-11, 3e-11], [1e-15, 2e-15], [(1e-11, 3e-11, 1e-15, 2e-15)], [0.4])})
    assert group.grids[EDGE].refined and group.grids[EDGE].slews == [1e-11, 3e-11]
    assert group.grids[EDGE].usages == [0.4] and group.grids[("A", 0, "rise")].passed == []
    with pytest.raises(KitError, match="no grid is given for A 0 rise of inv"):
        group_with([linear]).fix({("A", 0, "fall"): ([1e-11], [1e-15])})
    with pytest.raises(KitError, match="no input pin, side state and output edge B 0 rise"):
        group_with([linear]).fix({("A", 0, "rise"): ([1e-11], [1e-15]), ("B", 0, "rise"): ([1e-11], [1e-15])})


def test_settle_estimate_is_linear_in_load():
    estimate = characterise.Estimate((1e-15, 10e-12, 10e-12), (11e-15, 110e-12, 210e-12))
    assert estimate.settle_s(6e-15) == pytest.approx(2 * 60e-12 + 4 * 110e-12 + 20e-12)


# Deck sizing

def requests(points_per_pin, members=1, pins=1):
    group = group_with([linear] * members)
    points = [characterise.Point(0, "Y", "rise", 1e-11 * (index + 1), 1e-15) for index in range(points_per_pin)]
    return [(group, "A", points)] * pins


@pytest.mark.parametrize("workers, points, size", [(2, 400, 32), (8, 400, 25), (8, 20, 4), (2, 20, 5),
                                                   (8, 512, 32), (8, 513, 32), (2, 127, 32), (2, 129, 32)])
def test_units_per_deck(monkeypatch, workers, points, size):
    monkeypatch.setenv("JIAGE_JOBS", str(workers))
    assert characterise.units_per_deck(requests(points)) == size


@pytest.mark.parametrize("workers", [2, 8])
def test_every_worker_busy(monkeypatch, build_folder, workers):
    """A round of 64 twin points makes at least two decks a worker, each point in exactly one of them."""
    monkeypatch.setenv("JIAGE_JOBS", str(workers))
    group = twin_group(build_folder)
    for edge in characterise.EDGES:
        group.estimates[("A", 0, edge)] = characterise.Estimate((1e-15, 1e-11, 1e-11), (1e-14, 5e-11, 9e-11))
    points = [characterise.Point(0, "Y", characterise.EDGES[index % 2], 1e-11 * (index + 1), 1e-15 * (1 + index % 4))
              for index in range(64)]
    decks = characterise.grid_decks([(group, "A", points)], "busy")
    chunks = [tag[2] for _, _, tag in decks]
    assert len(decks) >= 2 * workers
    assert sorted((point.slew, point.load, point.edge) for chunk in chunks for point in chunk) == \
        sorted((point.slew, point.load, point.edge) for point in points)
    assert max(len(chunk) for chunk in chunks) * 2 <= characterise.MOST_UNITS_PER_DECK


# Step rule

def test_step_rules(tmp_path):
    kit = load_kit("sg13g2_stdcell")
    slow, aged, typical = (kit.corner(name) for name in ("slow_1p08V_125C", "slow_1p08V_125C_eol10y", "typ_1p20V_25C"))
    path = tmp_path / "step.toml"
    entry = "[sg13g2_stdcell.sg13g2_a21oi_1.{pin}.slow_1p08V_125C]\nsteps_per_window = {steps}\nsingle_error = 0.0011\n"
    both = (entry.format(pin="A1", steps=600) + "options = \"chgtol=1e-20 trtol=0.1\"\n"
            + entry.format(pin="B1", steps=200) + "options = \"\"\n")
    path.write_text(both)
    expected = {"A1": characterise.StepRule(600, 0.0011, "chgtol=1e-20 trtol=0.1"),
                "B1": characterise.StepRule(200, 0.0011)}
    for corner in (slow, aged, typical):
        assert characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1", "B1"], corner, path) == expected
    with pytest.raises(KitError, match="is missing"):
        characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1"], slow, tmp_path / "none.toml")
    with pytest.raises(KitError, match="no step rule for sg13g2_a21oi_1 pin A2 of kit sg13g2_stdcell at the aging "
                                       "base slow_1p08V_125C"):
        characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1", "A2", "B1"], slow, path)
    path.write_text(both.replace("sg13g2_stdcell", "nokit"))
    with pytest.raises(KitError, match="no step rule for sg13g2_a21oi_1 pin A1 of kit sg13g2_stdcell"):
        characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1"], slow, path)
    path.write_text(entry.format(pin="A1", steps=600))
    with pytest.raises(KitError, match="no 'options'"):
        characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1"], slow, path)
    path.write_text(entry.format(pin="A1", steps=600) + "options = \"trtol=0.1 .include evil.sp\"\n")
    with pytest.raises(KitError, match="the option .include for sg13g2_a21oi_1 pin A1 of kit sg13g2_stdcell at the "
                                       "aging base slow_1p08V_125C, which is not an integration"):
        characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1"], slow, path)
    path.write_text(entry.format(pin="A1", steps=0) + "options = \"\"\n")
    with pytest.raises(KitError, match="no usable step rule"):
        characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1"], slow, path)
    path.write_text("[sg13g2_stdcell.sg13g2_a21oi_1.A1.slow_1p08V_125C]\nsteps_per_window = = 600\n")
    with pytest.raises(KitError, match="cannot be read"):
        characterise.step_rules(kit, "sg13g2_a21oi_1", ["A1"], slow, path)


@pytest.mark.parametrize("order", [("tt_100C_1v80", "ss_100C_1v60"), ("ss_100C_1v60", "tt_100C_1v80")])
def test_step_rule_per_aging_base(tmp_path, order):
    """Each base and its aged corner take their own sweep's rule, and a fresh corner that no profile ages the
    finest of them, whichever is written first."""
    kit = load_kit("sky130_fd_sc_hd")
    rules = {"tt_100C_1v80": (400, "chgtol=1e-20 trtol=0.1"), "ss_100C_1v60": (250, "")}
    text = ""
    for base in order:
        steps, options = rules[base]
        text += (f"[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A.{base}]\nsteps_per_window = {steps}\n"
                 f"single_error = 0.001\noptions = \"{options}\"\n")
    path = tmp_path / "step.toml"
    path.write_text(text)
    for name, base in (("tt_100C_1v80", "tt_100C_1v80"), ("tt_100C_1v80_eol10y", "tt_100C_1v80"),
                       ("ss_100C_1v60", "ss_100C_1v60"), ("ss_100C_1v60_eol10y", "ss_100C_1v60"),
                       ("tt_025C_1v80", "tt_100C_1v80")):
        rule = characterise.step_rules(kit, "sky130_fd_sc_hd__clkinv_8", ["A"], kit.corner(name), path)["A"]
        assert (rule.steps_per_window, rule.options) == rules[base]

    # A base the sweep has not run leaves the pin without a rule wherever that base is needed
    first = text.split("\n[")[0] + "\n"
    path.write_text(first)
    with pytest.raises(KitError, match=f"at the aging base {order[1]} .*run python3 -m jiage.studies.step"):
        characterise.step_rules(kit, "sky130_fd_sc_hd__clkinv_8", ["A"], kit.corner("tt_025C_1v80"), path)
    assert characterise.step_rules(kit, "sky130_fd_sc_hd__clkinv_8", ["A"], kit.corner(order[0]), path)["A"] \
        .steps_per_window == rules[order[0]][0]


def test_each_pin_deck_takes_its_own_rule(build_folder):
    kit = load_kit("sg13g2_stdcell")
    corner = kit.corner("slow_1p08V_125C")
    fresh = build_folder / "fresh" / "sg13g2_mux2_1.sp"
    netlist.write_fresh(kit, "sg13g2_mux2_1", fresh)
    view = kit.cell_view("sg13g2_mux2_1", corner)
    rules = {"A0": characterise.StepRule(100, 0.001), "S": characterise.StepRule(400, 0.001, "trtol=0.1")}
    group = characterise.Group(kit, "sg13g2_mux2_1", view, [characterise.Member(corner, fresh)], logic.arcs(view),
                               [1e-11], [1e-15], rules)
    texts = {}
    for pin in rules:
        point = characterise.Point(0, "X", "rise", 1e-11, 1e-15)
        texts[pin] = characterise.delay_deck(group, pin, [point], [1e-9], "own rule")[0].text
    assert "tran 1.02667e-11 " in texts["A0"] and "trtol" not in texts["A0"]
    assert "tran 2.56667e-12 " in texts["S"] and "\n.option trtol=0.1\n" in texts["S"]
    with pytest.raises(KitError, match="sg13g2_mux2_1 has no step rule for pin A1"):
        characterise.delay_deck(group, "A1", [point], [1e-9], "no rule")


# Twin decks

def twin_group(build_folder):
    kit = load_kit("sg13g2_stdcell")
    fresh, aged = build_folder / "fresh" / "sg13g2_inv_8.sp", build_folder / "aged" / "sg13g2_inv_8.sp"
    for path in (fresh, aged):
        path.parent.mkdir(parents=True)
        shutil.copyfile(f"{CASES}/netlists/sg13g2_inv_8.sp", path)
    view = CellView("sg13g2_inv_8", [Pin("A", "input"), Pin("Y", "output", "(!A)")], 1.0, [0.02, 0.1],
                    [0.001, 0.01], [0.02, 0.1])
    members = [characterise.Member(kit.corner("slow_1p08V_125C"), fresh),
               characterise.Member(kit.corner("slow_1p08V_125C_eol10y"), aged)]
    return characterise.Group(kit, "sg13g2_inv_8", view, members, [Arc("A", "Y", "negative_unate", {})],
                              [2e-11, 1e-10], [1e-15, 1e-14], {"A": characterise.StepRule(600, 0.001)})


def test_twin_deck_text(build_folder):
    group = twin_group(build_folder)
    points = [characterise.Point(0, "Y", "rise", 2e-11, 1e-15)]
    deck, _ = characterise.delay_deck(group, "A", points, [1e-9], "text")
    assert "alter @Vin_m1[pwl] = [ 0 1.08 1e-11 1.08 4.33333e-11 0 ]" in deck.text
    assert "Xm0 Y_m0 A_m0 vdd_m0 0 sg13g2_inv_8\n" in deck.text
    assert "Xm1 Y_m1 A_m1 vdd_m1 0 sg13g2_inv_8__twin\n" in deck.text
    assert ".subckt sg13g2_inv_8__twin " in (build_folder / "aged" / "sg13g2_inv_8.twin.sp").read_text()
    assert [path.name for path in deck.includes] == ["sg13g2_inv_8.sp", "sg13g2_inv_8.twin.sp"]


def test_deck_carries_the_cells_options(build_folder):
    group = twin_group(build_folder)
    points = [characterise.Point(0, "Y", "rise", 2e-11, 1e-15)]
    group.rules["A"] = characterise.StepRule(600, 0.001, "chgtol=1e-20 trtol=0.1")
    assert "\n.option chgtol=1e-20 trtol=0.1\n" in characterise.delay_deck(group, "A", points, [1e-9], "own")[0].text
    text = characterise.delay_deck(group, "A", points, [1e-9], "given", 600, "")[0].text
    assert "chgtol" not in text and "tran 1.73889e-12 " in text
    group.rules["A"] = characterise.StepRule(600, 0.001)
    assert "chgtol" not in characterise.delay_deck(group, "A", points, [1e-9], "none")[0].text


def test_twins_of_equal_netlists_read_equal(build_folder):
    """Two equal netlists side by side in one deck give equal delays, transitions and energies."""
    group = twin_group(build_folder)
    points = [characterise.Point(0, "Y", "fall", 2e-11, 1e-15), characterise.Point(0, "Y", "rise", 1e-10, 1e-14)]
    deck, fields = characterise.delay_deck(group, "A", points, [2e-9, 2e-9], "equal twins")
    values = spice.run(deck)
    for point, field in zip(points, fields):
        fresh = characterise.read_point(values, field, "m0", 1.08, point.load)
        aged = characterise.read_point(values, field, "m1", 1.08, point.load)
        assert list(fresh) == list(aged) == [point.edge]
        for name in ("delay_s", "transition_s", "supply_energy_j", "input_charge_c"):
            assert aged[point.edge][name] == pytest.approx(fresh[point.edge][name], rel=1e-9)
        assert 0 < fresh[point.edge]["delay_s"] < 1e-9


def test_operating_points_without_gmin_stepping(build_folder):
    """sg13g2_mux2_1 beside an aged copy needs source stepping at most operating points. Without gmin stepping
    its delays and transitions moved by 0.035 % at most on the step sweep's deck, so 0.1 % is allowed here against
    ngspice's own gmin and source stepping. The four fixed source steps find every operating point here without
    the fallback to a transient operating point."""
    kit = load_kit("sg13g2_stdcell")
    fresh, aged = build_folder / "fresh" / "sg13g2_mux2_1.sp", build_folder / "aged" / "sg13g2_mux2_1.sp"
    netlist.write_fresh(kit, "sg13g2_mux2_1", fresh)
    pmos = read_subcircuit(fresh, "sg13g2_mux2_1").devices(kit.pmos)
    netlist.write_aged(fresh, "sg13g2_mux2_1", kit.pmos, {device.name: 0.02 for device in pmos}, aged, "for a test")
    view = kit.cell_view("sg13g2_mux2_1", kit.corner("slow_1p08V_125C"))
    arcs = [arc for arc in logic.arcs(view) if arc.pin == "A0"]
    members = [characterise.Member(kit.corner("slow_1p08V_125C"), fresh),
               characterise.Member(kit.corner("slow_1p08V_125C_eol10y"), aged)]
    group = characterise.Group(kit, "sg13g2_mux2_1", view, members, arcs, [1e-11], [1e-15],
                               {"A0": characterise.StepRule(600, 0.0)})
    points = [characterise.Point(state, "X", edge, slew, load) for state in range(len(arcs))
              for edge in characterise.EDGES for slew, load in ((2.5e-9, 1e-15), (2e-11, 5e-14))]
    deck, fields = characterise.delay_deck(group, "A0", points, [4e-9] * len(points), "without gmin stepping")
    assert "\n.option gminsteps=0 srcsteps=4\n" in deck.text
    stepped = spice.Deck(deck.name + " stepped", deck.text.replace(".option gminsteps=0 srcsteps=4\n", ""), kit,
                         deck.includes, deck.shared, deck.instances, deck.intervals)
    values, reference = spice.run(deck), spice.run(stepped)
    notes = (deck.folder / "ngspice.err").read_text()
    assert "Starting source stepping" in notes and "source stepping failed" not in notes
    for point, field in zip(points, fields):
        for member, corner in enumerate(member.corner for member in members):
            found = characterise.read_point(values, field, f"m{member}", corner.supply_v, point.load)
            truth = characterise.read_point(reference, field, f"m{member}", corner.supply_v, point.load)
            for name in characterise.QUANTITIES:
                assert found[point.edge][name] == pytest.approx(truth[point.edge][name], rel=1e-3)


@pytest.mark.parametrize("steps, tolerance", [(4800, {"abs": 1e-14}), (150, {"rel": 0.01})])
def test_crossings_against_ngspice_meas(build_folder, steps, tolerance):
    """At 4800 steps a window ngspice's linear meas is within 0.001 ps of the converged crossing, so the
    product's cubic crossings must agree with it to 0.01 ps on both edges and both members. At 150 steps they
    differ by the linear meas's own error, which must stay under 1 %."""
    group = twin_group(build_folder)
    points = [characterise.Point(0, "Y", "fall", 2e-11, 1e-15), characterise.Point(0, "Y", "rise", 1e-9, 1e-13)]
    deck, fields = characterise.delay_deck(group, "A", points, [1e-10, 2e-9], "against meas", steps)
    assert deck.text.count("\nwrdata ") == 2 and deck.text.count("\nmeas tran ld") == 4
    values = spice.run(deck)
    for field in fields:
        for tag in ("m0", "m1"):
            for quantity in "ds":
                key = f"{quantity}{field['name']}a{tag}"
                assert values[key] == pytest.approx(values["l" + key], **tolerance)


def test_twins_at_other_conditions_refused(build_folder):
    group = twin_group(build_folder)
    group.members[0] = characterise.Member(group.kit.corner("typ_1p20V_25C"), group.members[0].netlist)
    with pytest.raises(KitError, match="cannot share a deck"):
        characterise.delay_deck(group, "A", [characterise.Point(0, "Y", "rise", 2e-11, 1e-15)], [1e-9], "bad")


def test_unsettled_point_names_deck():
    values = {"dp0am0": 1e-11, "sp0am0": 1e-11, "qp0am0": -1e-15, "vp0am0": 0.5}
    field = {"name": "p0", "edges": [{"tag": "a", "output": "rise", "input": "rise", "start": "0", "end": "1e-9"}]}
    assert characterise.read_point(values, field, "m0", 1.08, 1e-15) is None
    values["vp0am0"] = 1.08
    assert characterise.read_point(values, field, "m0", 1.08, 1e-15)["rise"]["delay_s"] == 1e-11
    del values["sp0am0"]
    assert characterise.read_point(values, field, "m0", 1.08, 1e-15) is None


def test_shared_pin_takes_the_union_of_its_states_grids():
    """Once both states are refined they share one grid, the union of theirs, refined again from no passed cell:
    B=0 then wants B=1's extra slew line and the check points of every cell."""
    group = two_state_group()
    group.shared = ["A"]
    assert characterise.share_grids(group)
    for edge in characterise.EDGES:
        first, second = group.grids[("A", 0, edge)], group.grids[("A", 1, edge)]
        assert first is second and not first.refined and not first.passed
        assert first.slews == sorted(SLEWS + [6e-11]) and first.loads == LOADS
        assert group.joint[("A", 0, edge)] == group.joint[("A", 1, edge)] == [0, 1]
    wanted = {(point.slew, point.load) for point in characterise.wanted(group, "A", 0, "fall")}
    assert (6e-11, LOADS[0]) in wanted and ((9e-11 + 27e-11) / 2, (LOADS[0] + LOADS[1]) / 2) in wanted
    assert not characterise.share_grids(group)


def test_joint_grid_reads_the_largest_state_as_opensta_does():
    """The states cross at 200 ps inside the cell from 90 to 270 ps. The aged B=1 is 2 ps slower and the aged B=0
    1 ps, so at 180 ps the largest state's shift is B=1's 2 ps, which the largest of each state's interpolation
    reads; interpolating the largest shift between its nodes would read 1.5 ps. With the shifts halved and doubled
    it reads 1 and 4 ps."""
    group = two_state_group()
    group.shared = ["A"]
    characterise.share_grids(group)
    checks = characterise.tables(group, "A", 0, "fall")
    assert len(checks) == 2 * 2 * 3 + 2 * len(characterise.SHIFT_SCALES)
    assert characterise.SHIFT_SCALES == (1.0, 0.5, 2.0)
    cell = (9e-11, 27e-11, LOADS[1], LOADS[2])
    place = (18e-11, (LOADS[1] + LOADS[2]) / 2)
    for check, expected in zip(checks[12:15], (2e-12, 1e-12, 4e-12)):
        bound, shift, reading = check
        assert bound is characterise.shift_bound
        assert reading(cell, *place) == pytest.approx(expected, abs=1e-18)
    _, shift, _ = checks[12]
    assert characterise.bilinear(shift, cell, *place) == pytest.approx(1.5e-12, abs=1e-18)
    assert shift(9e-11, LOADS[1]) == pytest.approx(2e-12) and shift(27e-11, LOADS[1]) == pytest.approx(1e-12)


def test_joint_grid_checks_each_part_of_a_passed_cell():
    """On a joined grid a cell split after it passed is open again; on a state's own grid its parts stay passed."""
    for exact, expected in ((True, 2), (False, 0)):
        grid = characterise.Grid([0.0, 1.0, 2.0], [0.0, 1.0], exact=exact)
        grid.passed = [(0.0, 2.0, 0.0, 1.0)]
        assert len(characterise.open_cells(grid)) == expected


def test_joined_grid_wanting_no_point_is_refined(monkeypatch):
    """Two states on one seed grid, both linear, pass in their first round, and their joined grid then wants no
    new point; it must still be refined before the run ends."""
    arcs = [Arc("A", "Y", "negative_unate", {"B": 0}), Arc("A", "Y", "negative_unate", {"B": 1})]
    view = CellView("nor", [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output", "(!(A|B))")], 1.0, SLEWS,
                    LOADS, SLEWS)
    group = characterise.Group(None, "nor", view, [None, None], arcs, list(SLEWS), list(LOADS),
                               {"A": characterise.StepRule(400, 0.0)})
    group.shared = ["A"]

    def run_round(batch, stage):
        for owner, pin, points in batch:
            for point in points:
                for member in range(2):
                    delay = linear(point.slew, point.load) + (point.state + 1) * member * 1e-12
                    owner.results[characterise.table_key(member, pin, point)] = {"delay_s": delay,
                                                                                 "transition_s": 20e-12}
                owner.grids[(pin, point.state, point.edge)].simulated.add((point.slew, point.load))

    monkeypatch.setattr(characterise, "probe_decks", lambda group: [])
    monkeypatch.setattr(characterise.spice, "run_all", lambda decks, **options: [])
    monkeypatch.setattr(characterise, "grid_decks", lambda requests, label, extension=1.0: requests)
    monkeypatch.setattr(characterise, "run_round", run_round)
    characterise.characterise([group])
    for edge in characterise.EDGES:
        grid = group.grids[("A", 0, edge)]
        assert grid is group.grids[("A", 1, edge)] and grid.exact
        assert grid.refined and len(grid.passed) == 9 and not grid.misses


def test_given_grids_and_a_fresh_corner_alone_are_not_joined():
    for group in (two_state_group(), two_state_group(members=1)):
        group.shared = ["A"]
        group.fixed = len(group.members) == 2
        assert not characterise.share_grids(group)
        assert group.grids[("A", 0, "fall")] is not group.grids[("A", 1, "fall")] and not group.joint


def test_shared_grid_waits_for_every_state():
    group = two_state_group()
    group.shared = ["A"]
    group.grids[("A", 0, "rise")].refined = False
    characterise.share_grids(group)
    assert group.grids[("A", 0, "rise")].slews == SLEWS and group.grids[("A", 0, "fall")].slews != SLEWS


def test_shared_grid_of_a_pin_without_states_fails():
    group = two_state_group()
    group.shared = ["B"]
    with pytest.raises(KitError, match="pin B has no side states"):
        characterise.share_grids(group)


def test_kit_shared_grid_entries(tmp_path):
    kit = load_kit("sg13g2_stdcell")
    kit.data["shared_grids"] = ["sg13g2_mux2_1/S", "sg13g2_a21oi_1/B1"]
    assert kit.shared_grids("sg13g2_mux2_1") == ["S"] and kit.shared_grids("sg13g2_inv_8") == []
    for entry in ("nokit_mux/S", "sg13g2_mux2_1"):
        kit.data["shared_grids"] = [entry]
        with pytest.raises(KitError, match="is not CELL/PIN"):
            kit.shared_grids("sg13g2_mux2_1")
