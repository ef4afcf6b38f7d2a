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


def measured(arcs):
    return {"cell": "mux", "area_um2": 2.5, "inputs": ["A", "S"],
            "outputs": [{"name": "Y", "function": "(A&S)"}], "slews_s": [1e-11, 2e-11], "loads_f": [1e-15, 2e-15],
            "arcs": arcs, "template": "delay_2x2", "power_template": "energy_2x2",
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


def test_unknown_unit():
    with pytest.raises(liberty.LibertyError, match="not handled"):
        liberty.scale({"time_unit": "1fortnight"}, "time_unit")


def test_sdf_condition_follows_state():
    assert liberty.sdf_condition({"A1": 1, "B1": 0}) == "A1 == 1'b1 && B1 == 1'b0"
    assert liberty.sdf_condition({}) is None
