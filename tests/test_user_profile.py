# ----------------------------------------------------------------------
#  test_user_profile.py   a user's profile ages the written base corner
# ----------------------------------------------------------------------

import hashlib
import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from jiage import characterise, cli, leftout, liberty, spice
from jiage.kit import ROOT, Kit, load_kit
from jiage.verify import aging_shift

pytestmark = pytest.mark.usefixtures("inverters_built")

PROFILES = Path(__file__).resolve().parent / "cases" / "profiles"
LISTS    = Path(__file__).resolve().parent / "cases" / "leftout"
USER     = PROFILES / "hot15y.toml"
KIT      = "sg13g2_stdcell"
CELL     = "sg13g2_inv_8"
TYPICAL, SLOW, EOL10Y = "typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_125C_eol10y"
AGED     = "slow_1p08V_125C_hot15y"

# A small grid, so that the aged run costs a few pair decks an edge
GRID = {"slews_s": [2e-11, 4e-10], "loads_f": [2e-15, 8e-14], "passed": []}


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


@pytest.fixture
def written_base(build_folder):
    """The state that `make library` leaves for one cell: its fresh netlists, the slow corner's grids with the
    netlist they were measured on, and a Liberty file at every corner of the shipped profile."""
    kit = load_kit(KIT)
    cli.fresh_netlists(kit, [CELL])
    netlist = kit.netlist_path(kit.corner(SLOW), CELL)
    record = kit.tables_out(kit.corner(SLOW), CELL)
    record.parent.mkdir(parents=True)
    record.write_text(json.dumps({"cell": CELL, "corner": SLOW, "netlist": str(netlist),
                                  "netlist_sha256": sha256(netlist),
                                  "arcs": [{"pin": "A", "grids": {"rise": GRID, "fall": GRID}}]}))
    for corner in kit.corners:
        out = kit.liberty_out(corner)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(f"library ({corner.name}) {{\n  cell ({CELL}) {{ area : {len(corner.name)}; }}\n}}\n")
    return kit


def run(*arguments):
    return cli.main(["run", *map(str, arguments), "--quiet"])


# Threshold shift by hand

def hot15y_shift_v(probability, supply_v, tox_nm):
    """The series source of a PMOS stressed with probability p at the whole supply, for 15 years at 125 C,
    from the parameter file's reference point, two terms and three defect classes."""
    parameters = tomllib.loads((ROOT / "jiage" / "parameters" / "nbti.toml").read_text())
    reference = parameters["reference"]
    e_break = parameters["field"]["break_mv_cm"]
    k_ev = 8.617333e-5
    t_ref_k = 273.15 + reference["temperature_c"]

    def terms(field, years, t_k):
        return sum((years / reference["years"]) ** term["n"] * math.exp(term["gamma_cm_mv"] * (field - e_break))
                   * math.exp(-term["ea_ev"] / k_ev * (1 / t_k - 1 / t_ref_k)) for term in parameters["term"])

    a_v = reference["shift_v"] / terms(reference["field_mv_cm"], reference["years"], t_ref_k)
    field = supply_v * 10 / tox_nm
    dc_v = a_v * terms(field, 15.0, 273.15 + 125.0)
    duty = sum(defect["weight"] * probability * defect["ratio"] / (probability * defect["ratio"] + 1 - probability)
               for defect in parameters["duty"]["class"])
    return dc_v * duty


# A user's profile on sg13g2_inv_8

def test_user_profile_ages_base_corner(written_base, build_folder, capsys):
    kit = written_base
    before = snapshot(build_folder)
    assert run(USER, "--kit", KIT, "--cells", CELL) == 0

    # Its aged corner under the derived name, on the base corner's grid
    out = build_folder / "lib" / f"sg13g2_stdcell_{AGED}.lib"
    text = out.read_text()
    note = ("Aged by the mission profile hot15y from the fresh corner slow_1p08V_125C: 15 years at 125 C, stress "
            "supply 1.2 V, share of time low by input pin (default 0.6, A 0.7, S 0.85, sg13g2_inv_8/A 0.2), "
            "bus_low 0.3.")
    assert note in text
    library = parse_liberty(text)
    assert str(library.args[0]) == f"sg13g2_stdcell_{AGED}"
    cell, = library.get_groups("cell")
    assert str(cell.args[0]).strip('"') == CELL
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    table = timing.get_groups("cell_rise")[0]
    assert table.get_array("index_1")[0].tolist() == pytest.approx([0.02, 0.4])
    assert table.get_array("index_2")[0].tolist() == pytest.approx([0.002, 0.08])
    assert f"wrote {out}" in capsys.readouterr().out

    # Its series sources, A low 20 % of the time by its cell/pin entry
    aged = (build_folder / "aged" / AGED / f"{CELL}.sp").read_text()
    sources = re.findall(r"^Vage_(\S+) \S+ \S+ DC (\S+)$", aged, re.M)
    assert [name for name, _ in sources] == ["XP0"]
    expected_v = hot15y_shift_v(0.2, 1.20, kit.tox_nm)
    assert float(sources[0][1]) == pytest.approx(expected_v, rel=1e-5)

    # Every file that was there is as it was; the deck cache and the kit's reduced models are generated as decks
    # need them
    after = snapshot(build_folder)
    assert {path: after[path] for path in before} == before
    new = {path.parts[0] + "/" + path.parts[1] for path in set(after) - set(before)
           if path.parts[0] not in ("cache", "models")}
    assert new == {f"aged/{AGED}", f"shift/{AGED}", f"tables/{AGED}", f"budget/run_hot15y_{KIT}.json",
                   f"lib/sg13g2_stdcell_{AGED}.lib"}


# Runs that would write nothing

def test_fresh_corners_belong_to_shipped_build(written_base, build_folder, capsys):
    before = snapshot(build_folder)
    assert run(USER, "--kit", KIT, "--corners", "fresh") == 1
    assert ("the run would write nothing for sg13g2_stdcell, because profile hot15y writes only its aged corners "
            f"({AGED}), and --corners asks for none of them") in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_unknown_cell_named(written_base, build_folder, capsys):
    before = snapshot(build_folder)
    assert run(USER, "--cells", "nokit_cell") == 1
    assert "--cells names nokit_cell, which no chosen kit has" in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_no_built_cell_named(written_base, build_folder, capsys):
    before = snapshot(build_folder)
    assert run(USER, "--kit", KIT, "--cells", "sg13g2_a21oi_1") == 1
    assert ("the run would write nothing for sg13g2_stdcell, because --cells names none of its built cells "
            "(sg13g2_inv_8)") in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_no_kit_written_across_kits(written_base, capsys):
    """Without --kit a kit that writes nothing is named on stderr, and a run where no kit writes fails."""
    assert run(USER, "--cells", "sg13g2_a21oi_1", "sky130_fd_sc_hd__fa_1") == 1
    error = capsys.readouterr().err
    assert "the run would write nothing for sg13g2_stdcell, because --cells names none" in error
    assert "and for sky130_fd_sc_hd, because --cells names none" in error


@pytest.mark.parametrize("name", [SLOW, TYPICAL, "tt_025C_1v80", "ss_100C_1v60"])
def test_profile_named_like_fresh_corner(written_base, build_folder, tmp_path, capsys, name):
    profile = tmp_path / f"{name}.toml"
    shutil.copyfile(USER, profile)
    before = snapshot(build_folder)
    assert run(profile, "--kit", KIT) == 1
    assert f"profile {name} is named like the fresh corner {name} of" in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_shipped_name_elsewhere(written_base, build_folder, tmp_path, capsys):
    profile = tmp_path / "eol10y.toml"
    shutil.copyfile(USER, profile)
    before = snapshot(build_folder)
    assert run(profile, "--kit", KIT) == 1
    assert "is named eol10y like the shipped profile profiles/eol10y.toml" in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_name_that_cannot_name_a_corner(written_base, tmp_path, capsys):
    profile = tmp_path / "hot-15y.toml"
    shutil.copyfile(USER, profile)
    assert run(profile, "--kit", KIT) == 1
    assert "profile name 'hot-15y' cannot name a corner" in capsys.readouterr().err


# Base corner not written

def test_base_not_written(build_folder, capsys):
    assert run(USER, "--kit", KIT) == 1
    error = capsys.readouterr().err
    assert f"{AGED} is aged on the grids of {SLOW}, which holds no {CELL} yet" in error
    assert "run `make library` first" in error
    assert not build_folder.exists() or not any(build_folder.rglob("*.lib"))


@pytest.mark.parametrize("part", ["liberty", "record", "netlist"])
def test_base_part_missing(written_base, build_folder, capsys, part):
    kit = written_base
    slow = kit.corner(SLOW)
    path = {"liberty": kit.liberty_out(slow), "record": kit.tables_out(slow, CELL),
            "netlist": kit.netlist_path(slow, CELL)}[part]
    path.unlink()
    before = snapshot(build_folder)
    assert run(USER, "--kit", KIT) == 1
    assert f"({path} is missing); run `make library` first" in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_base_without_cell(written_base, build_folder, capsys):
    written_base.liberty_out(written_base.corner(SLOW)).write_text("library (empty) {\n}\n")
    assert run(USER, "--kit", KIT) == 1
    assert f"holds no {CELL}; run `make library` first" in capsys.readouterr().err


@pytest.mark.parametrize("record", ["{garbled", "[1, 2]", '{"grids": {}}', '{"arcs": [{"pin": "A"}]}'])
def test_base_record_garbled_or_old(written_base, capsys, record):
    written_base.tables_out(written_base.corner(SLOW), CELL).write_text(record)
    assert run(USER, "--kit", KIT) == 1
    error = capsys.readouterr().err
    assert "run `make library` first" in error


def test_base_netlist_changed_since_written(written_base, build_folder, capsys):
    netlist = written_base.netlist_path(written_base.corner(SLOW), CELL)
    netlist.write_text(netlist.read_text() + "* changed\n")
    assert run(USER, "--kit", KIT) == 1
    assert f"{netlist} is not the netlist that {SLOW} was written from" in capsys.readouterr().err


# Profiles that are not valid

@pytest.mark.parametrize("case, message", [
    ("p_above.toml", "outside 0 to 1"),
    ("garbled.toml", "not valid TOML"),
    ("years_over.toml", "stress time 40 years is outside 0 to 30 years"),
])
def test_bad_profile_leaves_every_file(written_base, build_folder, capsys, case, message):
    before = snapshot(build_folder)
    assert run(PROFILES / case, "--kit", KIT) == 1
    assert message in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_field_past_range_refused(written_base, build_folder, tmp_path, capsys):
    """1.5 V across IHP's 1.97 nm oxide is 7.6 MV/cm, past the model's 7."""
    profile = tmp_path / "overdrive.toml"
    profile.write_text(USER.read_text().replace('supply      = "nominal"', "supply      = 1.5"))
    before = snapshot(build_folder)
    assert run(profile, "--kit", KIT) == 1
    assert "oxide field 7.6" in capsys.readouterr().err
    assert snapshot(build_folder) == before


def test_profile_names_other_kits_cell(written_base):
    """One profile serves both kits, so a cell or pin of either kit is known while one kit is built."""
    kits = [load_kit("sky130_fd_sc_hd")]
    profile, shipped = cli.read_profile(USER, kits)
    assert (profile.name, shipped) == ("hot15y", False)
    assert profile.probability(CELL, "A") == 0.2
    assert profile.probability("sky130_fd_sc_hd__clkinv_8", "A") == 0.7


# Rows of eol10y's aged corner at a user's corner on the same base

MUX      = "sg13g2_mux2_1"
MUX_KEY  = "sg13g2_nbti:liberty:sg13g2_mux2_1/slow_1p08V_125C_eol10y/present"
SKY130   = "sky130_fd_sc_hd"
SKY_CELL = "sky130_fd_sc_hd__clkinv_8"


@pytest.fixture
def mux_built(inverters_built, monkeypatch):
    """The inverters and sg13g2_mux2_1 built, under tests/cases/leftout/aged_model, which leaves the mux out of
    slow_1p08V_125C_eol10y and every sky130 cell out of ss_100C_1v60."""
    cells = (CELL, MUX, SKY_CELL)
    monkeypatch.setattr(Kit, "built", property(lambda kit: [cell for cell in kit.data["built"] if cell in cells]))
    monkeypatch.setattr(leftout, "PENDING", LISTS / "aged_model")


def hold_at_base(kit, cell):
    """The base corner's netlist, grids and Liberty of one more cell, as make library leaves them."""
    cli.fresh_netlists(kit, [cell])
    slow = kit.corner(SLOW)
    netlist = kit.netlist_path(slow, cell)
    record = kit.tables_out(slow, cell)
    record.write_text(json.dumps({"cell": cell, "corner": SLOW, "netlist_sha256": sha256(netlist), "arcs": []}))
    lib = kit.liberty_out(slow)
    lib.write_text(lib.read_text().rstrip().removesuffix("}") + f"  cell ({cell}) {{ area : 1; }}\n}}\n")


@pytest.fixture
def stubbed(monkeypatch):
    """Every simulation of a run stood in, recording the cells written at each corner."""
    written = {}
    monkeypatch.setattr(cli, "age", lambda *arguments: None)
    monkeypatch.setattr(characterise, "characterise", lambda groups: groups)
    monkeypatch.setattr(characterise, "leakage", lambda kit, corner, cell, *rest: [(f"{cell} {corner.name}", {})])
    monkeypatch.setattr(spice, "run_all", lambda decks, **keywords: [{} for _ in decks])
    monkeypatch.setattr(characterise, "read_leakage", lambda *arguments: {"power_w": 1e-9})
    monkeypatch.setattr(characterise, "pin_capacitance", lambda group, index: {})
    monkeypatch.setattr(cli, "measured_cell", lambda group, index, *rest: {"cell": group.cell})

    def write(kit, corner, cells, out, note):
        written[corner.name] = [entry["cell"] for entry in cells]
        out.write_text("library (stub) { }\n")
    monkeypatch.setattr(liberty, "write", write)
    return written


def test_users_run_leaves_out_the_aged_rows_cell(written_base, mux_built, stubbed, capsys):
    """The row that leaves the mux out of eol10y's slow corner holds at hot15y's, and is named even with
    --quiet; the inverter is still written."""
    assert run(USER, "--kit", KIT) == 0
    assert stubbed == {AGED: [CELL]}
    assert capsys.readouterr().err.splitlines() == [
        f"jiage: {MUX} left out of {KIT} {AGED} ({MUX_KEY}, at every profile's aged corner on {SLOW})"]


def test_users_run_without_the_row_writes_the_cell(written_base, mux_built, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LISTS / "nothing")
    kit = written_base.for_profile("hot15y")
    hold_at_base(kit, MUX)
    profile, shipped = cli.read_profile(USER, [kit])
    left = leftout.left_out(kit, leftout.PENDING)
    plan, reason = cli.plan_run(kit, profile, shipped, {"aged"}, [], None, left, leftout.PENDING)
    assert reason is None
    assert plan.written == {AGED: [CELL, MUX]}


def test_users_run_forces_the_cell_at_its_named_corner(written_base, mux_built, capsys):
    kit = written_base.for_profile("hot15y")
    hold_at_base(kit, MUX)
    profile, shipped = cli.read_profile(USER, [kit])
    pending = leftout.PENDING
    left = leftout.left_out(kit, pending)

    # --cells alone keeps the row
    plan, reason = cli.plan_run(kit, profile, shipped, {"aged"}, [], [MUX], left, pending)
    assert plan is None
    assert reason == (f"tests/cases/leftout/aged_model leaves every chosen cell out of {AGED} ({MUX_KEY}, at every "
                      f"profile's aged corner on {SLOW}), so no corner would hold a cell")

    # --cells and --corners by name write it, with a line on stderr
    plan, reason = cli.plan_run(kit, profile, shipped, set(), [AGED], [MUX], left, pending)
    assert plan.written == {AGED: [MUX]}
    cli.announce(plan, True, pending)
    assert capsys.readouterr().err.splitlines() == [
        f"jiage: {MUX} is built at {AGED} although tests/cases/leftout/aged_model leaves it out ({MUX_KEY}, at every "
        f"profile's aged corner on {SLOW}), because --corners names {AGED}"]


# Aging-shift check at a user's corners

def test_aging_shift_takes_the_profiles_corners(mux_built):
    jobs, skipped = aging_shift.selected(None, None, None, USER)
    assert [(kit.name, corner.name, cells) for kit, corner, cells in jobs] == [
        (KIT, AGED, [CELL]), (SKY130, "tt_100C_1v80_hot15y", [SKY_CELL])]
    assert [(kit.name, corner.name, cell, leaving.source) for kit, corner, cell, leaving in skipped] == [
        (KIT, AGED, MUX, f"{MUX_KEY}, at every profile's aged corner on {SLOW}"),
        (SKY130, "ss_100C_1v60_hot15y", SKY_CELL,
         "sky130hd_nbti:liberty:ss_100C_1v60/present, at its fresh twin ss_100C_1v60")]

    # The shipped profile's corners when no profile or the shipped file is given
    for profile in (None, ROOT / "profiles" / "eol10y.toml"):
        jobs, _ = aging_shift.selected([KIT], None, None, profile)
        assert [(corner.name, cells) for _, corner, cells in jobs] == [(EOL10Y, [CELL])]

    # A named cell at a named corner, as the build writes it
    jobs, skipped = aging_shift.selected([KIT], [MUX], [AGED], USER)
    assert [(corner.name, cells) for _, corner, cells in jobs] == [(AGED, [MUX])]
    assert skipped == []


def test_aging_shift_runs_the_same_check_at_the_profiles_corners(written_base, build_folder, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LISTS / "nothing")
    taken = []

    def check_corner(kit, corner, cells):
        taken.append((kit.name, corner.name, corner.fresh, cells))
        raise aging_shift.AgingShiftError("stood in")
    monkeypatch.setattr(aging_shift, "check_corner", check_corner)
    assert aging_shift.main(["--profile", str(USER), "--kit", KIT]) == 1
    assert taken == [(KIT, AGED, SLOW, [CELL])]

    # The reference netlist of the profile's corner, aged by hot15y's shift of XP0 (A low 20 % of the time)
    reference = (build_folder / "netlist" / AGED / f"{CELL}.sp").read_text()
    assert reference.startswith(f"* {CELL} aged by the reference writer (jiage/verify/reference.py) at {AGED}")
    values_v = [float(value) for value in re.findall(r"^V\S+ \S+ \S+ DC (\S+)", reference, re.M)]
    assert values_v == pytest.approx([hot15y_shift_v(0.2, 1.20, written_base.tox_nm)], rel=1e-5)
    out = capsys.readouterr().out
    assert "cannot check, stood in" in out
    assert out.rstrip().endswith(aging_shift.FAIL)


def test_aging_shift_fails_without_the_profiles_liberty(written_base, build_folder, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LISTS / "nothing")
    missing = written_base.for_profile("hot15y").liberty_out(written_base.for_profile("hot15y").corner(AGED))
    assert aging_shift.main(["--profile", str(USER), "--kit", KIT]) == 1
    out = capsys.readouterr().out
    assert f"cannot check, cannot read {missing}" in out
    assert out.rstrip().endswith(aging_shift.FAIL)


@pytest.mark.parametrize("name, message", [
    ("missing.toml", "no profile file"),
    ("hot15y.txt", "no profile file"),
    ("eol10y.toml", "is named eol10y like the shipped profile profiles/eol10y.toml"),
    ("hot-15y.toml", "profile name 'hot-15y' cannot name a corner")])
def test_aging_shift_refuses_a_profile_it_cannot_take(tmp_path, capsys, name, message):
    profile = tmp_path / name
    if name != "missing.toml":
        shutil.copyfile(USER, profile)
    assert aging_shift.main(["--profile", str(profile)]) == 1
    out = capsys.readouterr().out
    assert message in out
    assert out.rstrip().endswith(aging_shift.FAIL)
