# ----------------------------------------------------------------------
#  test_leakage.py   leakage decks, their gmin and a failed state
# ----------------------------------------------------------------------

import math
import shutil

import pytest

from jiage import characterise, cli, liberty, spice, stress
from jiage.kit import CellView, Pin, load_kit
from jiage.verify import second_method

DIVIDER = "tests/cases/netlists/resistor_divider.sp"
VIEW = CellView("resistor_divider", [Pin("A", "input"), Pin("Y", "output", "A")], 1.0, [0.02], [0.001], [0.02])

def divider_leakage(build_folder, gmin):
    kit = load_kit("sg13g2_stdcell")
    corner = kit.corner("typ_1p20V_25C")
    netlist = build_folder / "resistor_divider.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(DIVIDER, netlist)
    decks = characterise.leakage(kit, corner, "resistor_divider", VIEW, netlist, gmin)
    outcomes = spice.run_all([deck for deck, _ in decks])
    return {state["A"]: characterise.read_leakage(values, state, corner.supply_v, deck)
            for (deck, state), values in zip(decks, outcomes)}


def by_hand(gmin):
    """With A low, R1 feeds R2 and R3 in parallel, V / 1.5 R, and the input at 0 V takes no power. With A high,
    Y sits at 2 V / 3 and R1 and R3 each carry V / 3 R, one from the supply and one from the input. The
    reversed diode adds Is and gmin times V to the supply in both states. Returns the whole and the supply's
    share of each state."""
    supply, resistance, saturation = 1.2, 10e9, 1e-12
    diode = supply * (saturation + gmin * supply)
    low = supply ** 2 / (1.5 * resistance) + diode
    high = supply ** 2 / (3 * resistance) + diode
    return {0: {"power_w": low, "supply_power_w": low},
            1: {"power_w": high + supply ** 2 / (3 * resistance), "supply_power_w": high}}


@pytest.mark.parametrize("gmin", [characterise.LEAKAGE_GMIN, 1e-12])
def test_divider_by_hand(build_folder, gmin):
    found = divider_leakage(build_folder, gmin)
    for state in (0, 1):
        for name in ("power_w", "supply_power_w"):
            assert found[state][name] == pytest.approx(by_hand(gmin)[state][name], rel=1e-4)


def test_simulator_gmin_misses_hand(build_folder):
    """At ngspice's own gmin of 1e-12 the diode's gmin adds 1.5 % to the state with A low, which the figure by
    hand at 1e-15 catches."""
    found = divider_leakage(build_folder, 1e-12)
    assert found[0]["power_w"] != pytest.approx(by_hand(characterise.LEAKAGE_GMIN)[0]["power_w"], rel=1e-3)


def test_gmin_stated_in_deck(build_folder):
    kit = load_kit("sg13g2_stdcell")
    netlist = build_folder / "resistor_divider.sp"
    netlist.parent.mkdir(parents=True)
    shutil.copyfile(DIVIDER, netlist)
    decks = characterise.leakage(kit, kit.corner("typ_1p20V_25C"), "resistor_divider", VIEW, netlist)
    assert [state for _, state in decks] == [{"A": 0}, {"A": 1}]
    assert all(".option gmin=1e-15\n" in deck.text for deck, _ in decks)
    assert decks[1][0].name == "resistor_divider leakage A=1 typ_1p20V_25C"
    assert characterise.LEAKAGE_GMIN == second_method.LEAKAGE_GMIN


@pytest.mark.parametrize("values, message", [
    ({},                                                  "printed no current of supply for A=1 B=0"),
    ({"leak": math.nan, "input_a": 0.0, "input_b": 0.0},  "printed no current of supply for A=1 B=0"),
    ({"leak": -1e-12, "input_b": 0.0},                    "printed no current of A for A=1 B=0"),
    ({"leak": 2e-12, "input_a": 0.0, "input_b": 0.0},     "the supply sinks 2e-12 A with A=1 B=0"),
])
def test_garbled_result_fails(values, message):
    deck = spice.Deck("cell leakage A=1 B=0 corner", "", None)
    with pytest.raises(spice.SpiceError, match=message):
        characterise.read_leakage(values, {"A": 1, "B": 0}, 1.2, deck)


def test_high_input_adds_its_power():
    deck = spice.Deck("cell leakage A=1 B=0 corner", "", None)
    found = characterise.read_leakage({"leak": -1e-12, "input_a": -2e-12, "input_b": -5e-12}, {"A": 1, "B": 0},
                                      1.2, deck)
    assert found == {"power_w": pytest.approx(3.6e-12), "supply_power_w": pytest.approx(1.2e-12)}


@pytest.mark.parametrize("order", [0, 1])
def test_cell_figure_from_unequal_states(order):
    """cell_leakage_power is the mean of the states, and each state keeps its own value, in either order."""
    states = [{"state": {"A": 0}, "power_w": 1e-9}, {"state": {"A": 1}, "power_w": 5e-9}]
    if order:
        states.reverse()
    grid = {"slews_s": [1e-11, 2e-11], "loads_f": [1e-15, 2e-15], "template": "delay", "power_template": "energy"}
    arc = {"pin": "A", "output": "Y", "sense": "positive_unate", "state": {},
           "tables": {name: [[1e-12, 2e-12], [3e-12, 4e-12]] for name in liberty.TABLES + liberty.POWER_TABLES},
           "grids": {"rise": grid, "fall": grid}}
    measured = {"cell": "buf", "area_um2": 1.0, "inputs": ["A"], "outputs": [{"name": "Y", "function": "A"}],
                "arcs": [arc], "defaults": [],
                "capacitance_f": {"A": [1e-15, 1e-15]}, "leakage": states}
    units = {"time_unit": "1ns", "capacitive_load_unit": "1pf", "leakage_power_unit": "1nw"}
    context = liberty.cell_context(load_kit("sg13g2_stdcell"), measured, units)
    assert context["leakage"] == "3"
    assert {entry["when"]: entry["value"] for entry in context["leakage_states"]} == {"!A": "1", "A": "5"}


def test_failed_state_leaves_no_liberty(build_folder, monkeypatch, capsys):
    kit = load_kit("sg13g2_stdcell")
    stale = [kit.liberty_out(corner) for corner in kit.corners]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library (stale) { }\n")
    monkeypatch.setattr(stress, "stress", lambda *arguments: {})
    monkeypatch.setattr(cli.netlist, "write_aged", lambda *arguments, **keywords: None)
    monkeypatch.setattr(characterise, "characterise", lambda groups: groups)

    def failing(kit, corner, cell, view, netlist, *rest):
        raise spice.SpiceError(f"deck {cell} leakage A=1 {corner.name} failed: no convergence in the operating point")
    monkeypatch.setattr(characterise, "leakage", failing)
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "sg13g2_stdcell"]) == 1
    assert "deck sg13g2_inv_8 leakage A=1 typ_1p20V_25C failed" in capsys.readouterr().err
    assert not any(path.exists() for path in stale)
