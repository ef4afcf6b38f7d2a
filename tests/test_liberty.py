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


def default(pin, sense="positive_unate", scale=1.0):
    entry = arc(pin, sense=sense, scale=scale)
    entry["grids"] = {edge: grid(f"mux_{pin}_{edge}_default", SLEWS[pin][edge]) for edge in ("rise", "fall")}
    return entry


def measured(arcs, defaults=()):
    return {"cell": "mux", "area_um2": 2.5, "inputs": ["A", "S"],
            "outputs": [{"name": "Y", "function": "(A&S)"}],
            "arcs": arcs, "defaults": list(defaults),
            "capacitance_f": {"A": [2e-15, 3e-15], "S": [1e-15, 1e-15]},
            "leakage": [{"state": {"A": 0, "S": 0}, "power_w": 1e-9}, {"state": {"A": 1, "S": 1}, "power_w": 3e-9}]}


def test_default_arc_written_from_its_record():
    """The default arc follows its side states without when, with its own tables under its own template."""
    arcs = [arc("A", {"S": 1}), arc("A", {"S": 0}, "negative_unate")]
    context = liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured(arcs, [default("A", "non_unate", 3.0)]),
                                   UNITS)
    timing = context["outputs"][0]["timing"]
    assert [entry["when"] for entry in timing] == ["S", "!S", None]
    assert [entry["sense"] for entry in timing] == ["positive_unate", "negative_unate", "non_unate"]
    table = next(table for table in timing[-1]["tables"] if table["name"] == "cell_rise")
    assert table["template"] == "delay_mux_A_rise_default" and table["rows"] == ["0.003, 0.006", "0.006, 0.009"]


def test_side_states_without_default_arc_fail():
    with pytest.raises(liberty.LibertyError, match="has side states but 0 default arcs"):
        liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured([arc("A", {"S": 1})]), UNITS)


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
    out = tmp_path / "corner.lib"
    liberty.write(kit, kit.corner("typ_1p20V_25C"), [measured(arcs, [default("A")])], out, "test corner")
    library = parse_liberty(out.read_text())
    timing = library.get_group("cell", "mux").get_group("pin", "Y").get_groups("timing")
    found = {(str(group["related_pin"]).strip('"'), str(group["when"]).strip('"') if "when" in group else None): group
             for group in timing}
    assert str(found[("A", "S")].get_group("cell_rise").args[0]) == "delay_mux_A_rise_S1"
    assert list(found[("A", "S")].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.02])
    assert list(found[("A", "!S")].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.05])
    assert list(found[("A", "S")].get_group("fall_transition").get_array("index_1")[0]) == pytest.approx([0.01, 0.04])
    assert list(found[("S", None)].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.03])
    assert str(found[("A", None)].get_group("cell_rise").args[0]) == "delay_mux_A_rise_default"
    names = {str(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert names == {"delay_mux_A_rise_S1", "delay_mux_A_fall_S1", "delay_mux_A_rise_S0", "delay_mux_A_fall_S0",
                     "delay_mux_A_rise_default", "delay_mux_A_fall_default", "delay_mux_S_rise", "delay_mux_S_fall"}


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
