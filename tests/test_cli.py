# ----------------------------------------------------------------------
#  test_cli.py   jiage run: failures, twin groups, left-out cells
# ----------------------------------------------------------------------

from pathlib import Path

import json

import pytest
from liberty.parser import parse_liberty

from jiage import characterise, cli, leftout, liberty, spice, stress
from jiage.kit import load_kit

pytestmark = pytest.mark.usefixtures("inverters_built")

CASES = Path(__file__).resolve().parent / "cases" / "leftout"
TYPICAL, SLOW, AGED = "typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_125C_eol10y"
USER, USER_AGED = Path(__file__).resolve().parent / "cases" / "profiles" / "hot15y.toml", "slow_1p08V_125C_hot15y"


@pytest.fixture
def stale_liberty(build_folder):
    kit = load_kit("sg13g2_stdcell")
    paths = [kit.liberty_out(corner) for corner in kit.corners]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library (stale) { }\n")
    return paths


def failing(message):
    def raise_error(*arguments, **keywords):
        raise spice.SpiceError(message)
    return raise_error


def test_failed_run_leaves_no_liberty(stale_liberty, monkeypatch, capsys):
    monkeypatch.setattr(stress, "stress", failing("deck sg13g2_inv_8 stress failed with exit code 1"))
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "sg13g2_stdcell"]) == 1
    assert "deck sg13g2_inv_8 stress failed" in capsys.readouterr().err
    assert not any(path.exists() for path in stale_liberty)


def test_failed_measure_leaves_no_liberty(stale_liberty, monkeypatch, capsys):
    monkeypatch.setattr(stress, "stress", lambda *arguments: {})
    monkeypatch.setattr(cli.netlist, "write_aged", lambda *arguments, **keywords: None)
    monkeypatch.setattr(characterise, "characterise", failing("deck sg13g2_inv_8 A probe: measure dp0a failed"))
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "sg13g2_stdcell"]) == 1
    assert "measure dp0a failed" in capsys.readouterr().err
    assert not any(path.exists() for path in stale_liberty)


def test_unknown_kit_lists_the_kits(capsys):
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "nokit"]) == 1
    error = capsys.readouterr().err
    assert "no kit named nokit" in error and error.rstrip().endswith("the kits are sg13g2_stdcell, sky130_fd_sc_hd")


def test_help_describes_every_argument(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for words in ("mission profile, a TOML file", "one kit only, repeatable (sg13g2_stdcell, sky130_fd_sc_hd)",
                  "all (the default), fresh, aged, or corner names", "only these built cells",
                  "no progress lines on stderr"):
        assert words in text


def test_garbled_profile(tmp_path, capsys):
    profile = tmp_path / "broken.toml"
    profile.write_text("years = = 3\n")
    assert cli.main(["run", str(profile), "--kit", "sg13g2_stdcell"]) == 1
    assert "broken.toml" in capsys.readouterr().err


def nothing_left_out(kit):
    return {corner.name: {} for corner in kit.corners}


def test_aged_alone_takes_twin_grid(build_folder):
    """An aged corner rebuilt alone is simulated beside its fresh twin, on the grids the twin was written with."""
    kit = load_kit("sg13g2_stdcell")
    aged, twin = kit.corner(AGED), kit.corner(SLOW)
    plan = cli.plan_kit(kit, ["sg13g2_inv_8"], [aged], (), nothing_left_out(kit))
    with pytest.raises(cli.KitError, match="needs its fresh twin slow_1p08V_125C built first"):
        cli.groups_for(plan)
    record = kit.tables_out(twin, "sg13g2_inv_8")
    record.parent.mkdir(parents=True)
    record.write_text('{"slews_s": [1e-11, 2e-11, 4e-11], "loads_f": [1e-15, 3e-15]}')
    with pytest.raises(cli.KitError, match="holds no grid per pin, side state and output edge"):
        cli.groups_for(plan)
    passed = [[1e-11, 4e-11, 1e-15, 3e-15, 0.5]]
    record.write_text(json.dumps({"arcs": [{"pin": "A", "grids": {
        "rise": {"slews_s": [1e-11, 2e-11, 4e-11], "loads_f": [1e-15, 3e-15], "passed": passed},
        "fall": {"slews_s": [1e-11, 4e-11], "loads_f": [1e-15, 3e-15], "passed": passed}}}]}))
    group, = cli.groups_for(plan)
    assert [member.corner.name for member in group.members] == [twin.name, aged.name]
    grid = group.grids[("A", 0, "rise")]
    assert (grid.slews, grid.loads, grid.refined) == ([1e-11, 2e-11, 4e-11], [1e-15, 3e-15], True)
    assert (grid.passed, grid.usages) == ([(1e-11, 4e-11, 1e-15, 3e-15)], [0.5])
    assert group.grids[("A", 0, "fall")].slews == [1e-11, 4e-11]
    assert cli.written_members(plan, group) == [1]


def test_twins_built_together_are_refined(build_folder):
    kit = load_kit("sg13g2_stdcell")
    plan = cli.plan_kit(kit, ["sg13g2_inv_8"], kit.corners, (), nothing_left_out(kit))
    groups = cli.groups_for(plan)
    assert [[member.corner.name for member in group.members] for group in groups] == [[TYPICAL], [SLOW, AGED]]
    assert not any(grid.refined for group in groups for grid in group.grids.values())
    assert [cli.written_members(plan, group) for group in groups] == [[0], [0, 1]]


# Cells left out by the pending list

@pytest.fixture
def stubbed_run(build_folder, monkeypatch):
    """A run with every simulation stubbed, recording what is aged, characterised and written."""
    record = {"netlists": [], "aged": [], "groups": [], "leakage": [], "written": {}}
    monkeypatch.setattr(cli, "fresh_netlists", lambda kit, cells: record["netlists"].extend(cells))
    monkeypatch.setattr(cli, "age", lambda kit, corner, cell, *rest: record["aged"].append((corner.name, cell)))

    def characterised(groups):
        record["groups"] += [(group.cell, [member.corner.name for member in group.members],
                              any(grid.refined for grid in group.grids.values())) for group in groups]
        return groups
    monkeypatch.setattr(characterise, "characterise", characterised)

    def leakage(kit, corner, cell, view, netlist):
        record["leakage"].append((corner.name, cell))
        return [(f"{cell} {corner.name}", {"A": 0})]
    monkeypatch.setattr(characterise, "leakage", leakage)
    monkeypatch.setattr(spice, "run_all", lambda decks, **keywords: [{} for _ in decks])
    monkeypatch.setattr(characterise, "read_leakage", lambda *arguments: {"power_w": 1e-9})
    monkeypatch.setattr(characterise, "pin_capacitance", lambda group, index: {})
    monkeypatch.setattr(cli, "measured_cell", lambda group, index, *rest: {"cell": group.cell})

    def write(kit, corner, cells, out, note):
        record["written"][corner.name] = [entry["cell"] for entry in cells]
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("library (stub) { }\n")
    monkeypatch.setattr(liberty, "write", write)

    def run(name, corners=("all",), cells=None, quiet=False, profile="profiles/eol10y.toml", kit="sg13g2_stdcell"):
        cli.run(profile, kit if isinstance(kit, list) else [kit], corners, cells, quiet,
                CASES / name if name else leftout.PENDING)
        return record
    return run


@pytest.mark.parametrize("name", ["aged_first", "fresh_first"])
def test_aged_corner_names_its_own_row_first(name):
    """A cell listed at both twins is left out of the aged corner by its own row, whichever comes first."""
    kit = load_kit("sg13g2_stdcell")
    listed = cli.plan_kit(kit, ["sg13g2_inv_8"], kit.corners, (), leftout.left_out(kit, CASES / name)).listed
    row, twin = listed[AGED]["sg13g2_inv_8"]
    assert (row.reason, twin) == ("aged row", None)
    assert listed[SLOW]["sg13g2_inv_8"][0].reason == "fresh twin row"


def test_listed_at_fresh_twin_leaves_aged_out(stubbed_run, stale_liberty, capsys):
    """A corner that holds no cell gets no Liberty file, and the one an earlier build left is removed."""
    record = stubbed_run("fresh_twin")
    assert record["written"] == {TYPICAL: ["sg13g2_inv_8"]}
    assert record["groups"] == [("sg13g2_inv_8", [TYPICAL], False)]
    assert record["leakage"] == [(TYPICAL, "sg13g2_inv_8")]
    assert record["aged"] == []
    assert [path.exists() for path in stale_liberty] == [True, False, False]
    key = "sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present"
    kit = load_kit("sg13g2_stdcell")
    assert capsys.readouterr().err.splitlines() == [
        f"jiage: sg13g2_inv_8 left out of sg13g2_stdcell {SLOW} ({key})",
        f"jiage: sg13g2_inv_8 left out of sg13g2_stdcell {AGED} ({key}, at its fresh twin {SLOW})",
        f"jiage: no Liberty for sg13g2_stdcell {SLOW}, because tests/cases/leftout/fresh_twin leaves every cell of "
        f"this run out of it ({key}); {kit.liberty_out(kit.corner(SLOW))} is not written",
        f"jiage: no Liberty for sg13g2_stdcell {AGED}, because tests/cases/leftout/fresh_twin leaves every cell of "
        f"this run out of it ({key}, at its fresh twin {SLOW}); {kit.liberty_out(kit.corner(AGED))} is not "
        f"written"]


def test_listed_at_aged_only_written_fresh(stubbed_run, capsys):
    record = stubbed_run("aged_only", quiet=True)
    assert record["written"] == {TYPICAL: ["sg13g2_inv_8"], SLOW: ["sg13g2_inv_8"]}
    assert record["groups"] == [("sg13g2_inv_8", [TYPICAL], False), ("sg13g2_inv_8", [SLOW], False)]
    assert record["aged"] == []
    assert capsys.readouterr().err.startswith(f"jiage: no Liberty for sg13g2_stdcell {AGED}, because")


def test_whole_corner_left_out(stubbed_run, capsys):
    record = stubbed_run("whole_corner")
    assert record["written"] == {SLOW: ["sg13g2_inv_8"], AGED: ["sg13g2_inv_8"]}
    assert record["groups"] == [("sg13g2_inv_8", [SLOW, AGED], False)]
    assert "sg13g2_nbti:liberty:typ_1p20V_25C/present" in capsys.readouterr().err


def test_named_cells_keep_the_list_at_corners_not_named(stubbed_run, capsys):
    """--cells alone never writes a cell that the list leaves out."""
    record = stubbed_run("fresh_twin", cells=["sg13g2_inv_8"], quiet=True)
    assert record["written"] == {TYPICAL: ["sg13g2_inv_8"]}
    assert record["aged"] == []
    assert "although" not in capsys.readouterr().err


def test_named_cells_at_named_corners_override_the_list(stubbed_run, capsys):
    record = stubbed_run("fresh_twin", corners=[SLOW, AGED], cells=["sg13g2_inv_8"], quiet=True)
    assert record["written"] == {SLOW: ["sg13g2_inv_8"], AGED: ["sg13g2_inv_8"]}
    assert record["groups"] == [("sg13g2_inv_8", [SLOW, AGED], False)]
    assert record["aged"] == [(AGED, "sg13g2_inv_8")]
    key = "sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present"
    assert capsys.readouterr().err.splitlines() == [
        f"jiage: sg13g2_inv_8 is built at {SLOW} although tests/cases/leftout/fresh_twin leaves it out ({key}), "
        f"because --corners names {SLOW}",
        f"jiage: sg13g2_inv_8 is built at {AGED} although tests/cases/leftout/fresh_twin leaves it out "
        f"({key}, at its fresh twin {SLOW}), because --corners names {AGED}"]


def test_named_aged_corner_with_twin_listed(stubbed_run, capsys):
    """The list left the twin out, so no build wrote the cell there: the pair is refined together, and the twin is
    not written, because --corners does not name it."""
    kit = load_kit("sg13g2_stdcell")
    twin = kit.liberty_out(kit.corner(SLOW))
    twin.parent.mkdir(parents=True)
    twin.write_text("library (twin) { }\n")
    record = stubbed_run("fresh_twin", corners=[AGED], cells=["sg13g2_inv_8"])
    assert record["groups"] == [("sg13g2_inv_8", [SLOW, AGED], False)]
    assert record["written"] == {AGED: ["sg13g2_inv_8"]}
    assert record["leakage"] == [(AGED, "sg13g2_inv_8")]
    assert kit.tables_out(kit.corner(AGED), "sg13g2_inv_8").exists()
    assert not kit.tables_out(kit.corner(SLOW), "sg13g2_inv_8").exists()
    assert twin.read_text() == "library (twin) { }\n"
    error = capsys.readouterr().err
    assert f"jiage: sg13g2_inv_8 is refined at {AGED} beside {SLOW}, which is not written" in error


def test_named_aged_cell_with_twin_written_keeps_the_twin(stubbed_run, build_folder, capsys):
    """Where the list leaves the twin alone, an aged run of named cells reads the twin's grids and writes only
    the aged corner."""
    kit = load_kit("sg13g2_stdcell")
    grids = {"arcs": [{"pin": "A", "grids": {edge: {"slews_s": [1e-11, 1e-10], "loads_f": [1e-15, 1e-13],
                                                    "passed": []} for edge in ("rise", "fall")}}]}
    record_path = kit.tables_out(kit.corner(SLOW), "sg13g2_inv_8")
    record_path.parent.mkdir(parents=True)
    record_path.write_text(json.dumps(grids))
    record = stubbed_run("aged_only", corners=[AGED], cells=["sg13g2_inv_8"])
    assert record["groups"] == [("sg13g2_inv_8", [SLOW, AGED], True)]
    assert record["written"] == {AGED: ["sg13g2_inv_8"]}
    assert "is refined at" not in capsys.readouterr().err


def test_user_profile_named_cell_with_twin_listed(stubbed_run, capsys):
    """Another profile never writes a fresh corner: where the list leaves a named cell out of the base corner and
    --corners names the aged corner, the pair is refined together and only the profile's aged corner is
    written."""
    kit = load_kit("sg13g2_stdcell")
    netlist = kit.netlist_path(kit.corner(SLOW), "sg13g2_inv_8")
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* fresh netlist\n")
    with pytest.raises(cli.RunError, match="so no corner would hold a cell"):
        stubbed_run("fresh_twin", cells=["sg13g2_inv_8"], profile=USER)
    record = stubbed_run("fresh_twin", corners=[USER_AGED], cells=["sg13g2_inv_8"], profile=USER)
    assert record["groups"] == [("sg13g2_inv_8", [SLOW, USER_AGED], False)]
    assert record["written"] == {USER_AGED: ["sg13g2_inv_8"]}
    assert record["leakage"] == [(USER_AGED, "sg13g2_inv_8")]
    assert not kit.tables_out(kit.corner(SLOW), "sg13g2_inv_8").exists()
    assert f"is refined at {USER_AGED} beside {SLOW}, which is not written" in capsys.readouterr().err


def test_user_profile_whole_base_left_out(stubbed_run, capsys):
    with pytest.raises(cli.RunError, match=f"leaves every chosen cell out of {USER_AGED} "
                                           r"\(sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present, at its "
                                           rf"fresh twin {SLOW}\), so no corner would hold a cell"):
        stubbed_run("fresh_twin", profile=USER)


def test_user_profile_cannot_name_a_fresh_corner(stubbed_run):
    with pytest.raises(cli.RunError, match=f"writes only its aged corners \\({USER_AGED}\\), and --corners asks for "
                                           f"{SLOW}"):
        stubbed_run("fresh_twin", corners=[SLOW, USER_AGED], cells=["sg13g2_inv_8"], profile=USER)


@pytest.mark.parametrize("corners, cells, message", [
    (["tt_100C_1v80_eol10y"], None, "--corners names tt_100C_1v80_eol10y, which no chosen kit has with profile "
                                    "eol10y; the corners are typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_125C_eol10y"),
    (["aged"], ["nokit_inv"], "--cells names nokit_inv, which no chosen kit has")])
def test_unknown_corner_or_cell_fails_before_planning(stubbed_run, corners, cells, message):
    with pytest.raises(cli.RunError, match=message):
        stubbed_run("fresh_twin", corners=corners, cells=cells)


# Two aging bases

SKY_TT, SKY_SS = "tt_100C_1v80", "ss_100C_1v60"
SKY_CELL = "sky130_fd_sc_hd__clkinv_8"


def test_two_bases_one_holding_no_cell(stubbed_run, capsys):
    """sky130 ages both bases; with its slow pair listed, the run writes the hot typical pair and names the slow
    pair, with no file for it."""
    record = stubbed_run(None, kit="sky130_fd_sc_hd")
    assert record["written"] == {"tt_025C_1v80": [SKY_CELL], SKY_TT: [SKY_CELL], f"{SKY_TT}_eol10y": [SKY_CELL]}
    assert record["groups"] == [(SKY_CELL, ["tt_025C_1v80"], False), (SKY_CELL, [SKY_TT, f"{SKY_TT}_eol10y"], False)]
    error = capsys.readouterr().err
    for corner in (SKY_SS, f"{SKY_SS}_eol10y"):
        assert f"jiage: no Liberty for sky130_fd_sc_hd {corner}, because signoff/pending leaves every cell" in error
    kit = load_kit("sky130_fd_sc_hd")
    assert sorted(path.name for path in kit.liberty_out(kit.corner(SKY_TT)).parent.iterdir()) == [
        "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_100C_1v80.lib",
        "sky130_fd_sc_hd__tt_100C_1v80_eol10y.lib"]


def test_user_profile_on_two_bases_writes_the_one_that_holds_a_cell(stubbed_run, capsys):
    """hot15y on sky130 ages the hot typical base on its written grids and names the slow base, which holds no
    cell, with no file for it."""
    kit = load_kit("sky130_fd_sc_hd")
    base = kit.corner(SKY_TT)
    netlist = kit.netlist_path(base, SKY_CELL)
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* fresh netlist\n")
    grids = {edge: {"slews_s": [1e-11, 1e-10], "loads_f": [1e-15, 1e-13], "passed": []} for edge in ("rise", "fall")}
    record = kit.tables_out(base, SKY_CELL)
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"arcs": [{"pin": "A", "grids": grids}], "netlist_sha256": cli.file_sha256(netlist)}))
    lib = kit.liberty_out(base)
    lib.parent.mkdir(parents=True)
    lib.write_text(f"library (base) {{\n  cell ({SKY_CELL}) {{ }}\n}}\n")
    written = stubbed_run(None, profile=USER, kit="sky130_fd_sc_hd")
    assert written["written"] == {f"{SKY_TT}_hot15y": [SKY_CELL]}
    assert written["groups"] == [(SKY_CELL, [SKY_TT, f"{SKY_TT}_hot15y"], True)]
    assert f"jiage: no Liberty for sky130_fd_sc_hd {SKY_SS}_hot15y, because signoff/pending leaves every cell" \
        in capsys.readouterr().err
    assert sorted(path.name for path in lib.parent.iterdir()) == [lib.name, f"sky130_fd_sc_hd__{SKY_TT}_hot15y.lib"]


def test_corner_of_one_kit_leaves_the_other_idle(stubbed_run, capsys):
    record = stubbed_run("fresh_twin", corners=[TYPICAL])
    assert record["written"] == {TYPICAL: ["sg13g2_inv_8"]}
    with pytest.raises(cli.RunError, match="nothing for sg13g2_stdcell, because --corners names none of its corners"):
        stubbed_run("fresh_twin", corners=[f"{SKY_TT}_eol10y"], kit=["sg13g2_stdcell", "sky130_fd_sc_hd"])


def test_cells_run_leaves_the_slow_pair_unless_named(stubbed_run, capsys):
    """W1: the fault build's words age the hot typical base alone; the slow pair is written only where --corners
    names it."""
    kit = load_kit("sky130_fd_sc_hd")
    grids = {"arcs": [{"pin": "A", "grids": {edge: {"slews_s": [1e-11, 1e-10], "loads_f": [1e-15, 1e-13],
                                                    "passed": []} for edge in ("rise", "fall")}}]}
    record_path = kit.tables_out(kit.corner(SKY_TT), SKY_CELL)
    record_path.parent.mkdir(parents=True)
    record_path.write_text(json.dumps(grids))
    record = stubbed_run(None, corners=["aged"], cells=[SKY_CELL], kit="sky130_fd_sc_hd")
    assert record["written"] == {f"{SKY_TT}_eol10y": [SKY_CELL]}
    assert record["aged"] == [(f"{SKY_TT}_eol10y", SKY_CELL)]
    record["written"].clear()
    record["aged"].clear()
    stubbed_run(None, corners=[f"{SKY_SS}_eol10y", SKY_SS], cells=[SKY_CELL], kit="sky130_fd_sc_hd")
    assert record["written"] == {SKY_SS: [SKY_CELL], f"{SKY_SS}_eol10y": [SKY_CELL]}
    assert record["aged"] == [(f"{SKY_SS}_eol10y", SKY_CELL)]
    assert "because --corners names ss_100C_1v60_eol10y" in capsys.readouterr().err


def test_unreadable_list_fails_before_any_file_is_touched(stubbed_run, stale_liberty, monkeypatch, capsys):
    """The list is read while the run is planned, so a run it stops leaves every corner file as it was."""
    monkeypatch.setattr(leftout, "PENDING", CASES / "unknown_cell")
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "sg13g2_stdcell"]) == 1
    assert "tests/cases/leftout/unknown_cell line 3" in capsys.readouterr().err
    assert all(path.read_text() == "library (stale) { }\n" for path in stale_liberty)


def test_empty_corner_writes_header_only(tmp_path):
    kit = load_kit("sg13g2_stdcell")
    out = tmp_path / "empty.lib"
    liberty.write(kit, kit.corner(TYPICAL), [], out, "Fresh corner at the kit's conditions.")
    library = parse_liberty(out.read_text())
    assert str(library.args[0]) == "sg13g2_stdcell_typ_1p20V_25C"
    assert library.get_groups("cell") == []
    assert library.get_groups("lu_table_template") == []
    assert str(library["time_unit"]).strip('"') == "1ns"
