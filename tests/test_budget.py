# ----------------------------------------------------------------------
#  test_budget.py   budget report from small hand-written runs
# ----------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import pytest

from jiage import budget
from jiage.kit import all_kits
from jiage.studies import step

CASES = Path(__file__).parent / "cases" / "budget"

ARCS = {
    "sg13g2_stdcell":  {"sg13g2_inv_8": 1, "sg13g2_a21oi_1": 4, "sg13g2_mux2_1": 6, "sg13g2_ebufn_2": 3},
    "sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_8": 1, "sky130_fd_sc_hd__a2bb2o_1": 8,
                        "sky130_fd_sc_hd__mux2i_2": 8, "sky130_fd_sc_hd__fa_1": 20, "sky130_fd_sc_hd__ebufn_2": 2},
}

INPUTS = {
    "sg13g2_stdcell":  {"sg13g2_inv_8": 1, "sg13g2_a21oi_1": 3, "sg13g2_mux2_1": 3, "sg13g2_ebufn_2": 2},
    "sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_8": 1, "sky130_fd_sc_hd__a2bb2o_1": 4,
                        "sky130_fd_sc_hd__mux2i_2": 3, "sky130_fd_sc_hd__fa_1": 3, "sky130_fd_sc_hd__ebufn_2": 2},
}

CHANGED = "chgtol=1e-20 trtol=0.1"

LOADS = {
    "sg13g2_stdcell":  {"section": "mos_ss", "full_s": 0.14, "product_s": 0.14},
    "sky130_fd_sc_hd": {"section": "ss", "full_s": 5.0, "product_s": 0.4},
}


# Inputs

@pytest.fixture
def scratch(tmp_path):
    """The scratch folder laid out as the build leaves it. The cases keep other names, because build/ and *.log
    are ignored by git."""
    folder = tmp_path / "scratch"
    (folder / "build" / "budget").mkdir(parents=True)
    shutil.copyfile(CASES / "scratch" / "run.json", folder / "build" / "budget" / "run.json")
    for name in ("sky130hd_nbti", "sg13g2_nbti"):
        (folder / "build" / "signoff" / name).mkdir(parents=True)
        shutil.copyfile(CASES / "scratch" / f"{name}.report.json", folder / "build" / "signoff" / name / "report.json")
    shutil.copyfile(CASES / "scratch" / "ci.txt", folder / "ci.log")
    (folder / "build" / "verify").mkdir()
    shutil.copyfile(CASES / "scratch" / "aging_shift.json", folder / "build" / "verify" / "aging_shift.json")
    return folder


@pytest.fixture
def measured(monkeypatch):
    monkeypatch.setattr(budget, "side_state_arcs", lambda kit: ARCS[kit.name])
    monkeypatch.setattr(budget, "input_counts", lambda kit: INPUTS[kit.name])
    monkeypatch.setattr(budget, "measure_loads", lambda kits: {kit.name: LOADS[kit.name] for kit in kits})


def arguments(scratch, out, **changes):
    given = {"--run": CASES / "after.json", "--before": CASES / "before.json", "--step": CASES / "step.toml",
             "--ci-log": CASES / "ci.txt", "--ci-label": "a test log", "--scratch": scratch,
             "--scratch-label": "a test scratch build", "--label": "a test run", "--out": out, **changes}
    return [text for pair in given.items() for text in map(str, pair)]


def table_rows(text, start, end, prefix):
    """Cells of the table rows that begin with prefix, between two headings of the report."""
    section = text.split(start)[1].split(end)[0]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in section.splitlines()
            if line.startswith(prefix)]


# Whole report

def test_report_from_small_inputs(scratch, measured, tmp_path, capsys):
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    text = out.read_text()
    for title in ("## 1 Levers", "## 2 Step sweep", "## 3 Grids and check points", "## 4 Timed CI run on 2 cores",
                  "## 5 Scratch build", "## 6 Aging-shift check", "## 7 Estimate for all nine cells"):
        assert title in text
    assert "The rule is taken per cell and input pin and per set of integration options." in text
    assert "### 2.3 sky130_fd_sc_hd sky130_fd_sc_hd__a2bb2o_1 A1_N" in text
    assert "### 2.4 sky130_fd_sc_hd sky130_fd_sc_hd__a2bb2o_1 B1" in text
    assert ("The rule picks 400 steps per window with ngspice's own tolerances for sky130_fd_sc_hd__clkinv_8 pin A."
            in text)
    assert f"The rule picks 800 steps per window with `{CHANGED}` for sky130_fd_sc_hd__a2bb2o_1 pin A1_N." in text
    assert "The rule picks 400 steps per window with ngspice's own tolerances for sky130_fd_sc_hd__a2bb2o_1 pin B1." \
        in text
    assert "sky130_fd_sc_hd__a2bb2o_1 and" in text or "and sky130_fd_sc_hd__a2bb2o_1" in text

    # 120 + 769.63 + 495.49 + 1108 + 0 + 90 s, see the hand calculations below
    assert "about 43.1 minutes" in text
    assert "43.1 min" in capsys.readouterr().out


def test_step_limit_rows_per_cell_and_pin(scratch, measured, tmp_path):
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    rows = table_rows(out.read_text(), "### 1.2", "### 1.3", "| sky130_fd_sc_hd ")

    # A1_N at 0.8 and 1.0 s a transient of two instances, B1 at 0.5 s on either side
    assert rows == [
        ["sky130_fd_sc_hd", "sky130_fd_sc_hd__clkinv_8", "A", "0.3500", "400", "ngspice's own tolerances", "0.3500"],
        ["sky130_fd_sc_hd", "sky130_fd_sc_hd__a2bb2o_1", "A1_N", "0.4000", "800", f"`{CHANGED}`", "0.5000"],
        ["sky130_fd_sc_hd", "sky130_fd_sc_hd__a2bb2o_1", "B1", "0.2500", "400", "ngspice's own tolerances", "0.2500"]]


def test_failed_sweep_row_keeps_the_simulators_words(scratch, measured, tmp_path):
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    rows = table_rows(out.read_text(), "### 2.2", "### 2.3", "| ngspice's own tolerances |")
    failed = [row for row in rows if row[1] == "200"]
    assert failed == [["ngspice's own tolerances", "200", "failed", "doAnalyses: TRAN:  Timestep too small; time = "
                       "1e-11, timestep = 3.02809e-25: trouble with node \"v.xm1.vage_x18#branch\"", "failed", "",
                       "0.3800"]]


def test_points_before_come_from_the_shared_grid(scratch, measured, tmp_path):
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    rows = table_rows(out.read_text(), "### 1.3", "### 1.4", "| sky130_fd_sc_hd__clkinv_8")

    # 4 by 5 kept, 32 delay transients at the aged corner, so 12 check points on either edge
    aged = [row for row in rows if row[1] == "ss_100C_1v60_eol10y"]
    assert [row[3:] for row in aged] == [["rise", "20", "12", "12", "4"], ["fall", "20", "12", "9", "2"]]


# Estimate

def test_estimate_scales_unbuilt_cells_in_either_order():
    sky130 = {"cells": 5, "arcs": 39, "built": ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a2bb2o_1"],
              "built_arcs": 9, "multi": ["sky130_fd_sc_hd__a2bb2o_1"], "multi_arcs": 8,
              "unbuilt": ["sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__ebufn_2"],
              "unbuilt_arcs": 30,
              "cpu_s": {"sky130_fd_sc_hd__clkinv_8": 20.0, "sky130_fd_sc_hd__a2bb2o_1": 280.0},
              "stress_s": {"sky130_fd_sc_hd__clkinv_8": 0.5, "sky130_fd_sc_hd__a2bb2o_1": 1.5},
              "signoff_s": 200.0, "faults_s": 50.0}
    sg13g2 = {"cells": 4, "arcs": 14, "built": ["sg13g2_inv_8", "sg13g2_a21oi_1"], "built_arcs": 5,
              "multi": ["sg13g2_a21oi_1"], "multi_arcs": 4, "unbuilt": ["sg13g2_mux2_1", "sg13g2_ebufn_2"],
              "unbuilt_arcs": 9, "cpu_s": {"sg13g2_inv_8": 10.0, "sg13g2_a21oi_1": 40.0},
              "stress_s": {"sg13g2_inv_8": 0.4, "sg13g2_a21oi_1": 0.6}, "signoff_s": 60.0, "faults_s": 20.0}
    steps = {"apt-get install": 30, "make install": 60, "make check": 50, "make test": 70}
    results = [budget.estimate({"sky130_fd_sc_hd": sky130, "sg13g2_stdcell": sg13g2}, steps),
               budget.estimate({"sg13g2_stdcell": sg13g2, "sky130_fd_sc_hd": sky130}, steps)]
    for rows, terms in results:
        assert terms["sky130_fd_sc_hd"]["per_arc_s"] == pytest.approx(280.0 / 8)
        assert terms["sky130_fd_sc_hd"]["characterisation_s"] == pytest.approx((300.0 + 35.0 * 30) / 2)
        assert terms["sg13g2_stdcell"]["characterisation_s"] == pytest.approx((50.0 + 10.0 * 9) / 2)
        assert terms["sky130_fd_sc_hd"]["stress_s"] == pytest.approx((2.0 + 1.5 / 8 * 30) / 2)
        assert terms["sg13g2_stdcell"]["stress_s"] == pytest.approx((1.0 + 0.6 / 4 * 9) / 2)
        assert terms["sky130_fd_sc_hd"]["signoff_s"] == pytest.approx(150.0 * 39 / 9 + 50.0)
        assert terms["sg13g2_stdcell"]["signoff_s"] == pytest.approx(40.0 * 14 / 5 + 20.0)
        assert rows["characterisation"] == pytest.approx(675.0 + 70.0)
        assert rows["checks"] == pytest.approx(3.8125 + 1.175 + 50)
        assert rows["install"] == 90 and rows["tests"] == 70 and rows["studies"] == 0
        assert rows["extraction"] is None
    assert results[0][0] == results[1][0]


def test_characterisation_counts_built_cells_as_measured(scratch):
    kits = all_kits()
    found = budget.read_scratch(scratch, kits)
    figures = budget.kit_figures(found, ARCS, INPUTS)
    rows, terms = budget.estimate(figures, budget.read_ci_log(CASES / "ci.txt", budget.CI_STEPS))

    # sky130 clkinv_8 took 40 s, and a2bb2o_1 took 120 + 105 + 5 s and the cached deck 50 s when it ran, so 280 s
    # on 8 arcs. The cells not built have 8 + 20 + 2 arcs.
    assert figures["sky130_fd_sc_hd"]["cpu_s"] == {"sky130_fd_sc_hd__clkinv_8": 40.0,
                                                   "sky130_fd_sc_hd__a2bb2o_1": 280.0}
    assert terms["sky130_fd_sc_hd"]["characterisation_s"] == pytest.approx((320.0 + 280.0 / 8 * 30) / 2)

    # IHP inv_8 took 10 s, and a21oi_1 25 + 14 + 1 + 9 s on 4 arcs. The cells not built have 6 + 3 arcs.
    assert terms["sg13g2_stdcell"]["characterisation_s"] == pytest.approx((59.0 + 49.0 / 4 * 9) / 2)
    assert rows["characterisation"] == pytest.approx(685.0 + 84.625)


def test_unbuilt_cell_scales_from_the_multi_input_cell(scratch):
    """clkinv_8 took 40 s on its one arc and a2bb2o_1 280 s on 8 arcs. mux2i_2 of 8 arcs is taken at 35 s an arc,
    not at the inverter's 40 s, so (40 + 280 + 8 * 35) / 2 = 300 s."""
    found = budget.read_scratch(scratch, all_kits())
    arcs = {"sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_8": 1, "sky130_fd_sc_hd__a2bb2o_1": 8,
                                "sky130_fd_sc_hd__mux2i_2": 8}}
    figures = budget.kit_figures(found, arcs, INPUTS)
    _, terms = budget.estimate(figures, budget.read_ci_log(CASES / "ci.txt", budget.CI_STEPS))
    assert figures["sky130_fd_sc_hd"]["multi"] == ["sky130_fd_sc_hd__a2bb2o_1"]
    assert terms["sky130_fd_sc_hd"]["per_arc_s"] == pytest.approx(35.0)
    assert terms["sky130_fd_sc_hd"]["characterisation_s"] == pytest.approx(300.0)


def test_scratch_without_multi_input_cell_fails(scratch):
    record = scratch / "build" / "budget" / "run.json"
    data = json.loads(record.read_text())
    data["decks"] = [deck for deck in data["decks"] if not deck["deck"].startswith("sg13g2_a21oi_1")]
    record.write_text(json.dumps(data))
    found = budget.read_scratch(scratch, all_kits())
    figures = budget.kit_figures(found, ARCS, INPUTS)
    with pytest.raises(budget.BudgetError, match="holds no multi-input cell of sg13g2_stdcell"):
        budget.estimate(figures, budget.read_ci_log(CASES / "ci.txt", budget.CI_STEPS))


# Step rule

@pytest.mark.parametrize("pin, rows, picked", [("A1_N", 8, (800, CHANGED)), ("B1", 6, (400, ""))])
def test_rule_picks_across_option_sets_in_either_order(tmp_path, pin, rows, picked):
    """On a2bb2o_1 A1_N, ngspice's own tolerances admit 3200 steps at 4.0 s a transient, and the changed options
    800 steps at 1.0 s. On B1, ngspice's own admit 400 steps at 0.5 s, and the changed options 400 steps at
    0.66 s, beyond the CPU spread of 1.25. The cheaper setting is picked whichever set comes first."""
    cell = budget.read_step(CASES / "step.toml", all_kits())[1]["sky130_fd_sc_hd"]["sky130_fd_sc_hd__a2bb2o_1"]
    sweep = cell[pin]
    for given in (sweep["rows"], sweep["rows"][::-1]):
        chosen = step.chosen([dict(row) for row in given])
        assert (chosen["steps_per_window"], chosen["options"]) == picked

    # The sweep rows of the file in the other order
    text = (CASES / "step.toml").read_text()
    blocks = text.split("\n\n")
    head = f"[[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.{pin}.sweep]]"
    places = [index for index, block in enumerate(blocks) if block.startswith(head)]
    assert len(places) == rows
    for index, block in zip(places, [blocks[index] for index in places][::-1]):
        blocks[index] = block
    turned = tmp_path / "step.toml"
    turned.write_text("\n\n".join(blocks))
    found = budget.read_step(turned, all_kits())[1]["sky130_fd_sc_hd"]["sky130_fd_sc_hd__a2bb2o_1"]
    assert (found[pin]["steps_per_window"], found[pin]["options"]) == picked
    assert found[pin]["rows"] == sweep["rows"]
    assert list(found) == list(cell) == ["A1_N", "B1"]


# Inputs that fail

def test_missing_library_line_fails(scratch, measured, tmp_path, capsys):
    log = tmp_path / "ci.log"
    log.write_text("".join(line for line in (CASES / "ci.txt").read_text().splitlines(keepends=True)
                           if not line.startswith("== took") or "make library" not in line))
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out, **{"--ci-log": log})) == 1
    assert "no '== took' line for make library" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:len(text) // 2], "not readable JSON"),
    (lambda text: text.replace('"cpu_s": 0.8', '"cpu_s": "fast"', 1), "cpu_s is 'fast'"),
    (lambda text: text.replace('"instance_points": 2,', '"points": 2,', 1), "has no instance_points"),
    (lambda text: text.replace('"sky130_fd_sc_hd__clkinv_8 stress"', '"sky130_fd_sc_hd__nand9 stress"'),
     "no kit in kits/*.toml holds the cell 'sky130_fd_sc_hd__nand9'"),
])
def test_garbled_run_record_fails(scratch, measured, tmp_path, capsys, change, message):
    record = tmp_path / "run.json"
    record.write_text(change((CASES / "after.json").read_text()))
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out, **{"--run": record})) == 1
    error = capsys.readouterr().err
    assert message in error and str(record) in error
    assert not out.exists()


def test_missing_signoff_report_fails(scratch, measured, tmp_path, capsys):
    shutil.rmtree(scratch / "build" / "signoff" / "sg13g2_nbti")
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 1
    assert "holds no signoff report of sg13g2_stdcell" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A]\nsteps_per_window = 400",
                               "[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A]\nsteps_per_window = 200"),
     r'\[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A\]: steps_per_window is 200 .* the rule picks 400 with ""'),
    (lambda text: text.replace(f'options          = "{CHANGED}"\nsingle_error     = 0.0012\ncorners',
                               'options          = ""\nsingle_error     = 0.0012\ncorners'),
     rf'A1_N\]: steps_per_window is 800 and options is "", but the rule picks 800 with "{CHANGED}"'),
    (lambda text: text.replace("[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1]\nsteps_per_window = 400",
                               "[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.B1]\nsteps_per_window = 800"),
     r'B1\]: steps_per_window is 800 .* the rule picks 400 with ""'),
])
def test_step_that_the_rule_does_not_pick_fails(scratch, measured, tmp_path, capsys, change, message):
    sweep = tmp_path / "step.toml"
    text = (CASES / "step.toml").read_text()
    sweep.write_text(change(text))
    assert sweep.read_text() != text
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out, **{"--step": sweep})) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('options          = ""\nsingle_error     = 0.0015\ncorners', 'single_error     = '
                               '0.0015\ncorners', 1), r"\[sg13g2_stdcell.sg13g2_inv_8.A\] has no options"),
    (lambda text: text[:text.index("[sg13g2")] + "[sg13g2_stdcell]\n\n" + text[text.index("[sky130"):],
     r"\[sg13g2_stdcell\] holds no cell table"),
    (lambda text: text.replace("[sky130_fd_sc_hd.", "[nokit.").replace("[[sky130_fd_sc_hd.", "[[nokit."),
     "has no sweep of sky130_fd_sc_hd"),
    (lambda text: text.replace('options          = ""\nsteps_per_window = 800\nsingle_error     = 0.0010',
                               f'options          = "{CHANGED}"\nsteps_per_window = 800\nsingle_error     = 0.0010'),
     f'800 steps per window with options "{CHANGED}" appear twice'),
    (lambda text: text.replace('options          = ""\nsteps_per_window = 400\nsingle_error     = 0.0030',
                               'options          = ""\nsteps_per_window = 300\nsingle_error     = 0.0030'),
     "no row at 400 steps per window with ngspice's own tolerances"),
    (lambda text: text.replace("[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A]",
                               '[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8]\npin = "A"\n\n'
                               "[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8.A]"),
     r"\[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8\]: pin is not a pin table"),
    (lambda text: text.replace("single_error     = inf", "single_error     = 0.0060", 1),
     "the deck failed, so single_error must be inf, not 0.006"),
])
def test_garbled_step_sweep_fails(tmp_path, change, message):
    sweep = tmp_path / "step.toml"
    text = (CASES / "step.toml").read_text()
    sweep.write_text(change(text))
    assert sweep.read_text() != text
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_step(sweep, all_kits())


def clkinv_without_pins(text, earlier):
    """The file with clkinv_8's pin table and its rows replaced by a bare cell table, or by the table of the
    per-cell form, which held the pin as a field and the rows under the cell."""
    cell = "sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8"
    blocks = text.split("\n\n")
    place = blocks.index(next(block for block in blocks if block.startswith(f"[{cell}.A]")))
    if earlier:
        blocks[place] = blocks[place].replace(f"[{cell}.A]", f"[{cell}]") + '\npin              = "A"'
        blocks = [block.replace(f"[[{cell}.A.sweep]]", f"[[{cell}.sweep]]") for block in blocks]
    else:
        blocks[place] = f"[{cell}]"
        blocks = [block for block in blocks if not block.startswith(f"[[{cell}.A.sweep]]")]
    return "\n\n".join(blocks)


@pytest.mark.parametrize("earlier", [False, True])
def test_cell_table_without_pin_fails(tmp_path, earlier):
    sweep = tmp_path / "step.toml"
    sweep.write_text(clkinv_without_pins((CASES / "step.toml").read_text(), earlier))
    with pytest.raises(budget.BudgetError, match=r"\[sky130_fd_sc_hd.sky130_fd_sc_hd__clkinv_8\] holds no pin "
                                                 "table"):
        budget.read_step(sweep, all_kits())


def test_pin_that_is_no_input_fails(scratch, measured, tmp_path, capsys):
    """X is the output of a2bb2o_1, so a sweep under it is no input pin's rule."""
    sweep = tmp_path / "step.toml"
    text = (CASES / "step.toml").read_text()
    sweep.write_text(text.replace("sky130_fd_sc_hd__a2bb2o_1.B1", "sky130_fd_sc_hd__a2bb2o_1.X"))
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out, **{"--step": sweep})) == 1
    assert "[sky130_fd_sc_hd.sky130_fd_sc_hd__a2bb2o_1.X]: X is not an input pin of sky130_fd_sc_hd__a2bb2o_1" \
        in capsys.readouterr().err
    assert not out.exists()


# Record forms

def test_grids_not_a_list_fail(tmp_path):
    record = json.loads((CASES / "after.json").read_text())
    record["grids"] = {"inv tt A": record["grids"][0]}
    keyed = tmp_path / "run.json"
    keyed.write_text(json.dumps(record))
    with pytest.raises(budget.BudgetError, match="grids is not a list"):
        budget.read_run(keyed, all_kits())


def test_records_of_one_build_one_a_kit_are_merged(tmp_path):
    """A run keeps a record per profile and kit; the budget reads them as one build, the longer wall time
    standing for the run."""
    record = json.loads((CASES / "after.json").read_text())
    paths = []
    for kit, wall_s in (("sg13g2_stdcell", 60.5), ("sky130_fd_sc_hd", 45.0)):
        prefix = "sg13g2_" if kit.startswith("sg13g2") else "sky130_"
        own = {**record, "wall_s": wall_s,
               "decks": [deck for deck in record["decks"] if deck["deck"].startswith(prefix)],
               "grids": [grid for grid in record["grids"] if grid["cell"].startswith(prefix)]}
        paths.append(tmp_path / f"run_eol10y_{kit}.json")
        paths[-1].write_text(json.dumps(own))
    for order in (paths, paths[::-1]):
        run = budget.read_runs(order, all_kits())
        assert run.wall_s == 60.5
        assert len(run.decks) == len(record["decks"]) and len(run.grids) == len(record["grids"])
    assert budget.shipped_records(tmp_path) == sorted(paths)
    assert budget.shipped_records(tmp_path / "none") == [tmp_path / "none" / "run.json"]
    with pytest.raises(budget.BudgetError, match="no run record is given"):
        budget.read_runs([], all_kits())


# A scratch build that did not finish

def test_unfinished_scratch_gives_a_lower_bound(measured, tmp_path, capsys):
    """120 s of install, 60 s of checks, 90 s of tests and 400 + 120 s of signoff from the CI log, and the
    finished decks' 2 + 30 + 900 + 64 s of CPU over 2 cores, 1288 s in all."""
    out = tmp_path / "budget.md"
    given = arguments(None, out, **{"--scratch-log": CASES / "scratch_progress.txt", "--scratch-step":
                                    CASES / "step.toml"})
    given = given[:given.index("--scratch")] + given[given.index("--scratch") + 2:]
    assert budget.main(given) == 0
    text = out.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| round 1 "))
    assert [cell.strip() for cell in row.strip("|").split("|")] == ["round 1", "20", "200", "64", "no"]
    assert (f"On sky130_fd_sc_hd sky130_fd_sc_hd__a2bb2o_1 pin A1_N the rule picks 800 steps per window with "
            f"`{CHANGED}`." in text)
    assert ("On sky130_fd_sc_hd sky130_fd_sc_hd__a2bb2o_1 pin B1 the rule picks 400 steps per window with ngspice's "
            "own tolerances." in text)
    assert "more than 21.5 minutes" in text
    assert "at least 21.5 min" in capsys.readouterr().out


def test_progress_log_without_progress_fails(tmp_path):
    log = tmp_path / "build.txt"
    log.write_text("jiage run took 10 s on 2 workers\n")
    with pytest.raises(budget.BudgetError, match="holds no progress line"):
        budget.read_progress(log)


def test_scratch_log_needs_its_sweep(measured, tmp_path, capsys):
    out = tmp_path / "budget.md"
    given = arguments(None, out, **{"--scratch-log": CASES / "scratch_progress.txt"})
    given = given[:given.index("--scratch")] + given[given.index("--scratch") + 2:]
    assert budget.main(given) == 1
    assert "--scratch-log needs --scratch-step" in capsys.readouterr().err


def test_unrun_faults_make_the_signoff_row_a_lower_bound(scratch, measured, tmp_path):
    """A scratch signoff run limited to the checks other than faults is scaled whole, and the total is said to be
    at least that figure."""
    report = next((scratch / "build" / "signoff").glob("sky130*/report.json"))
    data = json.loads(report.read_text())
    del data["checks"]["faults"]
    report.write_text(json.dumps(data))
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    text = out.read_text()
    assert "whose faults were not run" in text
    assert "The nine cells would take at least" in text


def test_failed_signoff_checks_are_named(scratch, measured, tmp_path):
    report = next((scratch / "build" / "signoff").glob("sky130*/report.json"))
    data = json.loads(report.read_text())
    data["verdict"] = "FAIL"
    next(iter(data["checks"].values()))["status"] = "fail"
    report.write_text(json.dumps(data))
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    failed = next(iter(data["checks"]))
    assert f"FAIL on sky130hd_nbti (failed: {failed})" in out.read_text()
    reason = "The scratch keeps the pending rows of the cells that it built."
    assert budget.main(arguments(scratch, out, **{"--scratch-verdicts": reason})) == 0
    assert f"(failed: {failed}). {reason}" in out.read_text()
    del next(iter(data["checks"].values()))["status"]
    report.write_text(json.dumps(data))
    assert budget.main(arguments(scratch, out)) == 1


# Aging-shift check

def test_check_estimate_scales_unchecked_cells(scratch, measured, tmp_path):
    """sky130 checked clkinv_8 at 60 s and a2bb2o_1 at 160 s on 8 arcs, so its other 30 arcs count at 20 s:
    (60 + 160 + 600) / 2 = 410 s. IHP checked inv_8 at 8 s and a21oi_1 at 24 s on 4 arcs, and its other 9 arcs
    count at 6 s: (8 + 24 + 54) / 2 = 43 s. make check's own 20 s of the check give way to these 453 s."""
    found = budget.read_scratch(scratch, all_kits())
    for entries in (found["check"]["cpu"], found["check"]["cpu"][::-1]):
        figures = budget.check_figures({**found["check"], "cpu": entries}, ARCS, INPUTS)
        assert figures["sky130_fd_sc_hd"]["per_arc_s"] == pytest.approx(20.0)
        assert figures["sky130_fd_sc_hd"]["nine_s"] == pytest.approx(410.0)
        assert figures["sg13g2_stdcell"]["nine_s"] == pytest.approx(43.0)

    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    text = out.read_text()
    rows = table_rows(text, "## 6 Aging-shift check", "## 7", "| sky130_fd_sc_hd ")
    assert rows[-1] == ["sky130_fd_sc_hd", "2", "20.0", "30", "6.8"]
    assert "it took 20 s of wall time on 2 workers and 35 s of ngspice CPU" in text
    assert "40 s of the sg13g2_stdcell signoff run and 150 s of the sky130_fd_sc_hd signoff run" in text
    checks = table_rows(text, "## 7", "The nine cells", "| stress operating points")
    assert checks[0][2] == budget.minutes(62.49 + 453 - 20)


def test_check_without_multi_input_cell_fails(scratch):
    found = budget.read_scratch(scratch, all_kits())
    check = {**found["check"], "cpu": [entry for entry in found["check"]["cpu"] if entry["cell"] != "sg13g2_a21oi_1"]}
    with pytest.raises(budget.BudgetError, match="checked no multi-input cell of sg13g2_stdcell"):
        budget.check_figures(check, ARCS, INPUTS)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("cpu"),                           "holds no CPU of the check's cells"),
    (lambda record: record["cpu"][0].pop("cpu_s"),               "cpu entry 0 has no cpu_s"),
    (lambda record: record["cpu"][1].update(cpu_s=-1.0),         "cpu entry 1: cpu_s is -1.0, not a time"),
    (lambda record: record["cpu"][2].update(kit="nokit"),        "names the kit nokit"),
    (lambda record: record.pop("tables"),                        "holds no table of the check"),
    (lambda record: record["tables"][1].pop("step_usage"),       "table 1 has no step_usage"),
])
def test_garbled_check_record_fails(scratch, change, message):
    path = scratch / "build" / "verify" / "aging_shift.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(budget.BudgetError, match=re.escape(message)):
        budget.read_scratch(scratch, all_kits())


def test_missing_check_record_fails(scratch):
    (scratch / "build" / "verify" / "aging_shift.json").unlink()
    with pytest.raises(budget.BudgetError, match="aging-shift record .* is missing"):
        budget.read_scratch(scratch, all_kits())


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("aging shift took 20 s on 2 workers, 35 s of ngspice CPU\n", ""),
     "holds 0 lines of the aging-shift check's time"),
    (lambda text: text.replace("== took 60 s: make check", "aging shift took 21 s on 2 workers, 35 s of ngspice CPU\n"
                                                          "== took 60 s: make check"),
     "holds 2 lines of the aging-shift check's time"),
    (lambda text: text.replace("PASS  faults       4 of 4 items passed, 40 s\n", ""),
     "no faults line in the signoff run of sg13g2_stdcell"),
])
def test_ci_log_without_check_figures_fails(scratch, measured, tmp_path, capsys, change, message):
    log = tmp_path / "ci.txt"
    log.write_text(change((CASES / "ci.txt").read_text()))
    assert budget.main(arguments(scratch, tmp_path / "budget.md", **{"--ci-log": log})) == 1
    assert message in capsys.readouterr().err


def slow_check(scratch):
    """a2bb2o_1's check at 1600 s on 8 arcs takes sky130's nine cells to (60 + 1600 + 200 * 30) / 2 = 3830 s, so
    the total passes 60 minutes."""
    path = scratch / "build" / "verify" / "aging_shift.json"
    record = json.loads(path.read_text())
    record["cpu"][1]["cpu_s"] = 1600.0
    path.write_text(json.dumps(record))
    return record


def test_estimate_over_the_limit_needs_the_next_lever(scratch, measured, tmp_path, capsys):
    slow_check(scratch)
    assert budget.main(arguments(scratch, tmp_path / "budget.md")) == 1
    assert "passes 60, so give the next lever's run of the check" in capsys.readouterr().err


def test_next_lever_measured(scratch, measured, tmp_path, capsys):
    """With the lever a2bb2o_1 takes 800 s, so sky130's nine cells take (30 + 800 + 100 * 30) / 2 = 1915 s, and
    the total falls by 3830 - 1915 = 1915 s less IHP's saving of (4 + 12 + 3 * 9) / 2 = 21.5 s."""
    record = slow_check(scratch)
    for entry in record["cpu"]:
        entry["cpu_s"] /= 2
    record["tables"][0]["step_usage"] = 0.064
    lever = tmp_path / "lever.json"
    lever.write_text(json.dumps(record))
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out, **{"--lever-check": lever, "--lever-label": "half the steps"})) == 0
    text = out.read_text()
    assert "The next lever is half the steps." in text
    rows = table_rows(text, "The next lever", "With the lever the worst", "| sky130_fd_sc_hd ")
    assert rows == [["sky130_fd_sc_hd", "200.0", "100.0", "63.8", "31.9"]]
    assert "the largest step error was 6.4 % of the bound" in text
    total = float(re.search(r"about ([\d.]+) minutes", text)[1])
    with_lever = float(re.search(r"With the lever of section 6 it would take ([\d.]+) minutes", text)[1])
    assert total - with_lever == pytest.approx((1915 + 21.5) / 60, abs=0.1)


def test_lever_needs_its_label(scratch, measured, tmp_path, capsys):
    lever = scratch / "build" / "verify" / "aging_shift.json"
    assert budget.main(arguments(scratch, tmp_path / "budget.md", **{"--lever-check": lever})) == 1
    assert "--lever-check and --lever-label go together" in capsys.readouterr().err


def test_failed_scratch_step_is_named(scratch, measured, tmp_path):
    """The scratch build's cells are unfinished, so a failed check there is reported, while the CI log must hold
    no failed step."""
    log = scratch / "ci.log"
    log.write_text(log.read_text() + "== python3 -m jiage.verify.aging_shift\n== FAILED: python3 -m jiage.verify."
                   "aging_shift\n== took 30 s: python3 -m jiage.verify.aging_shift\n")
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out, **{"--check-verdict": "Its side states are not finished."})) == 0
    assert ("The step `python3 -m jiage.verify.aging_shift` failed on the scratch build's cells, and its time is "
            "counted as measured. Its side states are not finished.") in out.read_text()

    ci = tmp_path / "ci.txt"
    ci.write_text((CASES / "ci.txt").read_text().replace("== took 60 s: make check", "== FAILED: make check\n"
                                                         "== took 60 s: make check"))
    with pytest.raises(budget.BudgetError, match="the step make check failed"):
        budget.read_ci_log(ci, budget.CI_STEPS)


# Sky130 signoff before and after the hot typical base

def signoff_log(tmp_path, name, sky130_s, faults_s, failed=False):
    text = (CASES / "ci.txt").read_text()
    text = text.replace("PASS  faults       3 of 3 items passed, 150 s",
                        f"PASS  faults       3 of 3 items passed, {faults_s} s")
    text = text.replace("== took 400 s: signoff run signoff/sky130hd_nbti.toml",
                        ("== FAILED: signoff run signoff/sky130hd_nbti.toml\n" if failed else "")
                        + f"== took {sky130_s} s: signoff run signoff/sky130hd_nbti.toml")
    path = tmp_path / name
    path.write_text(text)
    return path


def test_signoff_section_before_and_after(tmp_path):
    """The run before failed its lock check and is still read; the section is written once and replaced in place."""
    before = signoff_log(tmp_path, "before.log", 1066, 900, failed=True)
    after = signoff_log(tmp_path, "after.log", 533, 300)
    out = tmp_path / "budget.md"
    out.write_text("# CPU budget\n\n## 7 Estimate\n\nkept\n")
    words = ["signoff", "--before", before, "--before-label", "run one", "--after", after, "--after-label", "run two",
             "--out", out]
    assert budget.main([str(word) for word in words]) == 1
    assert out.read_text() == "# CPU budget\n\n## 7 Estimate\n\nkept\n"
    words += ["--why", "The lock check failed."]
    for _ in range(2):
        assert budget.main([str(word) for word in words]) == 0
    text = out.read_text()
    assert text.count(budget.SIGNOFF_SECTION) == 1 and text.startswith("# CPU budget\n\n## 7 Estimate\n\nkept\n\n")
    rows = table_rows(text, budget.SIGNOFF_SECTION, "The sky130 signoff run after", "| run ")[1:]
    assert rows == [["run one", "1066", "900", "120", "1700", "`signoff run signoff/sky130hd_nbti.toml`"],
                    ["run two", "533", "300", "120", "1700", "none"]]
    assert "The sky130 signoff run after takes 0.50 times its time before. The lock check failed." in text


def test_signoff_section_without_a_faults_line_fails(tmp_path, capsys):
    before = signoff_log(tmp_path, "before.log", 1066, 900)
    after = tmp_path / "after.log"
    after.write_text(before.read_text().replace("PASS  faults       3 of 3 items passed, 900 s\n", ""))
    out = tmp_path / "budget.md"
    out.write_text("# CPU budget\n")
    assert budget.main(["signoff", "--before", str(before), "--before-label", "one", "--after", str(after),
                        "--after-label", "two", "--out", str(out)]) == 1
    assert "has no faults line in the signoff run of sky130_fd_sc_hd" in capsys.readouterr().err
    assert out.read_text() == "# CPU budget\n"
