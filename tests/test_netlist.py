# ----------------------------------------------------------------------
#  test_netlist.py   device lines of the sky130 extraction
# ----------------------------------------------------------------------

import dataclasses

import pytest

from jiage import netlist
from jiage.kit import load_kit
from jiage.netlist import Extraction, NetlistError, Subcircuit

LINES = ["X0 Y.t1 A.t0 VPWR.t2 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 w=1 l=0.15",
         "X1 Y.t2 A.t1 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nrd=0.3 nrs=0.3 sa=9",
         "R0 Y.t1 Y.t2 12.5",
         "C0 Y VGND 0.2f"]
PARAMETERS = {"X0": {"sa": 0.26, "sb": 0.410863, "sd": 0.435}, "X1": {"sa": 0.265, "sb": 3.275, "sd": 0.28}}


def words_of(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_product_lines_carry_the_layout_and_no_model_series():
    lines = netlist.device_lines(Subcircuit("demo", [], LINES), PARAMETERS, netlist.PRODUCT)
    first, second = (words_of(line) for line in lines[:2])
    assert (first["sa"], first["sb"], first["sd"], first["nrd"], first["nrs"]) == ("0.26", "0.410863", "0.435", "0",
                                                                                  "0")
    assert (second["sa"], second["nrd"], second["nrs"]) == ("0.265", "0", "0")
    assert lines[1].count("sa=") == 1 and lines[1].count("nrd=") == 1
    assert lines[2:] == LINES[2:]


def test_model_series_keeps_the_models_own_nrd_and_nrs():
    extraction = dataclasses.replace(netlist.PRODUCT, model_series=True)
    lines = netlist.device_lines(Subcircuit("demo", [], LINES), PARAMETERS, extraction)
    assert "nrd" not in words_of(lines[0]) and "nrd" not in words_of(lines[1])
    assert words_of(lines[0])["sb"] == "0.410863"


def test_without_layout_no_sa_sb_or_sd():
    extraction = Extraction(lod=False, model_series=True)
    lines = netlist.device_lines(Subcircuit("demo", [], LINES), {}, extraction)
    assert all(name not in words_of(line) for line in lines for name in ("sa", "sb", "sd", "nrd", "nrs"))


def test_a_device_without_layout_parameters_fails():
    with pytest.raises(NetlistError, match="X1 has no layout parameters"):
        netlist.device_lines(Subcircuit("demo", [], LINES), {"X0": PARAMETERS["X0"]}, netlist.PRODUCT)


def test_product_extraction_of_a_kit_cell(tmp_path):
    kit = load_kit("sky130_fd_sc_hd")
    out = tmp_path / "a2bb2o_1.sp"
    netlist.write_fresh(kit, "sky130_fd_sc_hd__a2bb2o_1", out)
    devices = [line for line in out.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 12
    assert all("nrd=0 nrs=0" in line and " sa=" in line for line in devices)
    assert any(line.startswith("R") for line in out.read_text().splitlines())

    # A second run that changes nothing leaves the file as it was
    stamp = out.stat().st_mtime_ns
    netlist.write_fresh(kit, "sky130_fd_sc_hd__a2bb2o_1", out)
    assert out.stat().st_mtime_ns == stamp


def test_capacitor_names_and_order_do_not_count_but_values_do():
    first = "X0 a b c d m w=1\nC0 B1 B2 0.18f\nC1 X VPB 0.01f\nR0 a b 10\n"
    renamed = "X0 a b c d m w=1\nC0 VPB X 0.01f\nC7 B2 B1 0.18f\nR0 a b 10\n"
    changed = "X0 a b c d m w=1\nC0 VPB X 0.02f\nC7 B2 B1 0.18f\nR0 a b 10\n"
    assert netlist.parasitics_key(first) == netlist.parasitics_key(renamed)
    assert netlist.parasitics_key(first) != netlist.parasitics_key(changed)
    assert netlist.parasitics_key(first) != netlist.parasitics_key(first.replace("R0 a b 10", "R0 a b 11"))
