# ----------------------------------------------------------------------
#  test_reference.py   reference writer against hand calculations
# ----------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

import jiage.kit
from jiage import leftout
from jiage.kit import load_kit
from jiage.verify import reference
from jiage.verify.device_shift import read_sources

pytestmark = pytest.mark.usefixtures("inverters_built")

ROOT     = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "tests" / "cases" / "netlists"
GATES    = ROOT / "tests" / "cases" / "gates"
LEFTOUT  = ROOT / "tests" / "cases" / "leftout"

INVERTERS = [
    ("sky130_fd_sc_hd", "ss_100C_1v60_eol10y",    "sky130_fd_sc_hd__clkinv_8", 1.80, 4.23, 12),
    ("sg13g2_stdcell",  "slow_1p08V_125C_eol10y", "sg13g2_inv_8",              1.20, 1.97, 1),
]


@pytest.fixture(autouse=True)
def pending(monkeypatch):
    """A pending list that leaves no cell out, unless a test points at another."""
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "nothing")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(jiage.kit, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def place_fresh(kit, corner, cell):
    fresh = reference.input_netlist(kit, corner, cell)
    fresh.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(NETLISTS / f"{cell}.sp", fresh)
    return fresh


# Hand calculation

def eol10y_by_hand_v(supply_v, tox_nm):
    k = 8.617333e-5
    e_break = 6.5
    terms = [(0.15, 0.11, 0.10), (4.0, 0.04, 0.16)]
    a_v = 0.030 / sum(math.exp(gamma * (5.0 - e_break)) for gamma, _, _ in terms)

    e_ox = supply_v / (tox_nm * 1e-7) / 1e6
    dc_v = sum(a_v * (10.0 / 10.0) ** n
               * math.exp(gamma * (e_ox - e_break))
               * math.exp(-(ea / k) * (1 / 378.15 - 1 / 398.15))
               for gamma, ea, n in terms)
    duty = sum(0.5 * ratio / (0.5 * ratio + 0.5) for ratio in (100.0, 1.0, 0.01)) / 3
    return dc_v * duty


@pytest.mark.parametrize("kit_name, corner_name, cell, supply_v, tox_nm, count", INVERTERS)
def test_inverter_shift_by_hand(build, kit_name, corner_name, cell, supply_v, tox_nm, count):
    kit = load_kit(kit_name)
    corner = kit.corner(corner_name)
    place_fresh(kit, corner, cell)

    expected_v = eol10y_by_hand_v(supply_v, tox_nm)
    shifts = reference.write_reference(kit, corner, cell)
    written = read_sources(kit.netlist_path(corner, cell))
    assert len(written) == count
    for device, shift_v in written.items():
        assert shift_v == pytest.approx(expected_v, rel=1e-6)
        assert shifts[device] == pytest.approx(expected_v, rel=1e-6)


# Written netlist

def test_written_netlist_parsed_back(build):
    kit = load_kit("sky130_fd_sc_hd")
    corner = kit.corner("ss_100C_1v60_eol10y")
    cell = "sky130_fd_sc_hd__clkinv_8"
    fresh = place_fresh(kit, corner, cell).read_text().splitlines()
    reference.write_reference(kit, corner, cell)
    aged = kit.netlist_path(corner, cell).read_text().splitlines()

    assert "reference writer" in aged[0]
    assert aged[1:3] == fresh[0:2]
    assert aged[-1] == ".ends"

    changed = [line for line in aged[1:] if line not in fresh]
    devices = [line.split() for line in changed if line.startswith("X")]
    sources = [line.split() for line in changed if line.startswith("Vage_")]
    assert len(changed) == 24
    assert sorted(words[0] for words in devices) == sorted(words[0][5:] for words in sources)
    gates = {}
    for line in fresh:
        words = line.split()
        if words and "pfet" in line:
            gates[words[0]] = words[2]
    for words in devices:
        assert words[2] == f"{words[0]}__g"
        assert "sky130_fd_pr__pfet_01v8_hvt" in words
    for words in sources:
        device = words[0][5:]
        assert words[1:4] == [f"{device}__g", gates[device], "DC"]


def test_input_is_characterised_fresh_netlist():
    for kit_name, corner_name, cell, *_ in INVERTERS:
        kit = load_kit(kit_name)
        corner = kit.corner(corner_name)
        assert reference.input_netlist(kit, corner, cell) == \
            kit.characterised_netlist(kit.corner(corner.fresh), cell)


# Gate table against the netlist

def edited_gates(tmp_path, cell, old, new):
    folder = tmp_path / "gates"
    folder.mkdir()
    text = (GATES / f"{cell}.toml").read_text()
    assert old in text
    (folder / f"{cell}.toml").write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("old, new, message", [
    ("X18 = {", "X99 = {", "X18 is not in the gate table"),
    ("X18 = {", "# X18 = {", "X18 is not in the gate table"),
    ('X1  = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }',
     'X1  = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }\n'
     'X99 = { gate = "A", source = "1", gate_net = "A", source_net = "VPWR" }', "has no PMOS X99"),
    ('X4  = { gate = "A", source = "1", gate_net = "A"',
     'X4  = { gate = "A", source = "1", gate_net = "Y"', "X4 gate is on A.t15"),
])
def test_table_and_netlist_disagree(build, tmp_path, old, new, message):
    kit = load_kit("sky130_fd_sc_hd")
    corner = kit.corner("ss_100C_1v60_eol10y")
    cell = "sky130_fd_sc_hd__clkinv_8"
    place_fresh(kit, corner, cell)
    gates = edited_gates(tmp_path, cell, old, new)
    with pytest.raises(reference.VerifyError, match=message):
        reference.write_reference(kit, corner, cell, gates=gates)
    assert not kit.netlist_path(corner, cell).exists()


@pytest.mark.parametrize("text, message", [
    (None, "cannot read gate table"),
    ('cell = "sg13g2_a21oi_1"\ninputs = ["A1", "A2", "B1"\n', "is not valid TOML"),
    ('cell = "sg13g2_a21oi_1"\ninputs = ["A1", "A2", "B1"]\n', "no \\[device\\] table"),
    ('cell = "sg13g2_a21oi_1"\ninputs = ["A1", "A2", "B1"]\n[device]\nXP2 = { gate = "B1", source = "!(A1 & A2)" }\n',
     "device XP2 has no gate_net, source_net"),
    ('cell = "sg13g2_a21oi_1"\ninputs = ["A1", "A2", "B1"]\n[device]\n'
     'XP2 = { gate = "B1", source = "!(A1 & C1)", gate_net = "B1", source_net = "net2" }\n', "XP2"),
])
def test_missing_or_garbled_gate_table_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "sg13g2_a21oi_1.toml").write_text(text)
    with pytest.raises(reference.VerifyError, match=message):
        reference.load_gates("sg13g2_a21oi_1", tmp_path)


# Logic and stress probability

def test_stress_probability_of_expressions():
    inputs = ["A", "B"]
    entry = reference.GateEntry("XP", reference.Expression("!(A & B)", inputs),
                                reference.Expression("A ^ 1 | 0", inputs), "n1", "VPWR")
    # the source is high only with A low, and the gate is then high
    assert reference.stress_probability(entry, inputs, {"A": 0.9, "B": 0.2}) == 0.0

    entry = reference.GateEntry("XP", reference.Expression("A & B", inputs),
                                reference.Expression("!B", inputs), "n1", "VPWR")
    assert reference.stress_probability(entry, inputs, {"A": 0.9, "B": 0.2}) == pytest.approx(0.2)

    with pytest.raises(reference.VerifyError, match="C is not an input"):
        reference.Expression("A & C", inputs)
    with pytest.raises(reference.VerifyError, match="missing"):
        reference.Expression("(A & B", inputs)


# Range and unstressed devices

def test_unstressed_and_out_of_range():
    parameters = reference.load_parameters()
    assert reference.device_shift_v("X1", 0.0, 1.8, 4.23, 10.0, 105.0, parameters) == 0.0
    with pytest.raises(reference.VerifyError, match="X1: stress time 40 years"):
        reference.device_shift_v("X1", 0.5, 1.8, 4.23, 40.0, 105.0, parameters)
    with pytest.raises(reference.VerifyError, match="X1: oxide field 8.27"):
        reference.device_shift_v("X1", 0.5, 3.5, 4.23, 10.0, 105.0, parameters)
    with pytest.raises(reference.VerifyError, match="X1: temperature 473.15 K"):
        reference.device_shift_v("X1", 0.5, 1.8, 4.23, 10.0, 200.0, parameters)


# Command line

def test_command_line(build, capsys):
    kit = load_kit("sg13g2_stdcell")
    corner = kit.corner("slow_1p08V_125C_eol10y")
    assert reference.main(["--kit", "sg13g2_stdcell"]) == 1
    assert "cannot read fresh netlist" in capsys.readouterr().err

    place_fresh(kit, corner, "sg13g2_inv_8")
    assert reference.main(["--kit", "sg13g2_stdcell"]) == 0
    assert kit.netlist_path(corner, "sg13g2_inv_8").exists()

    assert reference.main(["--kit", "nokit"]) == 1
    assert capsys.readouterr().err.count("\n") == 1


# Cells that the pending list leaves out

IHP = ("sg13g2_stdcell", "slow_1p08V_125C_eol10y", "sg13g2_inv_8")
SKY = ("sky130_fd_sc_hd", "ss_100C_1v60_eol10y", "sky130_fd_sc_hd__clkinv_8")
HOT = ("sky130_fd_sc_hd", "tt_100C_1v80_eol10y", "sky130_fd_sc_hd__clkinv_8")


def chosen(name, monkeypatch, cells=None, corners=None):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / name)
    jobs, skipped = reference.selected(None, cells, corners)
    return ([(kit.name, corner.name, cell) for kit, corner, cell in jobs],
            [(kit.name, corner.name, cell, leaving.source) for kit, corner, cell, leaving in skipped])


def test_listed_corner_not_written(monkeypatch):
    jobs, skipped = chosen("sky130_aged", monkeypatch)
    assert jobs == [IHP, HOT]
    assert skipped == [(*SKY, f"sky130hd_nbti:liberty:{SKY[2]}/{SKY[1]}/present")]


def test_listed_fresh_corner_keeps_aged_netlist(monkeypatch):
    """A row at a fresh corner that is no aged corner's twin leaves the aged netlist alone."""
    assert chosen("whole_corner", monkeypatch) == ([IHP, HOT, SKY], [])


def test_listed_twin_not_written(monkeypatch):
    jobs, skipped = chosen("sky130_twin", monkeypatch)
    assert jobs == [IHP, HOT]
    assert skipped == [(*SKY, f"sky130hd_nbti:liberty:{SKY[2]}/ss_100C_1v60/present, at its fresh twin ss_100C_1v60")]


def test_named_cells_override_the_list_at_named_corners(build, monkeypatch, capsys):
    assert chosen("fresh_twin", monkeypatch, [IHP[2]])[0] == []
    assert chosen("fresh_twin", monkeypatch, [IHP[2]], [IHP[1]]) == ([IHP], [])
    kit = load_kit(IHP[0])
    corner = kit.corner(IHP[1])
    place_fresh(kit, corner, IHP[2])
    assert reference.main(["--kit", IHP[0], "--cells", IHP[2], "--corners", IHP[1]]) == 0
    assert kit.netlist_path(corner, IHP[2]).exists()
    assert "leaves it out" not in capsys.readouterr().out


def test_nothing_left_to_write_fails(build, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "every_aged")
    assert reference.main([]) == 1
    output = capsys.readouterr()
    assert output.out.splitlines() == [
        f"{IHP[0]} {IHP[1]} {IHP[2]} not written, the pending list leaves it out "
        "(sg13g2_nbti:liberty:sg13g2_inv_8/slow_1p08V_125C/present, at its fresh twin slow_1p08V_125C)",
        f"{HOT[0]} {HOT[1]} {HOT[2]} not written, the pending list leaves it out "
        "(sky130hd_nbti:liberty:tt_100C_1v80_eol10y/present)",
        f"{SKY[0]} {SKY[1]} {SKY[2]} not written, the pending list leaves it out "
        "(sky130hd_nbti:liberty:ss_100C_1v60_eol10y/present)"]
    assert output.err == "reference: no aged corner and cell to write\n"


def test_unreadable_list_fails(build, monkeypatch, capsys):
    monkeypatch.setattr(leftout, "PENDING", LEFTOUT / "unknown_cell")
    assert reference.main(["--kit", IHP[0]]) == 1
    assert "tests/cases/leftout/unknown_cell line 3" in capsys.readouterr().err


# Stress through an internal node

def test_stacked_pmos_stress_by_hand():
    kit = load_kit("sky130_fd_sc_hd")
    mission = reference.load_mission(kit, kit.corner("tt_100C_1v80_eol10y"))
    table = reference.load_gates("sky130_fd_sc_hd__a2bb2o_1", GATES)
    lows = {pin: mission.low(table.cell, pin) for pin in table.inputs}

    # eol10y names none of these pins, so each takes the default and is low half the time
    assert lows == {"A1_N": 0.5, "A2_N": 0.5, "B1": 0.5, "B2": 0.5}

    # X4 is gated by the NOR a_226_47 = !A1_N & !A2_N and hangs from a_489_413, which is
    # high unless B1 and B2 are both high. It is stressed in the nine vectors with A1_N or
    # A2_N high and B1, B2 not both high (A1_N A2_N B1 B2 = 0100 0101 0110 1000 1001 1010
    # 1100 1101 1110), each 0.5 * 0.5 * 0.5 * 0.5 = 0.0625, so 9 * 0.0625 = 0.5625.
    probability = reference.stress_probability(table.devices["X4"], table.inputs, lows)
    assert abs(probability - 0.5625) <= 1e-12
