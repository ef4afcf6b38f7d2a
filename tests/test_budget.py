# ----------------------------------------------------------------------
#  test_budget.py   budget report and reference deck, small inputs
# ----------------------------------------------------------------------

import itertools
import json
import shutil
from pathlib import Path

import pytest

from jiage import budget, machine
from jiage.kit import load_kit

CASES = Path(__file__).parent / "cases" / "budget"

# Side-state arcs and input pins of every cell, as budget.cell_figures reads them from the shipped views
FIGURES = {
    "sg13g2_stdcell":  {"sg13g2_inv_8": (1, 1), "sg13g2_a21oi_1": (5, 3), "sg13g2_mux2_1": (6, 3),
                        "sg13g2_ebufn_2": (2, 2)},
    "sky130_fd_sc_hd": {"sky130_fd_sc_hd__clkinv_8": (1, 1), "sky130_fd_sc_hd__a2bb2o_1": (12, 4),
                        "sky130_fd_sc_hd__mux2i_2": (6, 3), "sky130_fd_sc_hd__fa_1": (18, 3),
                        "sky130_fd_sc_hd__ebufn_2": (2, 2)},
}


# Inputs

@pytest.fixture
def runs(tmp_path, monkeypatch):
    """The three run folders laid out as a run leaves them. The cases keep other names, because build/ and *.log
    are ignored by git."""
    monkeypatch.setattr(budget, "cell_figures", lambda kit: FIGURES[kit.name])
    for role in ("ci", "before", "scratch"):
        shutil.copytree(CASES / role, tmp_path / role / "build")
        for path in (tmp_path / role).rglob("*.txt"):
            path.rename(path.with_suffix(".log"))
    for role in ("ci", "before"):
        shutil.copyfile(CASES / f"{role}.txt", tmp_path / f"{role}.log")
    return tmp_path


def arguments(folder, **changes):
    given = {"--ci": folder / "ci", "--ci-log": folder / "ci.log", "--ci-label": "a test CI",
             "--before": folder / "before", "--before-log": folder / "before.log", "--before-label": "a test CI before",
             "--scratch": folder / "scratch", "--scratch-label": "a test scratch build", "--out": folder / "budget.md",
             **changes}
    return [str(text) for pair in given.items() if pair[1] is not None for text in pair]


def fails(folder, capsys, **changes):
    assert budget.main(arguments(folder, **changes)) == 1
    return capsys.readouterr().err


def table_rows(path, columns):
    return [cells for line in path.read_text().splitlines() if line.startswith("| ")
            for cells in [[cell.strip() for cell in line.strip("|").split("|")]] if len(cells) == columns]


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Whole report

def test_report_from_small_inputs(runs, capsys):
    assert budget.main(arguments(runs)) == 0
    text = (runs / "budget.md").read_text()
    for title in ("## 1 Machines", "## 2 Timed CI run", "## 3 Aging-shift check", "## 4 Planted faults",
                  "## 5 Scratch build", "## 6 Estimate for all nine cells"):
        assert title in text
    assert "a test scratch build (reference deck 1.300 s)" in text
    assert "| scratch build | a test scratch build | outside git | 2 of 8 |" in text
    assert "`signoff run signoff/sky130hd_nbti.toml` in the run before failed" in text

    # Characterisation on 2 cores. Sky130: 300 + 1200 + 600 s built, and its multi-input cells take 1800 s over
    # 12 + 6 arcs, 100 s an arc, so fa_1 and ebufn_2 add 20 arcs, 2000 s; 4100 / 2 = 2050 s. IHP: 60 + 500 + 600
    # s, 1100 s over 11 arcs, ebufn_2 adds 200 s; 1360 / 2 = 680 s. 2730 s is 45.5 min, and 77.8 at 1.71 times.
    assert ["delay, slew, capacitance, leakage and energy, 9 cells, 6 corners", "25", "45.5", "77.8",
            "scratch build's cells as measured, the rest scaled by arcs"] in table_rows(runs / "budget.md", 5)

    # Total: install 60, characterisation 2730, stress 20 + 7 with check 2190 + 610 and make check 400 - 150,
    # signoff 19 * 39 / 19 + 12 * 14 / 12 + 500 + 150 = 703, tests 100; 6670 s
    assert "about 111.2 minutes on 2 cores, over the 55 planned, and 190.1 on the slower machine" in text
    assert "111.2 min against 55, 190.1 min at 1.71 times slower" in capsys.readouterr().out


def test_faults_before_and_after(runs):
    assert budget.main(arguments(runs)) == 0
    assert table_rows(runs / "budget.md", 8)[1:] == [
        ["sky130_fd_sc_hd", "shift_on_nmos", "33", "175", "not recorded", "32", "70", "12 of 20"],
        ["sky130_fd_sc_hd", "shift_sign", "31", "180", "not recorded", "30", "40", "5 of 20"],
        ["sg13g2_stdcell", "shift_criterion_loose", "46", "26", "not recorded", "not run", "", ""],
        ["sg13g2_stdcell", "shift_sign", "47", "25", "not recorded", "45", "12", "2 of 4"]]


def test_check_rows_beside_the_earlier_figures(runs):
    assert budget.main(arguments(runs)) == 0
    rows = {cells[1]: cells[2:] for cells in table_rows(runs / "budget.md", 10)}

    # clkinv_8 over two corners, 200 s on one arc; a2bb2o_1 at the kit's multi-input figure of 111 s
    assert rows["sky130_fd_sc_hd__clkinv_8"] == ["1", "8", "4", "200.0", "200.0", "233.0", "77.7", "1.4"]
    assert rows["sky130_fd_sc_hd__a2bb2o_1"] == ["12", "24", "24", "1320.0", "110.0", "111.0", "37.0", "12.0"]
    assert ("against the check's limit of 10 % of it. On the scratch build it is 30.0 %, on sg13g2_mux2_1."
            in (runs / "budget.md").read_text())


def test_trial_without_scratch_build_fails_and_says_so(runs, capsys):
    err = fails(runs, capsys, **{"--scratch": None, "--scratch-label": None})
    assert "no nine-cell estimate" in err
    text = (runs / "budget.md").read_text()
    assert "Without a scratch build no estimate is made for the nine cells" in text
    assert text.count("no scratch build was given") == 3


# Machine records

@pytest.mark.parametrize("role", ["ci", "before", "scratch"])
def test_missing_machine_record_fails_naming_the_folder(runs, capsys, role):
    (runs / role / "build" / "budget" / "machine.json").unlink()
    assert f"the run folder {runs / role} has no usable machine record" in fails(runs, capsys)


@pytest.mark.parametrize("text", ["{\"reference_cpu_s\": 1.2,", "{\"reference_cpu_s\": \"fast\"}", "[]",
                                  "{\"reference_cpu_s\": 0.0, \"runs_cpu_s\": [], \"cpu_count\": 8, \"cpus\": [2],"
                                  " \"date\": \"d\", \"commit\": null}"])
def test_garbled_machine_record_fails_naming_the_folder(runs, capsys, text):
    (runs / "scratch" / "build" / "budget" / "machine.json").write_text(text)
    assert f"the run folder {runs / 'scratch'} has no usable machine record" in fails(runs, capsys)


# Logs

@pytest.mark.parametrize("old, new", [
    ("== took 400 s: make check", "== took 400s: make check"),
    ("== took 100 s: make test\n", ""),
    ("== took 1660 s: .ci/run", "== took 1660 s: make check"),
    ("aging shift took 150 s on 2 workers, 290 s", "aging shift took 150 s on two workers, 290 s"),
])
def test_ci_log_with_unparsed_or_missing_step_fails(runs, capsys, old, new):
    replace_line(runs / "ci.log", old, new)
    assert str(runs / "ci.log") in fails(runs, capsys)


@pytest.mark.parametrize("name, old", [("build.log", "jiage run took 30 s on 2 workers\n"),
                                       ("command.log", "aging shift took 40 s")])
def test_fault_log_without_its_timing_line_fails(runs, capsys, name, old):
    path = runs / "ci" / "build" / "signoff" / "sky130hd_nbti" / "faults" / "shift_sign" / name
    replace_line(path, old, "")
    assert f"the fault log {path} holds 0 timing lines" in fails(runs, capsys)


# Estimate

def test_nine_cells_takes_the_multi_input_cells_in_either_order():
    figures = FIGURES["sky130_fd_sc_hd"]
    measured = {"sky130_fd_sc_hd__clkinv_8": 300.0, "sky130_fd_sc_hd__a2bb2o_1": 1200.0,
                "sky130_fd_sc_hd__mux2i_2": 600.0}
    for order in itertools.permutations(measured):
        assert budget.nine_cells({cell: measured[cell] for cell in order}, figures, "test") == pytest.approx(4100.0)


def test_nine_cells_cannot_scale_from_an_inverter_alone():
    with pytest.raises(budget.BudgetError, match="no cell can be scaled"):
        budget.nine_cells({"sg13g2_inv_8": 60.0}, FIGURES["sg13g2_stdcell"], "test")
    with pytest.raises(budget.BudgetError, match="sg13g2_mux2_1"):
        budget.nine_cells({"sg13g2_inv_8": 60.0, "sg13g2_a21oi_1": 500.0, "sg13g2_mux2_1": 0.0,
                           "sg13g2_ebufn_2": 80.0}, FIGURES["sg13g2_stdcell"], "test")


@pytest.mark.parametrize("steps", [(0.12, 0.05), (0.05, 0.12)])
def test_largest_step_error_of_a_cell_in_either_order(tmp_path, steps):
    cell = "sky130_fd_sc_hd__a2bb2o_1"
    record = {"cpu": [{"kit": "sky130_fd_sc_hd", "cell": cell, "decks": 2, "decks_run": 1, "cpu_s": 10.0}],
              "tables": [{"kit": "sky130_fd_sc_hd", "cell": cell, "step_usage": step} for step in steps]}
    (tmp_path / "aging_shift.json").write_text(json.dumps(record))
    found = budget.read_check(tmp_path / "aging_shift.json", [load_kit("sky130_fd_sc_hd")])
    assert found[("sky130_fd_sc_hd", cell)]["step"] == 0.12


# Reference deck

@pytest.mark.parametrize("runs_cpu_s", list(itertools.permutations([1.0, 3.0, 1.5])))
def test_reference_is_the_median_in_every_order(monkeypatch, tmp_path, capsys, runs_cpu_s):
    given = iter(runs_cpu_s)
    monkeypatch.setattr(machine, "run_once", lambda kit, text: next(given))
    monkeypatch.setattr(machine, "BUILD", tmp_path)
    assert machine.main() == 0
    record = json.loads((tmp_path / "budget" / "machine.json").read_text())
    assert record["reference_cpu_s"] == 1.5 and record["runs_cpu_s"] == list(runs_cpu_s)
    assert "reference deck: 1.500 s of ngspice CPU, median of 3 runs" in capsys.readouterr().out


@pytest.mark.parametrize("script", ["echo 'Error: unknown subckt'; exit 1", "echo 'no measure here'", ""])
def test_failed_or_unparsed_reference_run_fails(monkeypatch, tmp_path, capsys, script):
    (tmp_path / "bin").mkdir()
    if script:
        (tmp_path / "bin" / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
        (tmp_path / "bin" / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(machine, "BUILD", tmp_path)
    monkeypatch.setattr(machine.spice, "BUILD", tmp_path)
    assert machine.main() == 1
    assert "machine: " in capsys.readouterr().err
    assert not (tmp_path / "budget" / "machine.json").exists()


def test_one_real_run_of_the_reference_deck():
    kit = load_kit(machine.KIT)
    assert machine.run_once(kit, machine.deck_text(kit)) > 0
