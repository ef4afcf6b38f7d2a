# ----------------------------------------------------------------------
#  test_datasheet.py   leakage lookups and the cells each part reads
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jiage import aging, datasheet, leftout
from jiage.kit import Pin, load_kit

OUTPUTS = [Pin("Y", "output", "!A")]
LEFTOUT = Path(__file__).resolve().parent / "cases" / "leftout"


@pytest.mark.parametrize("order", [0, 1])
def test_kit_value_by_state(order):
    """The kits' conditions name the output, which takes its function's value, whichever group comes first."""
    shipped = [("A&!Y", 1e-12), ("!A&Y", 2e-12)]
    if order:
        shipped.reverse()
    assert datasheet.kit_value(shipped, {"A": 1}, OUTPUTS) == 1e-12
    assert datasheet.kit_value(shipped, {"A": 0}, OUTPUTS) == 2e-12


def test_kit_value_needs_one_group():
    with pytest.raises(datasheet.DatasheetError, match="2 of the kit's leakage_power groups"):
        datasheet.kit_value([("A", 1e-12), ("!Y", 2e-12)], {"A": 1}, OUTPUTS)
    with pytest.raises(datasheet.DatasheetError, match="0 of the kit's leakage_power groups"):
        datasheet.kit_value([("!A", 1e-12)], {"A": 1}, OUTPUTS)


def report(folder, name, text, cell="inv"):
    path = folder / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True)
    items = [{"name": f"{cell}/tt/leakage/!A", "status": "pass", "text": text},
             {"name": f"{cell}/tt/leakage/mean", "status": "pass", "text": "the cell's figure is 1 pW"}]
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))


def test_signoff_leakage_read(build_folder):
    report(build_folder, "sky130hd_nbti", "Liberty gives 0.49 pW; all sources in ngspice give 26.36 pW at the "
                                          "configured gmin and 0.4635 pW at 1e-15")
    report(build_folder, "sg13g2_nbti", "Liberty gives 1 nW; all sources in ngspice give 1.5 nW at the "
                                        "configured gmin and 1.2 nW at 1e-15", "other")
    found = datasheet.signoff_leakage()
    assert found[("inv", "tt", "!A")] == (pytest.approx(26.36e-12), pytest.approx(0.4635e-12))
    assert found[("other", "tt", "!A")] == (pytest.approx(1.5e-9), pytest.approx(1.2e-9))


def test_signoff_leakage_unread_text_fails(build_folder):
    report(build_folder, "sky130hd_nbti", "Liberty gives 0.49 pW; ngspice gives 26 pW")
    report(build_folder, "sg13g2_nbti", "Liberty gives 0.49 pW; ngspice gives 26 pW")
    with pytest.raises(datasheet.DatasheetError, match="cannot read signoff's leakage item inv/tt/leakage/!A"):
        datasheet.signoff_leakage()


# Cells that the pending list leaves out

def measured(kit, corner, cell):
    path = kit.tables_out(kit.corner(corner), cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    grid = {"slews_s": [1e-11, 1e-10], "loads_f": [1e-15], "rounds": 2}
    path.write_text(json.dumps({"arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate", "state": ""}],
                                "grids": {"A": {"rise": grid, "fall": grid}}}))


def test_cells_only_where_written(build_folder, monkeypatch):
    """Every sky130 corner and the IHP typical corner are left out, so only their tables may be missing."""
    kit = load_kit("sg13g2_stdcell")
    for corner in ("slow_1p08V_125C", "slow_1p08V_125C_eol10y"):
        measured(kit, corner, "sg13g2_inv_8")
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "one_cell_typical")
    lines = datasheet.cells_part()
    starts = [number for number, line in enumerate(lines) if line.startswith("   * - ")]
    assert [lines[number] for number in starts] == ["   * - cell", "   * - sg13g2_inv_8", "   * - sg13g2_inv_8"]
    assert [lines[number + 1] for number in starts[1:]] == ["     - slow_1p08V_125C", "     - slow_1p08V_125C_eol10y"]
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "nothing")
    with pytest.raises(datasheet.DatasheetError, match="typ_1p20V_25C/sg13g2_inv_8.json is missing"):
        datasheet.cells_part()


def test_shifts_skip_aged_corner_of_listed_twin(build_folder, monkeypatch):
    shift = build_folder / "shift" / "slow_1p08V_125C_eol10y" / "sg13g2_inv_8.json"
    shift.parent.mkdir(parents=True)
    shift.write_text(json.dumps({"XP0": {"dvth_v": 0.018, "probability": 0.5, "field_mv_cm": 6.1, "dc_v": 0.036,
                                         "duty": 0.5}}))
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "sky130_twin")
    lines = datasheet.shifts_part(aging.load_parameters())
    assert "   * - sg13g2_inv_8" in lines and "   * - sky130_fd_sc_hd__clkinv_8" not in lines


def test_no_written_cell_fails(build_folder, monkeypatch):
    report(build_folder, "sky130hd_nbti", "Liberty gives 0.49 pW; all sources in ngspice give 26.36 pW at the "
                                          "configured gmin and 0.4635 pW at 1e-15")
    report(build_folder, "sg13g2_nbti", "Liberty gives 0.49 pW; all sources in ngspice give 26.36 pW at the "
                                        "configured gmin and 0.4635 pW at 1e-15")
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "every_cell")
    with pytest.raises(datasheet.DatasheetError, match="no corner of any kit has a written cell"):
        datasheet.leakage_part()


def test_unreadable_list_fails(build_folder, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "unknown_cell")
    assert datasheet.main(["--out", str(tmp_path / "datasheet.rst")]) == 1
    assert "tests/cases/leftout/unknown_cell line 3" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


# Aging-shift part

def shift_row(kit, table, usage, step_usage):
    return {"kit": kit, "corner": "aged", "cell": f"{kit}_inv", "arc": "A>Y", "table": table, "slew_s": 1e-9,
            "load_f": 1e-13, "direct_fresh_s": 100e-12, "direct_aged_s": 104e-12, "library_fresh_s": 100e-12,
            "library_aged_s": 104e-12 + usage * 0.8e-12, "usage": usage, "step_usage": step_usage}


def shift_record(build_folder, rows, **drop):
    """The check's record of these rows, with one table entry a table as the check writes it."""
    tables = {}
    for row in rows:
        tables.setdefault((row["kit"], row["table"]), []).append(row)
    tables = [{key: max(found, key=lambda row: row["usage"])[key]
               for key in ("kit", "corner", "cell", "arc", "table", "slew_s", "load_f", "usage")}
              | {"points": len(found), "step_usage": max(row["step_usage"] or 0 for row in found),
                 "direct_shift_s": 4e-12, "library_shift_s": 4.5e-12}
              for found in tables.values()]
    found = {"rows": rows, "tables": tables, "steps": 4000, "fine_steps": 16000}
    path = build_folder / "verify" / "aging_shift.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({key: value for key, value in found.items() if key not in drop}))


@pytest.mark.parametrize("order", [1, -1])
def test_aging_part_worst_per_kit(build_folder, order):
    rows = [shift_row("one", "cell_rise", 0.3, 0.05), shift_row("one", "cell_fall", 0.6, 0.01),
            shift_row("two", "cell_rise", 0.2, None), shift_row("two", "cell_rise", 0.15, 0.01),
            shift_row("two", "rise_transition", 0.1, 0.02)][::order]
    shift_record(build_folder, rows)
    lines = datasheet.aging_part()
    per_kit = lines[lines.index("   * - kit"):]
    found = [per_kit[number:number + 6] for number, line in enumerate(per_kit) if line in ("   * - one", "   * - two")]
    assert sorted(found) == [
        ["   * - one", "     - 2", "     - one_inv cell_fall", "     - 60", "     - one_inv cell_rise", "     - 5.0"],
        ["   * - two", "     - 3", "     - two_inv cell_rise", "     - 20", "     - two_inv rise_transition",
         "     - 2.0"]]


def test_aging_part_old_record_fails(build_folder):
    shift_record(build_folder, [shift_row("one", "cell_rise", 0.3, 0.05)], tables=True)
    with pytest.raises(datasheet.DatasheetError, match="has no tables"):
        datasheet.aging_part()

    path = build_folder / "verify" / "aging_shift.json"
    shift_record(build_folder, [shift_row("one", "cell_rise", 0.3, 0.05)])
    record = json.loads(path.read_text())
    del record["tables"][0]["library_shift_s"]
    path.write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match="a table without library_shift_s"):
        datasheet.aging_part()
