# ----------------------------------------------------------------------
#  test_liberty.py   Liberty writing from measured tables
# ----------------------------------------------------------------------

import pytest
from liberty.parser import parse_liberty

from jiage import liberty
from jiage.kit import load_kit

UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1pf", "leakage_power_unit": "1nw"}


def tables(scale):
    grid = [[scale * (row + 1) * 1e-12, scale * (row + 2) * 1e-12] for row in range(2)]
    return {name: grid for name in liberty.TABLES + liberty.POWER_TABLES}


def grid(name, slews):
    return {"slews_s": slews, "loads_f": [1e-15, 2e-15], "template": f"delay_{name}",
            "power_template": f"energy_{name}"}


SLEWS = {"A": {"rise": [1e-11, 2e-11], "fall": [1e-11, 4e-11]}, "S": {"rise": [1e-11, 3e-11], "fall": [1e-11, 3e-11]}}


def arc(pin, state=None, sense="positive_unate", scale=1.0):
    suffix = "".join(f"_{name}{level}" for name, level in (state or {}).items())
    return {"pin": pin, "output": "Y", "sense": sense, "state": state or {}, "tables": tables(scale),
            "grids": {edge: grid(f"mux_{pin}_{edge}{suffix}", SLEWS[pin][edge]) for edge in ("rise", "fall")}}


def measured(arcs):
    return {"cell": "mux", "area_um2": 2.5, "inputs": ["A", "S"],
            "outputs": [{"name": "Y", "function": "(A&S)"}], "arcs": arcs,
            "capacitance_f": {"A": [2e-15, 3e-15], "S": [1e-15, 1e-15]},
            "leakage": [{"state": {"A": 0, "S": 0}, "power_w": 1e-9}, {"state": {"A": 1, "S": 1}, "power_w": 3e-9}]}


def test_default_state_written_first_and_no_arc_without_when():
    """The state that carries default_timing comes first among the pin's groups to Y, in either record order, and
    no group is written without when."""
    for default in (0, 1):
        arcs = [arc("A", {"S": 1}), arc("A", {"S": 0}, "negative_unate")]
        arcs[default]["default_timing"] = True
        context = liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured(arcs), UNITS)
        timing = context["outputs"][0]["timing"]
        assert [entry["when"] for entry in timing] == [["S", "!S"], ["!S", "S"]][default]
        assert [entry["default_timing"] for entry in timing] == [True, False]
        assert [entry["when"] for entry in context["outputs"][0]["power"]] == [["S", "!S"], ["!S", "S"]][default]


def test_side_states_without_one_default_fail():
    arcs = [arc("A", {"S": 1}), arc("A", {"S": 0})]
    with pytest.raises(liberty.LibertyError, match="2 side states but 0 of them carry default_timing"):
        liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured(arcs), UNITS)
    for entry in arcs:
        entry["default_timing"] = True
    with pytest.raises(liberty.LibertyError, match="2 side states but 2 of them carry default_timing"):
        liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured(arcs), UNITS)


def test_one_state_carries_no_default():
    entry = arc("A", {"S": 1})
    entry["default_timing"] = True
    with pytest.raises(liberty.LibertyError, match="one side state, which carries default_timing"):
        liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured([entry]), UNITS)


def test_units_and_leakage():
    context = liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured([arc("A")]), UNITS)
    assert context["inputs"][0]["rise_capacitance"] == "0.002"
    assert context["inputs"][0]["capacitance"] == "0.003"
    assert context["leakage"] == "2"
    assert [state["when"] for state in context["leakage_states"]] == ["!A & !S", "A & S"]


def test_written_file_parses(tmp_path):
    kit = load_kit("sg13g2_stdcell")
    out = tmp_path / "corner.lib"
    liberty.write(kit, kit.corner("typ_1p20V_25C"), [measured([arc("A")])], out, "test corner")
    library = parse_liberty(out.read_text())
    cell = library.get_group("cell", "mux")
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    assert timing.get_group("cell_rise").get_array("values")[1][1] == pytest.approx(0.003)


def test_each_pin_state_and_edge_has_its_own_grid(tmp_path):
    """Two pins, two side states and two output edges measured on different slew axes keep them, each table under
    its own template."""
    kit = load_kit("sg13g2_stdcell")
    arcs = [arc("A", {"S": 1}), arc("A", {"S": 0}), arc("S")]
    arcs[1]["grids"]["rise"]["slews_s"] = [1e-11, 5e-11]
    arcs[1]["default_timing"] = True
    out = tmp_path / "corner.lib"
    liberty.write(kit, kit.corner("typ_1p20V_25C"), [measured(arcs)], out, "test corner")
    library = parse_liberty(out.read_text())
    timing = library.get_group("cell", "mux").get_group("pin", "Y").get_groups("timing")
    found = {(str(group["related_pin"]).strip('"'), str(group["when"]).strip('"') if "when" in group else None): group
             for group in timing}
    assert str(found[("A", "S")].get_group("cell_rise").args[0]) == "delay_mux_A_rise_S1"
    assert list(found[("A", "S")].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.02])
    assert list(found[("A", "!S")].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.05])
    assert list(found[("A", "S")].get_group("fall_transition").get_array("index_1")[0]) == pytest.approx([0.01, 0.04])
    assert list(found[("S", None)].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.03])
    assert ("A", None) not in found
    assert [str(group["default_timing"]) if "default_timing" in group else None for group in timing] == \
        ["true", None, None]
    names = {str(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert names == {"delay_mux_A_rise_S1", "delay_mux_A_fall_S1", "delay_mux_A_rise_S0", "delay_mux_A_fall_S0",
                     "delay_mux_S_rise", "delay_mux_S_fall"}


def test_index_that_does_not_rise_as_written_fails():
    """Two slews 4e-24 s apart are one value at seven digits."""
    entry = arc("A")
    entry["grids"]["rise"]["slews_s"] = [1.0753715e-09, 1.0753715000000044e-09]
    with pytest.raises(liberty.LibertyError, match="does not rise as written"):
        liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured([entry]), UNITS)


def test_unknown_unit():
    with pytest.raises(liberty.LibertyError, match="not handled"):
        liberty.scale({"time_unit": "1fortnight"}, "time_unit")


def test_sdf_condition_follows_state():
    assert liberty.sdf_condition({"A1": 1, "B1": 0}) == "A1 == 1'b1 && B1 == 1'b0"
    assert liberty.sdf_condition({}) is None
