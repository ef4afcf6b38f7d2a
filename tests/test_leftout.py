# ----------------------------------------------------------------------
#  test_leftout.py   pending list rows and the cells written per corner
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from jiage import leftout
from jiage.kit import KitError, load_kit

pytestmark = pytest.mark.usefixtures("inverters_built")

CASES = Path(__file__).resolve().parent / "cases" / "leftout"


@pytest.fixture(scope="module")
def ihp():
    return load_kit("sg13g2_stdcell")


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130_fd_sc_hd")


# Rows read

def test_one_cell_at_one_corner(ihp):
    found = leftout.left_out(ihp, CASES / "pending")
    assert "sg13g2_inv_8" in found["typ_1p20V_25C"]
    assert "sg13g2_inv_8" not in found["slow_1p08V_125C"]
    assert "sg13g2_inv_8" not in found["slow_1p08V_125C_eol10y"]
    row = found["typ_1p20V_25C"]["sg13g2_inv_8"]
    assert (row.line, row.key, row.configuration) == (
        1, "sg13g2_nbti:liberty:sg13g2_inv_8/typ_1p20V_25C/present", "sg13g2_nbti")
    assert row.reason == "typical delay median over the bound in a scratch build"


def test_every_corner_of_a_cell(ihp):
    found = leftout.left_out(ihp, CASES / "pending")
    assert all(found[corner.name]["sg13g2_mux2_1"].line == 2 for corner in ihp.corners)
    assert not any("sg13g2_a21oi_1" in cells for cells in found.values())


def test_whole_corner(sky130):
    found = leftout.left_out(sky130, CASES / "pending")
    assert set(found["ss_100C_1v60_eol10y"]) == set(sky130.cells)
    assert found["ss_100C_1v60_eol10y"]["sky130_fd_sc_hd__clkinv_8"].cell is None
    assert found["tt_025C_1v80"] == found["ss_100C_1v60"] == {}


def test_other_keys_ignored():
    rows = leftout.rows(CASES / "pending")
    assert [row.line for row in rows] == [1, 2, 3]
    assert {row.kit for row in rows} == {"sg13g2_stdcell", "sky130_fd_sc_hd"}


@pytest.mark.parametrize("name", ["aged_first", "fresh_first"])
def test_each_corner_keeps_its_own_row(ihp, name):
    """Two rows for one cell at two corners, in either order, each leave it out where they say."""
    found = leftout.left_out(ihp, CASES / name)
    assert found["slow_1p08V_125C"]["sg13g2_inv_8"].reason == "fresh twin row"
    assert found["slow_1p08V_125C_eol10y"]["sg13g2_inv_8"].reason == "aged row"
    assert found["typ_1p20V_25C"] == {}


def test_shipped_list_parses(ihp, sky130):
    for kit in (ihp, sky130):
        found = leftout.left_out(kit)
        assert list(found) == [corner.name for corner in kit.corners]
        assert all(set(cells) <= set(kit.cells) for cells in found.values())


# Rows that cannot be read

@pytest.mark.parametrize("name, message", [
    ("wrong_ending", "must be CELL/CORNER/present or CORNER/present"),
    ("one_part", "must be CELL/CORNER/present or CORNER/present"),
    ("four_parts", "must be CELL/CORNER/present or CORNER/present"),
    ("empty_part", "must be CELL/CORNER/present or CORNER/present"),
    ("four_fields", "a liberty key is NAME:liberty:CELL/CORNER/present"),
    ("no_reason", "no reason is given"),
    ("unknown_configuration", "no signoff configuration nokit_nbti"),
    ("limits_configuration", "no signoff configuration sg13g2_nbti.limits"),
    ("unknown_cell", "kit sg13g2_stdcell has no cell sky130_fd_sc_hd__clkinv_8"),
    ("unknown_corner", "kit sg13g2_stdcell has no corner tt_025C_1v80"),
    ("unknown_whole_corner", "kit sg13g2_stdcell has no corner ss_100C_1v60"),
    ("profile_corner", "kit sg13g2_stdcell has no corner slow_1p08V_125C_hot15y"),
])
def test_unreadable_row_fails(ihp, name, message):
    with pytest.raises(leftout.LeftOutError, match=f"tests/cases/leftout/{name} line 3 ") as error:
        leftout.left_out(ihp, CASES / name)
    assert message in str(error.value)


@pytest.mark.parametrize("name, message", [
    ("kit_missing", "names kit nokit"),
    ("no_include", "includes no limits file"),
    ("include_missing", "configuration nokit_lost: "),
])
def test_unreadable_configuration_fails(ihp, name, message):
    with pytest.raises(leftout.LeftOutError, match=f"{name} line 1 ") as error:
        leftout.rows(CASES / "root" / name, CASES / "root")
    assert message in str(error.value)


def test_missing_list_fails(ihp):
    with pytest.raises(leftout.LeftOutError, match="cannot read the pending list"):
        leftout.left_out(ihp, CASES / "missing")


# Cells written at each corner

TYPICAL, SLOW, AGED = "typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_125C_eol10y"
TWIN_KEY = "sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present"


def test_twin_leaves_aged_corner_out(ihp):
    found = leftout.corner_cells(ihp, path=CASES / "fresh_twin")
    assert found.written == {TYPICAL: ["sg13g2_inv_8"], SLOW: [], AGED: []}
    assert found.listed[TYPICAL] == {}
    assert (found.listed[SLOW]["sg13g2_inv_8"].row.key, found.listed[SLOW]["sg13g2_inv_8"].twin) == (TWIN_KEY, None)
    leaving = found.listed[AGED]["sg13g2_inv_8"]
    assert (leaving.row.key, leaving.twin) == (TWIN_KEY, SLOW)
    assert leaving.source == f"{TWIN_KEY}, at its fresh twin {SLOW}"
    assert found.not_written(AGED) == {"sg13g2_inv_8": leaving}


def test_aged_row_stays_at_aged_corner(ihp):
    found = leftout.corner_cells(ihp, path=CASES / "aged_only")
    assert found.written == {TYPICAL: ["sg13g2_inv_8"], SLOW: ["sg13g2_inv_8"], AGED: []}
    assert found.listed[AGED]["sg13g2_inv_8"].twin is None


@pytest.mark.parametrize("name", ["aged_first", "fresh_first"])
def test_aged_corner_keeps_its_own_row(ihp, name):
    leaving = leftout.corner_cells(ihp, path=CASES / name).listed[AGED]["sg13g2_inv_8"]
    assert (leaving.row.reason, leaving.twin) == ("aged row", None)


def test_forced_corner_alone_takes_the_listed_cell(ihp):
    """A cell that the list leaves out is written only at a corner named by its name, and its twin stays out."""
    found = leftout.corner_cells(ihp, ["sg13g2_inv_8"], {AGED}, path=CASES / "fresh_twin")
    assert found.written == {TYPICAL: ["sg13g2_inv_8"], SLOW: [], AGED: ["sg13g2_inv_8"]}
    assert found.listed[AGED]["sg13g2_inv_8"].twin == SLOW
    assert found.not_written(AGED) == {}
    assert list(found.not_written(SLOW)) == ["sg13g2_inv_8"]


def test_forced_twin_and_aged_corner(ihp):
    found = leftout.corner_cells(ihp, ["sg13g2_inv_8"], {SLOW, AGED}, path=CASES / "fresh_twin")
    assert found.written == {TYPICAL: ["sg13g2_inv_8"], SLOW: ["sg13g2_inv_8"], AGED: ["sg13g2_inv_8"]}


# Cells that a check takes

def test_selection_leaves_listed_cells_out_unless_the_corner_is_named(ihp, monkeypatch):
    monkeypatch.setattr(leftout, "PENDING", CASES / "fresh_twin")
    found, skipped = leftout.selection(["sg13g2_stdcell"], ["sg13g2_inv_8"])
    assert found == []
    assert [(corner.name, cell) for _, corner, cell, _ in skipped] == [(AGED, "sg13g2_inv_8")]
    found, skipped = leftout.selection(["sg13g2_stdcell"], ["sg13g2_inv_8"], [AGED])
    assert [(corner.name, cells) for _, corner, cells in found] == [(AGED, ["sg13g2_inv_8"])]
    assert skipped == []


def test_selection_names_corners_only_with_cells(ihp, monkeypatch):
    """A corner named without cells restricts the check to it and writes nothing that the list leaves out."""
    monkeypatch.setattr(leftout, "PENDING", CASES / "fresh_twin")
    found, skipped = leftout.selection(["sg13g2_stdcell"], None, [SLOW, TYPICAL], aged=False)
    assert [(corner.name, cells) for _, corner, cells in found] == [(TYPICAL, ["sg13g2_inv_8"])]
    assert [(corner.name, cell) for _, corner, cell, _ in skipped] == [(SLOW, "sg13g2_inv_8")]


@pytest.mark.parametrize("cells, corners, message", [
    (["nokit_inv"], None, "no selected kit has cell nokit_inv"),
    (None, ["nokit_corner"], "no selected kit has corner nokit_corner")])
def test_selection_of_unknown_cell_or_corner_fails(cells, corners, message):
    with pytest.raises(KitError, match=message):
        leftout.selection(["sg13g2_stdcell"], cells, corners)


def test_given_cells_and_rows(ihp):
    """Rows are taken as given, with no second reading, and cells outside the built list are judged too."""
    left = leftout.left_out(ihp, CASES / "pending")
    found = leftout.corner_cells(ihp, ["sg13g2_mux2_1", "sg13g2_a21oi_1"], left=left)
    assert all(cells == ["sg13g2_a21oi_1"] for cells in found.written.values())
    assert found.listed[AGED]["sg13g2_mux2_1"].twin is None


def test_default_list_read_at_call(ihp, monkeypatch):
    monkeypatch.setattr(leftout, "PENDING", CASES / "whole_corner")
    assert leftout.corner_cells(ihp).written[TYPICAL] == []
    monkeypatch.setattr(leftout, "PENDING", CASES / "missing")
    with pytest.raises(leftout.LeftOutError, match="cannot read the pending list"):
        leftout.corner_cells(ihp)


# Rows of the shipped profile's aged corners at another profile's

HOT, INVERTER = "slow_1p08V_125C_hot15y", "sg13g2_inv_8"
AGED_KEY = "sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C_eol10y/present"
SKY_CELL = "sky130_fd_sc_hd__clkinv_8"


@pytest.fixture(scope="module")
def ihp_hot(ihp):
    return ihp.for_profile("hot15y")


def test_aged_row_holds_at_another_profiles_corner(ihp_hot):
    found = leftout.corner_cells(ihp_hot, path=CASES / "aged_only")
    assert found.written == {TYPICAL: [INVERTER], SLOW: [INVERTER], HOT: []}
    leaving = found.listed[HOT][INVERTER]
    assert (leaving.row.key, leaving.row.base, leaving.twin) == (AGED_KEY, SLOW, None)
    assert leaving.source == f"{AGED_KEY}, at every profile's aged corner on {SLOW}"


def test_profile_corner_without_the_row_holds_the_cell(ihp_hot):
    found = leftout.corner_cells(ihp_hot, path=CASES / "nothing")
    assert found.written[HOT] == [INVERTER]
    assert found.listed[HOT] == {}


def test_shipped_aged_corner_names_its_row_alone(ihp):
    leaving = leftout.corner_cells(ihp, path=CASES / "aged_only").listed[AGED][INVERTER]
    assert (leaving.row.base, leaving.source) == (None, AGED_KEY)


@pytest.mark.parametrize("name, held, free", [
    ("sky130_aged", "ss_100C_1v60", "tt_100C_1v80"),
    ("sky130_hot_typical", "tt_100C_1v80", "ss_100C_1v60")])
def test_aged_row_holds_on_its_own_base_alone(sky130, name, held, free):
    found = leftout.left_out(sky130.for_profile("hot15y"), CASES / name)
    assert found[f"{held}_hot15y"][SKY_CELL].base == held
    assert found[f"{free}_hot15y"] == {}
    assert found[held] == found[free] == {}


def test_whole_aged_corner_holds_at_another_profiles_corner(sky130):
    found = leftout.left_out(sky130.for_profile("hot15y"), CASES / "every_aged")
    for base in ("tt_100C_1v80", "ss_100C_1v60"):
        assert set(found[f"{base}_hot15y"]) == set(sky130.cells)
        assert {(row.cell, row.base) for row in found[f"{base}_hot15y"].values()} == {(None, base)}


@pytest.mark.parametrize("name", ["aged_first", "fresh_first"])
def test_profile_corner_takes_the_aged_row_before_the_twin(ihp_hot, name):
    leaving = leftout.corner_cells(ihp_hot, path=CASES / name).listed[HOT][INVERTER]
    assert (leaving.row.reason, leaving.row.base, leaving.twin) == ("aged row", SLOW, None)


def test_twin_row_still_leaves_profile_corner_out(ihp_hot):
    leaving = leftout.corner_cells(ihp_hot, path=CASES / "fresh_twin").listed[HOT][INVERTER]
    assert (leaving.row.key, leaving.row.base, leaving.twin) == (TWIN_KEY, None, SLOW)


def test_forced_profile_corner_takes_the_listed_cell(ihp_hot):
    found = leftout.corner_cells(ihp_hot, [INVERTER], {HOT}, path=CASES / "aged_only")
    assert found.written[HOT] == [INVERTER]
    assert found.not_written(HOT) == {}
    assert found.listed[HOT][INVERTER].row.base == SLOW


def test_shipped_list_holds_at_another_profiles_corners(ihp, sky130):
    """Every row of signoff/pending at an aged corner of eol10y leaves its cells out of hot15y's corner on the same
    base."""
    rows = [row for row in leftout.rows() if row.corner.endswith("_eol10y")]
    assert rows
    for kit in (ihp, sky130):
        found = leftout.left_out(kit.for_profile("hot15y"))
        for row in (row for row in rows if row.kit == kit.name):
            base = kit.corner(row.corner).fresh
            for cell in ([row.cell] if row.cell not in (None, "*") else kit.cells):
                assert found[f"{base}_hot15y"][cell].key == row.key


def test_selection_at_another_profile(monkeypatch):
    monkeypatch.setattr(leftout, "PENDING", CASES / "aged_only")
    found, skipped = leftout.selection(["sg13g2_stdcell"], None, None, profile="hot15y")
    assert found == []
    assert [(corner.name, cell, leaving.source) for _, corner, cell, leaving in skipped] == [
        (HOT, INVERTER, f"{AGED_KEY}, at every profile's aged corner on {SLOW}")]
    found, skipped = leftout.selection(["sg13g2_stdcell"], [INVERTER], [HOT], profile="hot15y")
    assert [(corner.name, cells) for _, corner, cells in found] == [(HOT, [INVERTER])]
    assert skipped == []
    with pytest.raises(KitError, match="no selected kit has corner slow_1p08V_125C_eol10y"):
        leftout.selection(["sg13g2_stdcell"], [INVERTER], [AGED], profile="hot15y")


def test_selection_at_a_profile_that_cannot_name_a_corner():
    with pytest.raises(KitError, match="profile name 'hot-15y' cannot name a corner"):
        leftout.selection(["sg13g2_stdcell"], profile="hot-15y")


def test_default_list_read_at_call_by_every_reader(ihp, monkeypatch):
    monkeypatch.setattr(leftout, "PENDING", CASES / "aged_only")
    assert [row.key for row in leftout.rows()] == [AGED_KEY]
    assert list(leftout.left_out(ihp.for_profile("hot15y"))[HOT]) == [INVERTER]
