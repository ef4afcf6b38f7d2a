# ----------------------------------------------------------------------
#  test_aging_shift.py   aging-shift check without ngspice
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

import jiage.kit
from jiage import leftout
from jiage.kit import load_kit
from jiage.verify import aging_shift
from jiage.verify.aging_shift import FAIL, PASS, Row, Table, check_points, interpolate, worst

LIBERTY = Path(__file__).resolve().parent / "cases" / "liberty"
LEFTOUT = Path(__file__).resolve().parent / "cases" / "leftout"
KIT     = "sky130_fd_sc_hd"
CELL    = "sky130_fd_sc_hd__clkinv_8"

# Shift of every table in clkinv_aged.lib, in seconds
SHIFT_S = {"cell_rise": 4e-12, "cell_fall": -0.2e-12, "rise_transition": 3e-12, "fall_transition": 0.1e-12}


def row(direct_shift_ps, library_shift_ps):
    return Row(KIT, "corner", CELL, "A>Y", "cell_rise", 1e-9, 1e-12,
               100e-12, (100 + direct_shift_ps) * 1e-12, 200e-12, (200 + library_shift_ps) * 1e-12)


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


# Whole check with the direct runs mocked

@pytest.fixture(autouse=True)
def pending(monkeypatch):
    """A pending list that leaves no cell out, unless a test points at another."""
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "nothing")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(jiage.kit, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def place(aged_file, fresh_file="clkinv_fresh.lib"):
    kit = load_kit(KIT)
    aged = next(corner for corner in kit.corners if corner.aged)
    for corner, name in ((aged, aged_file), (kit.corner(aged.fresh), fresh_file)):
        target = kit.liberty_out(corner)
        target.parent.mkdir(parents=True, exist_ok=True)
        if name:
            shutil.copyfile(LIBERTY / name, target)


def direct_runs(factor):
    def simulate(kit, corner, cells, plans):
        results = {}
        for plan in plans:
            for stimulus, slew, load in plan.requests:
                for variant, scale in (("fresh", 0.0), ("aged", factor)):
                    results[(plan.cell, variant, stimulus, slew, load)] = {
                        name: 100e-12 + scale * shift for name, shift in SHIFT_S.items()}
        return results
    return simulate


def check(monkeypatch, capsys, factor=1.0):
    monkeypatch.setattr(aging_shift, "simulate", direct_runs(factor))
    code = aging_shift.main(["--kit", KIT])
    return code, capsys.readouterr().out.strip().splitlines()


def test_clean_build_passes(build, monkeypatch, capsys):
    place("clkinv_aged.lib")
    code, lines = check(monkeypatch, capsys)
    assert code == 0 and lines[-1] == PASS

    # On a two-interval axis the middle interval is the last, so each table has three points
    assert sum(CELL in line for line in lines) == 4 * 3 + 1


def test_halved_shift_fails(build, monkeypatch, capsys):
    place("clkinv_aged.lib")
    code, lines = check(monkeypatch, capsys, factor=0.5)
    assert code == 1 and lines[-1] == FAIL
    assert "cell_rise" in next(line for line in lines if line.startswith("worst"))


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


# Cells that the pending list leaves out

IHP_AGED = ("sg13g2_stdcell", "slow_1p08V_125C_eol10y", ["sg13g2_inv_8"])
SKY_AGED = (KIT, "ss_100C_1v60_eol10y", [CELL])


def chosen(name, monkeypatch, cells=None):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / name)
    jobs, skipped = aging_shift.selected(None, cells)
    return ([(kit.name, corner.name, cells) for kit, corner, cells in jobs],
            [(kit.name, corner.name, cell, leaving.source) for kit, corner, cell, leaving in skipped])


def test_listed_corner_not_checked(monkeypatch):
    jobs, skipped = chosen("sky130_aged", monkeypatch)
    assert jobs == [IHP_AGED]
    assert skipped == [(KIT, "ss_100C_1v60_eol10y", CELL, f"sky130hd_nbti:liberty:{CELL}/ss_100C_1v60_eol10y/present")]


def test_listed_fresh_corner_keeps_aged_check(monkeypatch):
    """A row at a fresh corner that is no aged corner's twin leaves the aged check alone."""
    jobs, skipped = chosen("whole_corner", monkeypatch)
    assert jobs == [IHP_AGED, SKY_AGED] and skipped == []


def test_listed_twin_not_checked(monkeypatch):
    jobs, skipped = chosen("sky130_twin", monkeypatch)
    assert jobs == [IHP_AGED]
    assert skipped == [(KIT, "ss_100C_1v60_eol10y", CELL, f"sky130hd_nbti:liberty:{CELL}/ss_100C_1v60/present, "
                        "at its fresh twin ss_100C_1v60")]


def test_named_cells_override_the_list(build, monkeypatch, capsys):
    assert chosen("sky130_twin", monkeypatch, [CELL]) == ([SKY_AGED], [])
    place("clkinv_aged.lib")
    monkeypatch.setattr(aging_shift, "simulate", direct_runs(1.0))
    assert aging_shift.main(["--kit", KIT, "--cells", CELL]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == PASS and not any("leaves it out" in line for line in lines)


def test_nothing_left_to_check_fails(build, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "every_aged")
    assert aging_shift.main([]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines == [
        "sg13g2_stdcell slow_1p08V_125C_eol10y sg13g2_inv_8 not checked, the pending list leaves it out "
        "(sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present, at its fresh twin slow_1p08V_125C)",
        f"{KIT} ss_100C_1v60_eol10y {CELL} not checked, the pending list leaves it out "
        "(sky130hd_nbti:liberty:ss_100C_1v60_eol10y/present)",
        "aging shift cannot run, AgingShiftError: no aged corner and cell to check",
        FAIL]


def test_unreadable_list_fails(monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "unknown_cell")
    assert aging_shift.main(["--kit", KIT]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert "tests/cases/leftout/unknown_cell line 3" in lines[0] and lines[-1] == FAIL
