# ----------------------------------------------------------------------
#  test_device_shift.py   product series sources against the reference
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

import jiage.kit
from jiage import leftout
from jiage.kit import load_kit
from jiage.verify.device_shift import (DeviceShiftError, check_cell, compare, jobs, main,
                                       read_sources, worst)

pytestmark = pytest.mark.usefixtures("inverters_built")

LEFTOUT = Path(__file__).resolve().parent / "cases" / "leftout"

KIT    = "sg13g2_stdcell"
CORNER = "slow_1p08V_125C_eol10y"
CELL   = "sg13g2_inv_8"


def aged_netlist(path, shifts_v, garble=None):
    lines = ["* test aged netlist", ".subckt sg13g2_inv_8 Y A VDD VSS"]
    lines += [f"{device} Y {device}__g VDD VDD sg13_lv_pmos w=8.96u l=130.00n" for device in shifts_v]
    lines += [f"Vage_{device} {device}__g A DC {value_v:.9g}" for device, value_v in shifts_v.items()]
    if garble:
        lines.append(garble)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


@pytest.fixture(autouse=True)
def pending(monkeypatch):
    """A pending list that leaves no cell out, unless a test points at another."""
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "nothing")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(jiage.kit, "BUILD", tmp_path / "build")
    kit = load_kit(KIT)
    corner = kit.corner(CORNER)
    return kit.characterised_netlist(corner, CELL), kit.netlist_path(corner, CELL)


# Bound

def test_pass(build, capsys):
    product, reference = build
    aged_netlist(product, {"XP0": 0.0184, "XP1": 0.0})
    aged_netlist(reference, {"XP0": 0.0183, "XP1": 0.0})
    assert main(["--kit", KIT]) == 0
    assert "device shift: PASS, 2 devices" in capsys.readouterr().out


@pytest.mark.parametrize("reference_v, product_v, passed", [
    (0.010, 0.010 * 1.0499, True),
    (0.010, 0.010 * 1.0501, False),
    (0.010, 0.010 * 0.9499, False),
    (0.001, 0.001 + 0.0000999, True),
    (0.001, 0.001 + 0.0001001, False),
    (0.0,   -0.0001001, False),
])
def test_just_past_bound(tmp_path, reference_v, product_v, passed):
    rows = check_cell(aged_netlist(tmp_path / "product.sp", {"XP0": product_v}),
                      aged_netlist(tmp_path / "reference.sp", {"XP0": reference_v}))
    assert rows[0].passed is passed


@pytest.mark.parametrize("first, second", [("XP0", "XP1"), ("XP1", "XP0")])
def test_worst_is_larger_error(build, capsys, first, second):
    product, reference = build
    aged_netlist(product, {first: 0.0101, second: 0.0120})
    aged_netlist(reference, {first: 0.0100, second: 0.0100})
    rows = compare(read_sources(product), read_sources(reference))
    assert worst(rows).device == second

    assert main(["--kit", KIT]) == 1
    output = capsys.readouterr().out
    assert f"worst {CORNER} {CELL} {second}, error 2.0000 mV" in output
    assert "device shift: FAIL, 1 of 2 devices outside the bound" in output


# A check that cannot run

def test_missing_file(build, capsys):
    product, reference = build
    aged_netlist(reference, {"XP0": 0.0183})
    with pytest.raises(DeviceShiftError, match="cannot read"):
        check_cell(product, reference)
    assert main(["--kit", KIT]) == 1
    assert "1 cells not checked" in capsys.readouterr().out


@pytest.mark.parametrize("garble", [
    "Vage_XP1 XP1__g A DC 18.3m",
    "Vage_XP1 XP1__g A 0.0183",
    "Vage_XP1 XP0__g A DC 0.0183",
    "Vage_XP1 XP1__g A DC nan",
    "Vage_XP0 XP0__g A DC 0.0183",
])
def test_garbled_source(tmp_path, garble):
    path = aged_netlist(tmp_path / "product.sp", {"XP0": 0.0183}, garble)
    with pytest.raises(DeviceShiftError):
        read_sources(path)


@pytest.mark.parametrize("product_devices, reference_devices, message", [
    (["XP0"], ["XP0", "XP1"], "only the reference has XP1"),
    (["XP0", "XP1"], ["XP0"], "only the product has XP1"),
])
def test_device_on_one_side(build, capsys, product_devices, reference_devices, message):
    product, reference = build
    aged_netlist(product, dict.fromkeys(product_devices, 0.0183))
    aged_netlist(reference, dict.fromkeys(reference_devices, 0.0183))
    with pytest.raises(DeviceShiftError, match=message):
        check_cell(product, reference)
    assert main(["--kit", KIT]) == 1
    assert message in capsys.readouterr().out


# Cells that the pending list leaves out

SKY_KIT, SKY_AGED, SKY_CELL = "sky130_fd_sc_hd", "ss_100C_1v60_eol10y", "sky130_fd_sc_hd__clkinv_8"
SKY_HOT = "tt_100C_1v80_eol10y"


def chosen(name, monkeypatch, cells=None, corners=None):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / name)
    found, skipped = jobs(None, cells, corners)
    return ([(kit.name, corner.name, cell) for kit, corner, cell in found],
            [(kit.name, corner.name, cell, leaving.source) for kit, corner, cell, leaving in skipped])


def test_listed_corner_not_checked(monkeypatch):
    found, skipped = chosen("sky130_aged", monkeypatch)
    assert found == [(KIT, CORNER, CELL), (SKY_KIT, SKY_HOT, SKY_CELL)]
    assert skipped == [(SKY_KIT, SKY_AGED, SKY_CELL, f"sky130hd_nbti:liberty:{SKY_CELL}/{SKY_AGED}/present")]


def test_listed_fresh_corner_keeps_aged_check(build, monkeypatch, capsys):
    """A row at a fresh corner that is no aged corner's twin leaves the aged check alone."""
    assert chosen("whole_corner", monkeypatch) == ([(KIT, CORNER, CELL), (SKY_KIT, SKY_HOT, SKY_CELL),
                                                    (SKY_KIT, SKY_AGED, SKY_CELL)], [])
    product, reference = build
    aged_netlist(product, {"XP0": 0.0184})
    aged_netlist(reference, {"XP0": 0.0183})
    assert main(["--kit", KIT]) == 0
    assert "device shift: PASS, 1 devices" in capsys.readouterr().out


def test_listed_twin_not_checked(monkeypatch):
    found, skipped = chosen("sky130_twin", monkeypatch)
    assert found == [(KIT, CORNER, CELL), (SKY_KIT, SKY_HOT, SKY_CELL)]
    assert skipped == [(SKY_KIT, SKY_AGED, SKY_CELL, f"sky130hd_nbti:liberty:{SKY_CELL}/ss_100C_1v60/present, "
                        "at its fresh twin ss_100C_1v60")]


def test_named_cells_override_the_list_at_named_corners(build, monkeypatch, capsys):
    assert chosen("fresh_twin", monkeypatch, [CELL])[0] == []
    assert chosen("fresh_twin", monkeypatch, [CELL], [CORNER]) == ([(KIT, CORNER, CELL)], [])
    product, reference = build
    aged_netlist(product, {"XP0": 0.0184})
    aged_netlist(reference, {"XP0": 0.0183})
    assert main(["--kit", KIT, "--cells", CELL, "--corners", CORNER]) == 0
    assert "leaves it out" not in capsys.readouterr().out


def test_nothing_left_to_check_fails(build, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "fresh_twin")
    assert main(["--kit", KIT]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"{KIT} {CORNER} {CELL} not checked, the pending list leaves it out "
        "(sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present, at its fresh twin slow_1p08V_125C)",
        "device shift: FAIL, no aged corner and cell to check"]


def test_unreadable_list_fails(monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "unknown_cell")
    assert main(["--kit", KIT]) == 1
    output = capsys.readouterr().out
    assert output.startswith("device shift: FAIL, ") and "tests/cases/leftout/unknown_cell line 3" in output
