# ----------------------------------------------------------------------
#  test_layout.py   sa, sb and sd matched to Magic's devices
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from jiage.kit import load_kit
from jiage.layout import LayoutError, device_parameters, gates, open_gds
from jiage.netlist import MAGIC_SCRIPT, read_subcircuit

CASES = Path(__file__).parent / "cases" / "layout"
GDS = CASES / "lod.gds"
SIM = (CASES / "lod_gates.sim").read_text()
LINES = read_subcircuit(CASES / "lod_gates.spice", "lod_gates").lines
HEADER = "| units: 500000 tech: sky130A format: MIT\n"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# Worked out by hand from make_layout.py, in um, with L = 0.15 for every gate.
# The notched gate's sa is 0.80 on 0.20 um of its width and 0.20 on 0.40 um, so
# 1/(sa + L/2) = (1/3)/0.875 + (2/3)/0.275 = 216/77.
GATES = {
    # lower left     model   w     sa                 sb    sd
    (0.40, 0.00): (NFET, 0.50, 0.40,              0.45, 0.00),  # single gate
    (2.30, 2.00): (PFET, 0.42, 0.30,              1.95, 0.35),  # fingers, sb through three gates
    (2.80, 2.00): (PFET, 0.42, 0.80,              1.45, 0.25),  # gaps 0.35 left, 0.25 right
    (3.20, 2.00): (PFET, 0.42, 1.20,              1.05, 0.25),  # gaps 0.25 left, 0.30 right
    (3.65, 2.00): (PFET, 0.42, 1.65,              0.60, 0.30),
    (5.85, 0.00): (NFET, 0.20, 0.25,              0.90, 0.40),  # wide part of the notch
    (6.40, 0.00): (NFET, 0.60, 77 / 216 - 0.075,  0.35, 0.40),  # notched
    (8.00, 0.50): (NFET, 0.50, 0.50,              0.85, 0.00),  # channel along y, butted tap
}

DEVICES = {"X0": (2.80, 2.00), "X1": (0.40, 0.00), "X2": (6.40, 0.00), "X3": (3.65, 2.00),
           "X4": (8.00, 0.50), "X5": (2.30, 2.00), "X6": (5.85, 0.00), "X7": (3.20, 2.00)}


def measured(gate):
    return gate.model, gate.w_um, gate.sa, gate.sb, gate.sd


def assert_close(found, expected):
    assert found[0] == expected[0]
    assert found[1:] == pytest.approx(expected[1:], abs=1e-6)


def edited(lines, old, new):
    assert any(old in line for line in lines)
    return [line.replace(old, new) for line in lines]


# Gates

def test_gates_by_hand():
    found = {(gate.x_um, gate.y_um): gate for gate in gates(GDS, "lod_gates")}
    assert sorted(found) == sorted(GATES)
    for position, expected in GATES.items():
        assert found[position].l_um == pytest.approx(0.15, abs=1e-6)
        assert_close(measured(found[position]), expected)


def test_hierarchy_flattened_and_turned():
    # Turned by 90 degrees, the old left side is the new bottom, so sa stays sa. The
    # gate whose channel ran along y now has its old bottom on the right: sa and sb trade.
    expected = [(model, w, sb, sa, sd) if position == (8.00, 0.50) else (model, w, sa, sb, sd)
                for position, (model, w, sa, sb, sd) in GATES.items()]
    found = sorted(measured(gate) for gate in gates(GDS, "lod_nest"))
    for found_gate, expected_gate in zip(found, sorted(expected), strict=True):
        assert_close(found_gate, expected_gate)


def test_lvtn_models():
    assert sorted(gate.model for gate in gates(GDS, "lod_lvt")) == [
        "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"]


def test_nwell_up_to_gate_edge():
    assert [gate.model for gate in gates(GDS, "lod_nwell_edge")] == [NFET]


@pytest.mark.parametrize("cell, message", [
    ("lod_half_nwell", "partly under nwell"),
    ("lod_hvtp_nfet",  "hvtp over an nfet"),
    ("lod_thick",      "thick-oxide"),
    ("lod_no_implant", "outside nwell without nsdm"),
    ("lod_bent",       "not a rectangle"),
    ("lod_endcap",     "no channel direction"),
    ("lod_slanted",    "not Manhattan"),
    ("nocell",         "no cell nocell"),
])
def test_gates_refused(cell, message):
    with pytest.raises(LayoutError, match=message):
        gates(GDS, cell)


@pytest.mark.parametrize("name, message", [
    ("garbled.gds", "not a GDS stream"),
    ("cut.gds",     "Unexpected end-of-file"),
    ("absent.gds",  "no GDS file"),
])
def test_unreadable_gds(name, message):
    with pytest.raises(LayoutError, match=message):
        gates(CASES / name, "lod_gates")


def test_gds_read_once():
    assert open_gds(GDS) is open_gds(Path(os.path.relpath(GDS)))


# Matching to Magic

def test_devices_by_hand():
    parameters = device_parameters(GDS, "lod_gates", SIM, LINES)
    assert sorted(parameters) == sorted(DEVICES)
    for name, position in DEVICES.items():
        found = parameters[name]
        assert_close(("", found["sa"], found["sb"], found["sd"]), ("", *GATES[position][2:]))


def test_source_and_drain_either_order():
    lines = edited(LINES, "X1 OUT1.t0 IN1.t0 VGND.t0", "X1 VGND.t0 IN1.t0 OUT1.t0")
    assert device_parameters(GDS, "lod_gates", SIM, lines)["X1"]["sb"] == pytest.approx(0.45, abs=1e-6)


def test_nets_without_pieces():
    lines = [re.sub(r"(a_\w+)\.t\d+", r"\1#", re.sub(r"\b([A-Z]+\d*)\.t\d+", r"\1", line)) for line in LINES]
    assert "a_490_400#" in lines[0]
    assert device_parameters(GDS, "lod_gates", SIM, lines)["X0"]["sd"] == pytest.approx(0.25, abs=1e-6)


def test_off_grid_gate():
    with pytest.raises(LayoutError, match="off the .sim's 0.005 um grid"):
        device_parameters(GDS, "lod_offgrid", HEADER, [])


@pytest.mark.parametrize("old, new, message", [
    ("x=80 y=0",                 "x=81 y=0",                 "no gate with its lower-left corner there"),
    ("w=100 x=80",               "w=101 x=80",               "w=0.505 um but the gate's is 0.5 um"),
    ("l=30 w=100 x=80",          "l=31 w=100 x=80",          "l=0.155 um but the gate's is 0.15 um"),
    ("y=0 sky130_fd_pr__nfet_01v8\nx IN7", "y=0 sky130_fd_pr__nfet_01v8_lvt\nx IN7",
     "the gate there is a sky130_fd_pr__nfet_01v8;"),
    ("x=1600 y=100",             "x=80 y=0",                 "lines 4 and 7 share the gate at"),
    ("x IN4 OUT2 a_670_400# VPB l=30 w=84 x=640 y=400 sky130_fd_pr__pfet_01v8_hvt\n", "",
     "the .sim lists 7 devices and the netlist 8"),
])
def test_sim_mismatch(old, new, message):
    assert old in SIM
    with pytest.raises(LayoutError, match=message):
        device_parameters(GDS, "lod_gates", SIM.replace(old, new), LINES)


@pytest.mark.parametrize("old, new, message", [
    ("IN1.t0",        "IN2.t0",   "gate net IN1 but IN2 in the netlist"),
    ("OUT1.t0",       "OUT2.t3",  "source and drain VGND, OUT1 but VGND, OUT2 in the netlist"),
    ("VNB.t0",        "VPB.t9",   "bulk VNB but VPB in the netlist"),
    ("VNB.t0 sky130_fd_pr__nfet_01v8", "VNB.t0 sky130_fd_pr__pfet_01v8", "the netlist model is sky130_fd_pr__pfet_01v8"),
    ("VGND.t0 VNB.t0", "VGND.t0", "not a device with drain, gate, source, bulk and model"),
])
def test_netlist_mismatch(old, new, message):
    with pytest.raises(LayoutError, match=message):
        device_parameters(GDS, "lod_gates", SIM, edited(LINES, old, new))


def test_netlist_one_device_short():
    with pytest.raises(LayoutError, match="the .sim lists 8 devices and the netlist 7"):
        device_parameters(GDS, "lod_gates", SIM, [line for line in LINES if not line.startswith("X7 ")])


def test_gate_without_device():
    sim = "\n".join(line for line in SIM.splitlines() if "x=640 y=400" not in line)
    lines = [line for line in LINES if not line.startswith("X7 ")]
    with pytest.raises(LayoutError, match=r"no .sim device for the sky130_fd_pr__pfet_01v8_hvt gate at \(3.2, 2\) um"):
        device_parameters(GDS, "lod_gates", sim, lines)


@pytest.mark.parametrize("sim, message", [
    ("",                                                  "does not begin with"),
    (SIM.split("\n", 1)[1],                               "does not begin with"),
    (SIM.replace("units: 500000", "units: 100"),          "units 100 have no known length"),
    (SIM.replace("tech: sky130A", "tech: nokit"),         "tech nokit, not sky130A"),
    (SIM.replace("w=100 x=80", "w=abc x=80"),             "line 4 cannot be read"),
    (SIM.replace("x=80 y=0", "x=80"),                     "line 4 cannot be read"),
    (SIM.replace("IN1 VGND OUT1 VNB", "IN1 VGND OUT1"),   "line 4 cannot be read"),
    (SIM.replace("w=100 x=80", "w=100 VNB x=80"),         "line 4 cannot be read"),
    (SIM.replace("y=0 sky130_fd_pr__nfet_01v8\nx IN7", "y=0\nx IN7"), "line 4 cannot be read"),
    (SIM + "p IN1 VGND OUT1 30 100 80 0\n",               "line 13 is no record Magic writes"),
])
def test_garbled_sim(sim, message):
    with pytest.raises(LayoutError, match=message):
        device_parameters(GDS, "lod_gates", sim, LINES)


# Kit layout

def test_kit_cell_against_magic(tmp_path):
    kit = load_kit("sky130_fd_sc_hd")
    cell = "sky130_fd_sc_hd__a2bb2o_1"
    environment = {**os.environ, "JIAGE_CELL": cell, "JIAGE_LAYOUT": str(kit.path("layout"))}
    environment.pop("JIAGE_TECH", None)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.path("magicrc")), str(MAGIC_SCRIPT)],
                   cwd=tmp_path, env=environment, capture_output=True, stdin=subprocess.DEVNULL, check=True, timeout=60)
    lines = read_subcircuit(tmp_path / f"{cell}.spice", cell).lines
    parameters = device_parameters(kit.path("gds"), cell, (tmp_path / f"{cell}.sim").read_text(), lines)
    assert len(parameters) == sum(line.startswith("X") for line in lines) == 12

    # output pair, drain on X
    output = {line.split()[5]: parameters[line.split()[0]] for line in lines
              if line.startswith("X") and "X.t" in line}
    assert output[PFET] == pytest.approx({"sa": 0.26, "sb": 0.411, "sd": 0.435}, abs=5e-4)
    assert output[NFET] == pytest.approx({"sa": 0.26, "sb": 0.691, "sd": 0.435}, abs=5e-4)
