# ----------------------------------------------------------------------
#  test_budget.py   budget report from small hand-written runs
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from jiage import budget
from jiage.kit import all_kits

CASES = Path(__file__).parent / "cases" / "budget"

ARCS = {
    "sg13g2_stdcell":  {"sg13g2_inv_8": 1, "sg13g2_a21oi_1": 4, "sg13g2_mux2_1": 6, "sg13g2_ebufn_2": 3},
    "sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_8": 1, "sky130_fd_sc_hd__a2bb2o_1": 8,
                        "sky130_fd_sc_hd__mux2i_2": 8, "sky130_fd_sc_hd__fa_1": 20, "sky130_fd_sc_hd__ebufn_2": 2},
}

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
    return folder


@pytest.fixture
def measured(monkeypatch):
    monkeypatch.setattr(budget, "side_state_arcs", lambda kit: ARCS[kit.name])
    monkeypatch.setattr(budget, "measure_loads", lambda kits: {kit.name: LOADS[kit.name] for kit in kits})


def arguments(scratch, out, **changes):
    given = {"--run": CASES / "after.json", "--before": CASES / "before.json", "--step": CASES / "step.toml",
             "--ci-log": CASES / "ci.txt", "--ci-label": "a test log", "--scratch": scratch,
             "--scratch-label": "a test scratch build", "--label": "a test run", "--out": out, **changes}
    return [text for pair in given.items() for text in map(str, pair)]


# Whole report

def test_report_from_small_inputs(scratch, measured, tmp_path, capsys):
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    text = out.read_text()
    for title in ("## 1 Levers", "## 2 Step sweep", "## 3 Grids and check points", "## 4 Timed CI run on 2 cores",
                  "## 5 Scratch build", "## 6 Estimate for all nine cells"):
        assert title in text
    assert "The rule picks 400 steps per window for sky130_fd_sc_hd." in text
    assert "sky130_fd_sc_hd__a2bb2o_1 and" in text or "and sky130_fd_sc_hd__a2bb2o_1" in text

    # 120 + 775.93 + 62.87 + 1108 + 0 + 90 s, see the hand calculation below
    assert "about 35.9 minutes" in text
    assert "35.9 min" in capsys.readouterr().out


def test_points_before_come_from_the_shared_grid(scratch, measured, tmp_path):
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out)) == 0
    section = out.read_text().split("### 1.3")[1].split("### 1.4")[0]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in section.splitlines()
            if line.startswith("| sky130_fd_sc_hd__clkinv_8")]

    # 4 by 5 kept, 32 delay transients at the aged corner, so 12 check points on either edge
    aged = [row for row in rows if row[1] == "ss_100C_1v60_eol10y"]
    assert [row[3:] for row in aged] == [["rise", "20", "12", "12", "4"], ["fall", "20", "12", "9", "2"]]


# Estimate

def test_estimate_scales_by_arcs_in_either_order():
    first = {"cells": 5, "arcs": 40, "built": ["a", "b"], "built_arcs": 10, "cpu_s": 300.0, "stress_s": 2.0,
             "signoff_s": 200.0, "faults_s": 50.0}
    second = {"cells": 4, "arcs": 12, "built": ["c", "d"], "built_arcs": 4, "cpu_s": 40.0, "stress_s": 1.0,
              "signoff_s": 60.0, "faults_s": 20.0}
    steps = {"apt-get install": 30, "make install": 60, "make check": 50, "make test": 70}
    results = [budget.estimate({"one": first, "two": second}, steps),
               budget.estimate({"two": second, "one": first}, steps)]
    for rows, terms in results:
        assert terms["one"]["characterisation_s"] == pytest.approx(300.0 * 4 / 2)
        assert terms["two"]["characterisation_s"] == pytest.approx(40.0 * 3 / 2)
        assert terms["one"]["signoff_s"] == pytest.approx(150.0 * 4 + 50.0)
        assert terms["two"]["signoff_s"] == pytest.approx(40.0 * 3 + 20.0)
        assert rows["characterisation"] == pytest.approx(600.0 + 60.0)
        assert rows["checks"] == pytest.approx(2.0 * 4 / 2 + 1.0 * 3 / 2 + 50)
        assert rows["install"] == 90 and rows["tests"] == 70 and rows["studies"] == 0
        assert rows["extraction"] is None
    assert results[0][0] == results[1][0]


def test_characterisation_row_is_cpu_over_two_cores(scratch):
    kits = all_kits()
    found = budget.read_scratch(scratch, kits)
    figures = budget.kit_figures(found, ARCS)
    rows, terms = budget.estimate(figures, budget.read_ci_log(CASES / "ci.txt", budget.CI_STEPS))

    # sky130 decks other than stress took 40 + 120 + 105 + 5 s, and the cached one 50 s when it ran, on cells of
    # 1 + 8 arcs, of 39 in all
    assert figures["sky130_fd_sc_hd"]["cpu_s"] == pytest.approx(320.0)
    assert terms["sky130_fd_sc_hd"]["characterisation_s"] == pytest.approx(320.0 / 9 * 39 / 2)

    # IHP took 10 + 25 + 14 + 1 + 9 s on cells of 1 + 4 arcs, of 14 in all
    assert terms["sg13g2_stdcell"]["characterisation_s"] == pytest.approx(59.0 / 5 * 14 / 2)
    assert rows["characterisation"] == pytest.approx(693.33 + 82.6, abs=0.01)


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


def test_step_that_the_rule_does_not_pick_fails(scratch, measured, tmp_path, capsys):
    sweep = tmp_path / "step.toml"
    sweep.write_text((CASES / "step.toml").read_text().replace("steps_per_window = 400\nsingle_error     = 0.0020\n"
                                                               "cell", "steps_per_window = 200\nsingle_error     "
                                                               "= 0.0020\ncell", 1))
    out = tmp_path / "budget.md"
    assert budget.main(arguments(scratch, out, **{"--step": sweep})) == 1
    assert "the rule picks 400" in capsys.readouterr().err
    assert not out.exists()


# Record forms

def test_grids_not_a_list_fail(tmp_path):
    record = json.loads((CASES / "after.json").read_text())
    record["grids"] = {"inv tt A": record["grids"][0]}
    keyed = tmp_path / "run.json"
    keyed.write_text(json.dumps(record))
    with pytest.raises(budget.BudgetError, match="grids is not a list"):
        budget.read_run(keyed, all_kits())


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
