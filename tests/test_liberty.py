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


def grid(pin, edge, slews):
    return {"slews_s": slews, "loads_f": [1e-15, 2e-15], "template": f"delay_mux_{pin}_{edge}",
            "power_template": f"energy_mux_{pin}_{edge}"}


def measured(arcs):
    return {"cell": "mux", "area_um2": 2.5, "inputs": ["A", "S"],
            "outputs": [{"name": "Y", "function": "(A&S)"}],
            "grids": {"A": {"rise": grid("A", "rise", [1e-11, 2e-11]), "fall": grid("A", "fall", [1e-11, 4e-11])},
                      "S": {"rise": grid("S", "rise", [1e-11, 3e-11]), "fall": grid("S", "fall", [1e-11, 3e-11])}},
            "arcs": arcs,
            "capacitance_f": {"A": [2e-15, 3e-15], "S": [1e-15, 1e-15]},
            "leakage": [{"state": {"A": 0, "S": 0}, "power_w": 1e-9}, {"state": {"A": 1, "S": 1}, "power_w": 3e-9}]}


@pytest.mark.parametrize("order", [0, 1])
def test_default_arc_is_pointwise_maximum(order):
    """Each table of the default arc is the larger side state's at every point, whichever comes first."""
    first = {"pin": "A", "output": "Y", "sense": "positive_unate", "state": {"S": 1}, "tables": tables(1.0)}
    second = {"pin": "A", "output": "Y", "sense": "positive_unate", "state": {"S": 0}, "tables": tables(1.0)}
    second["tables"]["cell_rise"] = [[5e-12, 1e-12], [1e-12, 9e-12]]
    arcs = [first, second] if order == 0 else [second, first]
    context = liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured(arcs), UNITS)
    timing = context["outputs"][0]["timing"]
    assert [arc["when"] for arc in timing][-1] is None
    default = next(table for table in timing[-1]["tables"] if table["name"] == "cell_rise")
    assert default["rows"] == ["0.005, 0.002", "0.002, 0.009"]


def test_units_and_leakage():
    arc = {"pin": "A", "output": "Y", "sense": "positive_unate", "state": {}, "tables": tables(1.0)}
    context = liberty.cell_context(load_kit("sky130_fd_sc_hd"), measured([arc]), UNITS)
    assert context["inputs"][0]["rise_capacitance"] == "0.002"
    assert context["inputs"][0]["capacitance"] == "0.003"
    assert context["leakage"] == "2"
    assert [state["when"] for state in context["leakage_states"]] == ["!A & !S", "A & S"]


def test_written_file_parses(tmp_path):
    kit = load_kit("sg13g2_stdcell")
    arc = {"pin": "A", "output": "Y", "sense": "positive_unate", "state": {}, "tables": tables(1.0)}
    out = tmp_path / "corner.lib"
    liberty.write(kit, kit.corner("typ_1p20V_25C"), [measured([arc])], out, "test corner")
    library = parse_liberty(out.read_text())
    cell = library.get_group("cell", "mux")
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    assert timing.get_group("cell_rise").get_array("values")[1][1] == pytest.approx(0.003)


def test_each_pin_and_edge_has_its_own_grid(tmp_path):
    """Two pins and two output edges measured on different slew axes keep them, each table under its own
    template."""
    kit = load_kit("sg13g2_stdcell")
    arcs = [{"pin": pin, "output": "Y", "sense": "positive_unate", "state": {}, "tables": tables(1.0)}
            for pin in ("A", "S")]
    out = tmp_path / "corner.lib"
    liberty.write(kit, kit.corner("typ_1p20V_25C"), [measured(arcs)], out, "test corner")
    library = parse_liberty(out.read_text())
    timing = library.get_group("cell", "mux").get_group("pin", "Y").get_groups("timing")
    found = {str(group["related_pin"]).strip('"'): group for group in timing}
    assert str(found["A"].get_group("cell_rise").args[0]) == "delay_mux_A_rise"
    assert list(found["A"].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.02])
    assert list(found["A"].get_group("fall_transition").get_array("index_1")[0]) == pytest.approx([0.01, 0.04])
    assert list(found["S"].get_group("cell_rise").get_array("index_1")[0]) == pytest.approx([0.01, 0.03])
    names = {str(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert names == {"delay_mux_A_rise", "delay_mux_A_fall", "delay_mux_S_rise", "delay_mux_S_fall"}


def test_unknown_unit():
    with pytest.raises(liberty.LibertyError, match="not handled"):
        liberty.scale({"time_unit": "1fortnight"}, "time_unit")


def test_sdf_condition_follows_state():
    assert liberty.sdf_condition({"A1": 1, "B1": 0}) == "A1 == 1'b1 && B1 == 1'b0"
    assert liberty.sdf_condition({}) is None
