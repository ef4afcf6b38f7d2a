# ----------------------------------------------------------------------
#  test_second_method.py   second-method bounds, worst row and inputs
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

import jiage.kit
from jiage import leftout
from jiage.verify import second_method
from jiage.verify.second_method import SecondFigures, product_point, swing_average

pytestmark = pytest.mark.usefixtures("inverters_built")

CASES   = Path(__file__).resolve().parent / "cases" / "second_method"
LEFTOUT = Path(__file__).resolve().parent / "cases" / "leftout"
LIB     = "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL    = "sg13g2_inv_8"
CHOSEN  = ["--kit", "sg13g2_stdcell", "--cells", CELL, "--corners", "typ_1p20V_25C"]

PRODUCT = product_point(CASES / LIB, CELL)


@pytest.fixture(autouse=True)
def pending(monkeypatch):
    """A pending list that leaves no cell out, unless a test points at another."""
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "nothing")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(jiage.kit, "BUILD", tmp_path / "build")
    (tmp_path / "build" / "lib").mkdir(parents=True)
    return tmp_path / "build" / "lib"


def mock_second(monkeypatch, capacitance=0.0, leakage=0.0, energy=0.0):
    """Second-method figures off the product's by the given relative errors."""
    figures = SecondFigures(PRODUCT.fall_capacitance_f / (1 + capacitance),
                            PRODUCT.leakage_w / (1 + leakage),
                            PRODUCT.energy_j / (1 + energy))
    monkeypatch.setattr(second_method, "simulate", lambda kit, corner, cell, point: figures)


def run(capsys):
    code = second_method.main(CHOSEN)
    return code, capsys.readouterr().out.strip().splitlines()


# Bounds

@pytest.mark.parametrize("figure, error, passed", [
    ("capacitance", 0.051, False), ("capacitance", 0.049, True),
    ("leakage",     0.051, False), ("leakage",     0.049, True),
    ("energy",      0.102, False), ("energy",      0.098, True),
])
def test_bound(build, monkeypatch, capsys, figure, error, passed):
    shutil.copyfile(CASES / LIB, build / LIB)
    mock_second(monkeypatch, **{figure: error})
    code, lines = run(capsys)
    assert code == (0 if passed else 1)
    assert lines[-1] == ("SECOND METHOD PASS" if passed else "SECOND METHOD FAIL")


# Worst row

@pytest.mark.parametrize("leakage, energy, expected", [
    (0.040, 0.095, "rise+fall_power"),
    (0.045, 0.060, "leakage_power"),
])
def test_worst_row(build, monkeypatch, capsys, leakage, energy, expected):
    shutil.copyfile(CASES / LIB, build / LIB)
    mock_second(monkeypatch, leakage=leakage, energy=energy)
    code, lines = run(capsys)
    assert code == 0
    assert lines[-2].startswith(f"worst typ_1p20V_25C {CELL} {expected}")


# Inputs

def test_missing_liberty(build, monkeypatch, capsys):
    mock_second(monkeypatch)
    code, lines = run(capsys)
    assert code == 1
    assert "cannot check" in lines[1] and lines[-1] == "SECOND METHOD FAIL"


def test_garbled_liberty(build, monkeypatch, capsys):
    shutil.copyfile(CASES / "garbled.lib", build / LIB)
    mock_second(monkeypatch)
    code, lines = run(capsys)
    assert code == 1
    assert "not readable Liberty" in lines[1] and lines[-1] == "SECOND METHOD FAIL"


def test_unknown_kit(capsys):
    assert second_method.main(["--kit", "nokit"]) == 1
    assert capsys.readouterr().out.strip().endswith("SECOND METHOD FAIL")


# Cells that the pending list leaves out

SKY_KIT, SKY_CELL = "sky130_fd_sc_hd", "sky130_fd_sc_hd__clkinv_8"
TYPICAL, SLOW, AGED = "typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_125C_eol10y"


def chosen(name, monkeypatch, cells=None, corners=None):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / name)
    jobs, skipped = second_method.jobs([SKY_KIT], cells, corners)
    return ([corner.name for kit, corner, cell in jobs],
            [(corner.name, leaving.source) for kit, corner, cell, leaving in skipped])


def test_listed_corner_not_checked(monkeypatch):
    jobs, skipped = chosen("sky130_aged", monkeypatch)
    assert jobs == ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "tt_100C_1v80_eol10y"]
    assert skipped == [("ss_100C_1v60_eol10y", f"sky130hd_nbti:liberty:{SKY_CELL}/ss_100C_1v60_eol10y/present")]


def test_listed_twin_not_checked(monkeypatch):
    key = f"sky130hd_nbti:liberty:{SKY_CELL}/ss_100C_1v60/present"
    jobs, skipped = chosen("sky130_twin", monkeypatch)
    assert jobs == ["tt_025C_1v80", "tt_100C_1v80", "tt_100C_1v80_eol10y"]
    assert skipped == [("ss_100C_1v60", key), ("ss_100C_1v60_eol10y", f"{key}, at its fresh twin ss_100C_1v60")]
    assert chosen("sky130_twin", monkeypatch, corners=["ss_100C_1v60_eol10y"]) == ([], skipped[1:])


def test_named_cells_override_the_list_at_named_corners(build, monkeypatch, capsys):
    key = f"sky130hd_nbti:liberty:{SKY_CELL}/ss_100C_1v60/present"
    assert chosen("sky130_twin", monkeypatch, [SKY_CELL]) == (
        ["tt_025C_1v80", "tt_100C_1v80", "tt_100C_1v80_eol10y"],
        [("ss_100C_1v60", key), ("ss_100C_1v60_eol10y", f"{key}, at its fresh twin ss_100C_1v60")])
    assert chosen("sky130_twin", monkeypatch, [SKY_CELL], ["ss_100C_1v60", "ss_100C_1v60_eol10y"]) == (
        ["ss_100C_1v60", "ss_100C_1v60_eol10y"], [])
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "whole_corner")
    shutil.copyfile(CASES / LIB, build / LIB)
    mock_second(monkeypatch)
    code, lines = run(capsys)
    assert code == 0 and lines[-1] == "SECOND METHOD PASS"
    assert not any("leaves it out" in line for line in lines)


def test_nothing_left_to_check_fails(build, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "fresh_twin")
    key = "sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present"
    assert second_method.main(["--kit", "sg13g2_stdcell", "--corners", SLOW, AGED]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"sg13g2_stdcell {SLOW} {CELL} not checked, the pending list leaves it out ({key})",
        f"sg13g2_stdcell {AGED} {CELL} not checked, the pending list leaves it out ({key}, at its fresh twin {SLOW})",
        "second method: no corner and cell to check",
        "SECOND METHOD FAIL"]


def test_unreadable_list_fails(monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "unknown_cell")
    assert second_method.main(["--kit", "sg13g2_stdcell"]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert "tests/cases/leftout/unknown_cell line 3" in lines[0] and lines[-1] == "SECOND METHOD FAIL"


# Swing average

def test_swing_average_by_hand():
    # 0.6 * (1 + 3) / 2 + 0.6 * (3 + 2) / 2 = 2.7 fF V over 1.2 V
    assert swing_average([0.0, 0.6, 1.2], [1e-15, 3e-15, 2e-15]) == pytest.approx(2.25e-15, rel=1e-12)


def test_energy_point_common_to_both_edges():
    """Each output edge has its own grid, so the energy is taken where both tables have a point."""
    rise = (np.array([0.01, 0.02, 0.05, 0.1]), np.array([0.001, 0.01]))
    fall = (np.array([0.01, 0.03, 0.05, 0.1]), np.array([0.001, 0.004, 0.01]))
    assert second_method.common_point(rise[0], rise[1], fall[0], fall[1], "cell") == (0.05, 0.01)
    assert second_method.common_point(fall[0], fall[1], *rise, "cell") == (0.05, 0.01)
    with pytest.raises(second_method.SecondMethodError, match="share no grid point"):
        second_method.common_point(rise[0], rise[1], fall[0] + 1.0, fall[1], "cell")
