# ----------------------------------------------------------------------
#  test_device_shift.py   product series sources against the reference
# ----------------------------------------------------------------------

import pytest

import jiage.kit
from jiage.kit import load_kit
from jiage.verify.device_shift import (DeviceShiftError, check_cell, compare, main,
                                       read_sources, worst)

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
