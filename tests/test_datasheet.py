# ----------------------------------------------------------------------
#  test_datasheet.py   leakage lookups and the cells each part reads
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jiage import aging, datasheet, leftout
from jiage.kit import Kit, Pin, load_kit

pytestmark = pytest.mark.usefixtures("inverters_built")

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
    path.write_text(json.dumps({"arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate", "state": {},
                                          "grids": {"rise": grid, "fall": grid}}]}))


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
    """sky130's slow twin is left out, so its aged corner is skipped and the hot typical base's is kept."""
    for corner, cell in (("slow_1p08V_125C_eol10y", "sg13g2_inv_8"),
                         ("tt_100C_1v80_eol10y", "sky130_fd_sc_hd__clkinv_8")):
        shift = build_folder / "shift" / corner / f"{cell}.json"
        shift.parent.mkdir(parents=True)
        shift.write_text(json.dumps({"XP0": {"dvth_v": 0.018, "probability": 0.5, "field_mv_cm": 6.1,
                                             "dc_v": 0.036, "duty": 0.5}}))
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "sky130_twin")
    lines = datasheet.shifts_part(aging.load_parameters())
    corners = [lines[number + 1] for number, line in enumerate(lines) if line.startswith("   * - s")]
    assert corners == ["     - slow_1p08V_125C_eol10y", "     - tt_100C_1v80_eol10y"]
    assert "as python3 -m jiage.cli run (make library) made them in the run named in section 1" in lines[3]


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


# Side states as Liberty writes them

def state_arc(sense, state, default):
    grid = {"slews_s": [1e-11, 1e-10, 1e-9], "loads_f": [1e-15, 1e-14], "rounds": 2}
    return {"pin": "S", "output": "X", "sense": sense, "state": state, "default_timing": default,
            "grids": {"rise": grid, "fall": grid}}


def test_cells_write_each_when_as_liberty_does(build_folder, tmp_path, monkeypatch):
    """The side states {'A0': 1, 'A1': 0} and {'A0': 0, 'A1': 1} are written as the Liberty file's when, and the
    state that carries default_timing says so."""
    monkeypatch.setattr(Kit, "built", property(lambda kit: ["sg13g2_mux2_1"] if kit.name == "sg13g2_stdcell"
                                               else []))
    pending(tmp_path, monkeypatch, SKY130_OUT)
    kit = load_kit("sg13g2_stdcell")
    arcs = [state_arc("negative_unate", {"A0": 1, "A1": 0}, False), state_arc("positive_unate", {"A0": 0, "A1": 1},
                                                                               True)]
    for corner in kit.corners:
        path = kit.tables_out(corner, "sg13g2_mux2_1")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"arcs": arcs}))
    rows = [row[:5] for row in rows_of(datasheet.cells_part())]
    assert len(rows) == len(kit.corners)
    assert rows[0][2] == ("S to X negative_unate when A0 & !A1, "
                          "S to X positive_unate when !A0 & A1 (default_timing)")
    assert rows[0][3] == ("S [A0 & !A1] rise 3 x 2, S [A0 & !A1] fall 3 x 2, S [!A0 & A1] rise 3 x 2, "
                          "S [!A0 & A1] fall 3 x 2")
    assert not any("{" in row[2] or "=" in row[3] for row in rows)
    assert datasheet.arc_label(arcs[1]) == "S to X when !A0 & A1"
    assert datasheet.arc_label({"pin": "A", "output": "Y", "state": {}}) == "A to Y"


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
    found = {"rows": rows, "tables": tables, "edge_steps": 20, "crossing_s": 0.02e-12, "fine_factor": 2}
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
    start = lines.index("   * - cell", lines.index("   * - kit"))
    assert lines[start - 5].endswith("made by python3 -m jiage.verify.aging_shift (make check) in the run named in "
                                     "section 1.")
    found = [lines[number:number + 7] for number, line in enumerate(lines[start:], start) if line.endswith("_inv")]
    assert sorted(found) == [
        ["   * - one_inv", "     - aged", "     - 2", "     - 2", "     - A>Y cell_fall", "     - 60", "     - 5.0"],
        ["   * - two_inv", "     - aged", "     - 2", "     - 3", "     - A>Y cell_rise", "     - 20", "     - 2.0"]]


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


# Aged entries below their fresh twins

SKY130_OUT = "sky130hd_nbti:liberty:*/*/present   every sky130 cell left out for this test\n"
SLOW_OUT   = ("sky130hd_nbti:liberty:ss_100C_1v60/present   slow corner left out for this test\n"
              "sky130hd_nbti:liberty:ss_100C_1v60_eol10y/present   its aged corner\n")


def pending(tmp_path, monkeypatch, text):
    path = tmp_path / "pending"
    path.write_text(text)
    monkeypatch.setattr(leftout, "PENDING", path)


def timing_record(kit, corner, cell, tables, sha="fresh", slews=(1e-11, 2.4e-9), loads=(1e-15, 1e-13)):
    """A table record of one inverter arc whose four timing tables are the given rows."""
    path = kit.tables_out(kit.corner(corner), cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    grid = {"slews_s": list(slews), "loads_f": list(loads), "rounds": 1}
    arc = {"pin": "A", "output": "Y", "sense": "negative_unate", "state": {}, "tables": tables,
           "grids": {"rise": grid, "fall": grid}}
    path.write_text(json.dumps({"arcs": [arc], "netlist_sha256": sha}))


def inverter_tables(delay_rise, delay_fall, transition=((20e-12, 30e-12), (40e-12, 50e-12))):
    return {"cell_rise": delay_rise, "cell_fall": delay_fall, "rise_transition": transition,
            "fall_transition": transition}


FRESH_DELAY = ((30e-12, 60e-12), (135e-12, 170e-12))


def twin_records(build_folder, aged_fall, **aged_options):
    kit = load_kit("sg13g2_stdcell")
    timing_record(kit, "slow_1p08V_125C", "sg13g2_inv_8", inverter_tables(FRESH_DELAY, FRESH_DELAY))
    timing_record(kit, "slow_1p08V_125C_eol10y", "sg13g2_inv_8", inverter_tables(
        ((31e-12, 61e-12), (150e-12, 190e-12)), aged_fall), "aged", **aged_options)


def threshold_record(build_folder, commit="abc1234", **entry):
    path = build_folder / "studies" / "logic_threshold.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    found = {"kit": "sg13g2_stdcell", "cell": "sg13g2_inv_8", "corner": "slow_1p08V_125C_eol10y", "measured": True,
             "fresh_netlist_sha256": "fresh", "aged_netlist_sha256": "aged", "fresh_v": 0.550, "aged_v": 0.540,
             "shift_v": -0.010} | entry
    path.write_text(json.dumps({"generator": "jiage/studies/logic_threshold.py", "commit": commit, "cells": [found]}))


def rows_of(lines):
    starts = [number for number, line in enumerate(lines) if line.startswith("   * - ")]
    return [[line[7:] for line in lines[number:number + 10]] for number in starts[1:]]


def test_faster_table_and_hand_figure(build_folder, tmp_path, monkeypatch):
    """At 2.4 ns and 1.08 V the input ramp runs 0.27 V/ns, so -10 mV on a rising input is -37.04 ps. The cell_fall
    entries at 2.4 ns are 10 and 5 ps faster, and cell_rise is slower everywhere."""
    pending(tmp_path, monkeypatch, SKY130_OUT)
    twin_records(build_folder, ((29e-12, 61e-12), (125e-12, 165e-12)))
    threshold_record(build_folder)
    lines = datasheet.faster_part()
    rows = rows_of(lines)
    assert [row[:4] for row in rows] == [["sg13g2_inv_8", "slow_1p08V_125C_eol10y", "A to Y", "cell_fall"]]
    assert rows[0][4:10] == ["3 of 4", "-10.00", "2.4000", "0.0010", "135.00", "-37.04"]
    assert "hold analysis" in lines[0] and "logic_threshold.py at commit abc1234" in lines[0]
    cause = next(line for line in lines if line.startswith("On sg13g2_inv_8"))
    assert "-37.0 ps against the table's -10.0 ps" in cause and "far off, at 3.70 times" in cause


@pytest.mark.parametrize("aged_s, words", [
    (100e-12, ["-37.0 ps against the table's -35.0 ps", "same sign and is 6 % larger", "accounts for it",
               "fresh V_inv 37.0 ps after its half-supply point"]),
    (110e-12, ["-37.0 ps against the table's -25.0 ps", "same sign but is 48 % larger", "rough size only"]),
])
def test_hand_figure_against_the_table(build_folder, tmp_path, monkeypatch, aged_s, words):
    pending(tmp_path, monkeypatch, SKY130_OUT)
    twin_records(build_folder, ((29e-12, 61e-12), (aged_s, 165e-12)))
    threshold_record(build_folder)
    cause = next(line for line in datasheet.faster_part() if line.startswith("On sg13g2_inv_8"))
    assert all(word in cause for word in words)


def test_no_faster_entry(build_folder, tmp_path, monkeypatch):
    pending(tmp_path, monkeypatch, SKY130_OUT)
    twin_records(build_folder, ((31e-12, 61e-12), (136e-12, 171e-12)))
    threshold_record(build_folder)
    assert datasheet.faster_part()[0].startswith("No aged entry")


@pytest.mark.parametrize("change, message", [
    ("no record", "logic_threshold.json is missing"),
    ("other cell", "holds no sg13g2_inv_8 at slow_1p08V_125C_eol10y"),
    ("other netlist", "on other netlists"),
    ("no figure", "holds no shift_v"),
    ("no commit", "names no commit"),
    ("other axes", "not on the same axes"),
])
def test_faster_part_needs_its_records(build_folder, tmp_path, monkeypatch, change, message):
    pending(tmp_path, monkeypatch, SKY130_OUT)
    twin_records(build_folder, ((29e-12, 61e-12), (125e-12, 165e-12)),
                 **({"loads": (1e-15, 2e-13)} if change == "other axes" else {}))
    if change == "other cell":
        threshold_record(build_folder, cell="sg13g2_a21oi_1")
    elif change == "other netlist":
        threshold_record(build_folder, aged_netlist_sha256="older")
    elif change == "no figure":
        threshold_record(build_folder, shift_v=float("nan"))
    elif change == "no commit":
        threshold_record(build_folder, commit="")
    elif change != "no record":
        threshold_record(build_folder)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.faster_part()


def test_unmeasured_cell_has_no_hand_figure(build_folder, tmp_path, monkeypatch):
    pending(tmp_path, monkeypatch, SKY130_OUT)
    twin_records(build_folder, ((29e-12, 61e-12), (125e-12, 165e-12)))
    threshold_record(build_folder, measured=False, reason="it has 2 inputs")
    lines = datasheet.faster_part()
    assert rows_of(lines)[0][9] == "not measured"
    assert not any(line.startswith("On sg13g2_inv_8") for line in lines)


# Corners of several aging bases

def test_corners_without_cells(tmp_path, monkeypatch):
    pending(tmp_path, monkeypatch, SLOW_OUT)
    lines = datasheet.corners_part()
    liberty = {lines[number + 1][7:]: lines[number + 6][7:] for number, line in enumerate(lines)
               if line == "   * - sky130_fd_sc_hd"}
    assert liberty == {"tt_025C_1v80": "sky130_fd_sc_hd__tt_025C_1v80.lib",
                       "tt_100C_1v80": "sky130_fd_sc_hd__tt_100C_1v80.lib",
                       "ss_100C_1v60": "none, no cell",
                       "tt_100C_1v80_eol10y": "sky130_fd_sc_hd__tt_100C_1v80_eol10y.lib",
                       "ss_100C_1v60_eol10y": "none, no cell"}
    text = " ".join(datasheet.design_text(datasheet.all_kits()))
    assert "slow_1p08V_125C of sg13g2_stdcell and tt_100C_1v80 and ss_100C_1v60 of sky130_fd_sc_hd" in text
    assert ("leaves every built cell out of ss_100C_1v60 and ss_100C_1v60_eol10y, which hold no cell, and the "
            "kit's first base is tt_100C_1v80") in text


# Kit-agreement rows

def agreement(corners, results, variants=("product",)):
    return {"kit": "sky130_fd_sc_hd", "corners": list(corners), "cells": ["one", "two"],
            "variants": [{"name": name} for name in variants],
            "results": [{"cell": cell, "corner": corner, "variant": variant, "models": "combined",
                         "steps_factor": 1} for cell, corner, variant in results]}


def test_agreement_rows_in_kit_order():
    """A rerun that adds tt_100C_1v80 at the end of the record, with the product's netlist alone."""
    results = [(cell, corner, "product") for corner in ("tt_025C_1v80", "ss_100C_1v60") for cell in ("two", "one")]
    results += [("one", "tt_100C_1v80", "product"), ("two", "tt_100C_1v80", "product")]
    study = agreement(["tt_025C_1v80", "ss_100C_1v60", "tt_100C_1v80"], results)
    found = [(entry["cell"], entry["corner"]) for entry in datasheet.product_results(study)]
    assert found == [("one", "tt_025C_1v80"), ("one", "tt_100C_1v80"), ("one", "ss_100C_1v60"),
                     ("two", "tt_025C_1v80"), ("two", "tt_100C_1v80"), ("two", "ss_100C_1v60")]


def test_agreement_rows_skip_other_netlists():
    results = [(cell, corner, variant) for variant in ("rc_first", "product") for cell in ("one", "two")
               for corner in ("tt_025C_1v80", "ss_100C_1v60")]
    study = agreement(["tt_025C_1v80", "ss_100C_1v60"], results, ("product", "rc_first"))
    assert len(datasheet.product_results(study)) == 4


@pytest.mark.parametrize("corners, results, message", [
    (["tt_025C_1v80", "tt_100C_1v80"], [("one", "tt_025C_1v80"), ("two", "tt_025C_1v80"), ("one", "tt_100C_1v80")],
     "no result of two at tt_100C_1v80"),
    (["tt_025C_1v80"], [("one", "tt_025C_1v80"), ("two", "tt_025C_1v80"), ("one", "tt_025C_1v80")], "twice"),
    (["tt_025C_1v80"], [("one", "tt_025C_1v80"), ("two", "tt_025C_1v80"), ("one", "typ_1p20V_25C")],
     "no fresh corner"),
])
def test_agreement_rows_refuse_gaps(corners, results, message):
    study = agreement(corners, [(cell, corner, "product") for cell, corner in results])
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.product_results(study)


# Worst arc against signoff's direct runs

def arc_item(name, table_ps, runs):
    return {"name": name, "status": "pass", "text": "", "table_ps": table_ps, "ngspice_ps": runs}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_of_each_cell_against_its_slowest_state(order):
    """mux's S arc is held to the slower of the two side states that signoff ran, 172.4 ps, so it is exact there,
    while its A0 arc is 1 % off; inv's two arcs are 2 % and 3 % off. Either order of the states and of the items
    gives the same worst arc per cell."""
    items = [arc_item("mux/tt/delay/S-Y/fall", 172.4, [78.3, 172.4]),
             arc_item("mux/tt/delay/A0-Y/fall", 101.0, [100.0, 100.0]),
             arc_item("inv/tt/delay/A-Y/fall", 20.4, [20.0, 20.0]),
             arc_item("inv/tt/delay/A-Y/rise", 30.9, [30.0, 30.0])]
    if order:
        items = [{**item, "ngspice_ps": item["ngspice_ps"][::-1]} for item in reversed(items)]
    worst = datasheet.worst_arc_by_cell({"checks": {"arcs": {"items": items}}})
    assert {cell: (entry[1], round(entry[0], 6)) for cell, entry in worst.items()} == {
        "mux": ("mux/tt/delay/A0-Y/fall", 1.0), "inv": ("inv/tt/delay/A-Y/rise", 3.0)}
    assert datasheet.worst_arc({"checks": {"arcs": {"items": items}}})[1] == "inv/tt/delay/A-Y/rise"


def test_report_without_compared_arc_fails():
    with pytest.raises(datasheet.DatasheetError, match="no compared arc"):
        datasheet.worst_arc_by_cell({"checks": {"arcs": {"items": [{"name": "x", "status": "pass", "text": ""}]}}})


# Own median against the kit

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Two side states of S on their own grids, every corner of each table unlike the others. P is the slower at small
# slews and Q at large ones.
P_GRID = {"slews_s": [1.0, 2.0, 4.0], "loads_f": [1.0, 3.0]}
P_ROWS = [[10.0, 14.0], [12.0, 17.0], [20.0, 29.0]]
Q_GRID = {"slews_s": [1.0, 3.0, 4.0], "loads_f": [1.0, 2.0, 3.0]}
Q_ROWS = [[6.0, 8.0, 11.0], [13.0, 16.0, 21.0], [22.0, 26.0, 37.0]]


def written_arc(pin, state, sense, rows, grid=P_GRID, output="Y"):
    return {"pin": pin, "output": output, "state": state, "sense": sense, "grids": {"rise": grid, "fall": grid},
            "tables": {name: rows for name in TIMING}}


def two_states(order):
    found = [written_arc("S", {"A": 1}, "positive_unate", P_ROWS),
             written_arc("S", {"A": 0}, "positive_unate", Q_ROWS, Q_GRID)]
    return found[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_written_value_is_the_slowest_state_at_each_point(order):
    """At slew 1.5 and load 2.5, P reads 0.25 * 10 + 0.75 * 14 between its first two slews, 14.375 against Q's
    11.75. At slew 3.5 and load 2.5, in the last slew and load intervals of Q's grid and the last of P's, P reads
    24 and Q 0.25 * (16 + 21 + 26 + 37) = 25. Whichever state is listed first, the slower one is taken."""
    arcs = two_states(order)
    assert datasheet.written_value(arcs, "cell_rise", 1.5, 2.5) == pytest.approx(14.375)
    assert datasheet.written_value(arcs, "fall_transition", 3.5, 2.5) == pytest.approx(25.0)
    assert datasheet.written_value(arcs[:1], "cell_rise", 3.5, 2.5) == pytest.approx(24.0 if order == 1 else 25.0)
    assert datasheet.written_value(arcs, "cell_rise", 4.0 * (1 + 1e-12), 3.0) == pytest.approx(37.0)


def test_written_value_refuses_what_it_cannot_read():
    arcs = two_states(1)
    with pytest.raises(datasheet.DatasheetError, match="outside its grid"):
        datasheet.written_value(arcs, "cell_rise", 4.1, 2.0)
    with pytest.raises(datasheet.DatasheetError, match="outside its grid"):
        datasheet.written_value(arcs, "cell_rise", 2.0, 0.9)
    with pytest.raises(datasheet.DatasheetError, match="from no written arc"):
        datasheet.written_value([], "cell_rise", 2.0, 2.0)
    short = written_arc("S", {"A": 1}, "positive_unate", P_ROWS[:2])
    with pytest.raises(datasheet.DatasheetError, match="no table over its grid"):
        datasheet.written_value([arcs[1], short], "cell_rise", 2.0, 2.0)
    missing = {**arcs[0], "tables": {"cell_fall": P_ROWS}}
    with pytest.raises(datasheet.DatasheetError, match="no table over its grid"):
        datasheet.written_value([missing], "cell_rise", 2.0, 2.0)


def kit_group(pin, when, sense, tables=None, output="Y"):
    return {"related_pin": pin, "output": output, "when": when, "sense": sense, "tables": tables or {}}


def paired(pairs):
    return [sorted(arc["tables"]["cell_rise"][0][0] for arc in arcs) for arcs, _ in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_kit_groups_take_their_written_state_arcs(order):
    """A group with when takes the one side state it holds in, a pin's one group without when every state of the
    pin and output, and groups without when split by sense the states of their sense, in either order."""
    arcs = [written_arc("A", {"S": 0, "B": 1}, "negative_unate", [[1.0]]),
            written_arc("A", {"S": 1, "B": 1}, "negative_unate", [[2.0]]),
            written_arc("A", {"S": 1, "B": 1}, "negative_unate", [[9.0]], output="Z"),
            written_arc("S", {"A": 1, "B": 1}, "positive_unate", [[3.0]]),
            written_arc("S", {"A": 0, "B": 1}, "negative_unate", [[4.0]]),
            written_arc("S", {"A": 1, "B": 0}, "negative_unate", [[5.0]])][::order]
    measured = {"cell": "mux", "arcs": arcs}
    shipped = [kit_group("A", "!S", "negative_unate"), kit_group("A", None, "negative_unate"),
               kit_group("S", None, "positive_unate"), kit_group("S", None, "negative_unate")]
    assert paired(datasheet.own_pairs(measured, shipped)) == [[1.0], [1.0, 2.0], [3.0], [4.0, 5.0]]


@pytest.mark.parametrize("group, message", [
    (kit_group("A", "!S & !B", "negative_unate"), "0 written state arcs match"),
    (kit_group("A", "B", "negative_unate"), "2 written state arcs match"),
    (kit_group("C", None, "negative_unate"), "0 written state arcs match"),
    (kit_group("A", None, "negative_unate", output="X"), "0 written state arcs match"),
    (kit_group("A", "S & C", "negative_unate"), "names C, which has no value"),
])
def test_a_kit_group_without_its_written_state_fails(group, message):
    measured = {"cell": "mux", "arcs": [written_arc("A", {"S": 0, "B": 1}, "negative_unate", [[1.0]]),
                                         written_arc("A", {"S": 1, "B": 1}, "negative_unate", [[2.0]])]}
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.own_pairs(measured, [group])


def test_kit_groups_split_by_sense_need_a_state_of_each():
    measured = {"cell": "mux", "arcs": two_states(1)}
    shipped = [kit_group("S", None, "positive_unate"), kit_group("S", None, "negative_unate")]
    with pytest.raises(datasheet.DatasheetError, match="mux S to Y negative_unate: 0 written state arcs match"):
        datasheet.own_pairs(measured, shipped)


@pytest.mark.parametrize("order", [1, -1])
def test_own_median_against_the_slowest_state(monkeypatch, order):
    """The kit's one group of S without when, at slews 1.5 and 3.5 and load 2.5, where the slowest states are P
    at 14.375 and Q at 25. The kit gives 1.1 and 0.96 times those, so the errors are 9.09 % and 4.17 % and their
    median 6.63 %; P alone would give 4.55 % and Q alone 14.9 %."""
    tables = {"cell_rise": {"index_1": [1.5, 3.5], "index_2": [2.5], "values": [[14.375 * 1.1], [25.0 * 0.96]]}}
    monkeypatch.setattr(datasheet, "kit_timing", lambda kit, corner, cell: [kit_group("S", None, "positive_unate",
                                                                                      tables)])
    measured = {"cell": "mux", "arcs": two_states(order)}
    corner = load_kit("sky130_fd_sc_hd").corner("tt_025C_1v80")
    median, entries = datasheet.own_median(None, corner, "mux", measured)
    assert entries == 2
    assert median == pytest.approx(50 * (1 - 1 / 1.1) + 50 * (1 / 0.96 - 1))


@pytest.mark.parametrize("theirs, passes", [(5.49, True), (5.51, False), (4.51, True), (4.49, False)])
def test_own_median_against_the_study(theirs, passes):
    """The largest difference over the pairs, whichever side is higher, is held to half a percentage point."""
    rows = [["inv", "tt", 5.0, 196, "10"], ["nand", "tt", 3.0, 784, "10"]]
    study = [["inv", "tt", f"{theirs:.2f}", "+0.1", "product"], ["nand", "tt", "3.10", "+0.1", "product"]]
    if passes:
        assert datasheet.study_difference(rows, study) == (pytest.approx(abs(theirs - 5.0)), 2)
    else:
        with pytest.raises(datasheet.DatasheetError, match="more than 0.5"):
            datasheet.study_difference(rows, study)
    with pytest.raises(datasheet.DatasheetError, match="no written cell"):
        datasheet.study_difference(rows, [["other", "tt", "1.00", "+0.1", "product"]])

