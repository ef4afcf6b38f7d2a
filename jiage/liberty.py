# ----------------------------------------------------------------------
#  liberty.py   Liberty corner from measured tables
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from jiage.kit import read_liberty_header

TEMPLATES = Path(__file__).resolve().parent / "templates"

HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "default_max_transition", "default_fanout_load", "default_input_pin_cap", "default_output_pin_cap",
    "default_inout_pin_cap", "default_cell_leakage_power", "default_leakage_power_density",
    "in_place_swap_mode",
]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
UNIT_SCALE = {"1ns": 1e9, "1ps": 1e12, "1pf": 1e12, "1ff": 1e15, "1nw": 1e9, "1pw": 1e12, "1uw": 1e6, "1mw": 1e3}

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.7g}"


def header(kit, corner):
    """The shipped header's units and thresholds, each as it is written there."""
    library = parse_liberty(read_liberty_header(kit.shipped_liberty(corner)))
    attributes = []
    for key in HEADER_ATTRIBUTES:
        value = library.get(key)
        if value is not None:
            attributes.append((key, str(value)))
    units = {key: str(value).strip('"').lower() for key, value in attributes if key.endswith("_unit")}

    # liberty-parser keeps capacitive_load_unit as a complex attribute, so it is read from the text
    text = read_liberty_header(kit.shipped_liberty(corner))
    found = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if not found:
        raise LibertyError(f"{kit.shipped_liberty(corner)} has no capacitive_load_unit")
    units["capacitive_load_unit"] = f"1{found[2].lower()}"
    return attributes, units, f"{float(found[1]):g},{found[2]}"


def scale(units, key):
    unit = units[key].replace(" ", "")
    if unit not in UNIT_SCALE:
        raise LibertyError(f"unit {units[key]} of {key} is not handled")
    return UNIT_SCALE[unit]


# Tables

def rows(values, factor):
    return [", ".join(number(value * factor) for value in row) for row in values]


def edge_of(name):
    return "rise" if "rise" in name else "fall"


def table(name, grid, values, factor, units, template="template"):
    """One table on its grid. An index that does not rise as written is refused, because a reader takes it for
    another variable or fails."""
    index_1 = [number(value * scale(units, "time_unit")) for value in grid["slews_s"]]
    index_2 = [number(value * scale(units, "capacitive_load_unit")) for value in grid["loads_f"]]
    for index in (index_1, index_2):
        if any(float(low) >= float(high) for low, high in zip(index, index[1:])):
            raise LibertyError(f"{name} on {grid[template]}: the index {', '.join(index)} does not rise as written")
    return {"name": name, "template": grid[template], "index_1": ", ".join(index_1), "index_2": ", ".join(index_2),
            "rows": rows(values, factor)}


def sdf_condition(state):
    return " && ".join(f"{name} == 1'b{level}" for name, level in state.items()) or None


def condition(state):
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


def cell_context(kit, measured, units):
    time_scale = scale(units, "time_unit")
    energy_scale = scale(units, "capacitive_load_unit")
    leakage_scale = scale(units, "leakage_power_unit")

    outputs = {}
    for output in measured["outputs"]:
        timing, power = [], []
        for pin in measured["inputs"]:
            group = [arc for arc in measured["arcs"] if arc["pin"] == pin and arc["output"] == output["name"]]
            if not group:
                continue
            defaults = [arc for arc in group if arc.get("default_timing")]
            if len(group) > 1 and len(defaults) != 1:
                raise LibertyError(f"{measured['cell']} {pin}>{output['name']} has {len(group)} side states but "
                                   f"{len(defaults)} of them carry default_timing")
            if len(group) == 1 and defaults:
                raise LibertyError(f"{measured['cell']} {pin}>{output['name']} has one side state, which carries "
                                   f"default_timing")

            # The default state first, because ABC times a pin by its first timing group
            group.sort(key=lambda arc: not arc.get("default_timing"))
            entries = [(arc["sense"], arc["state"], arc["tables"], arc["grids"], bool(arc.get("default_timing")))
                       for arc in group]
            for sense, state, tables, grids, default in entries:
                when = condition(state) or None
                timing.append({"related_pin": pin, "sense": sense, "when": when, "sdf_cond": sdf_condition(state),
                               "default_timing": default,
                               "tables": [table(name, grids[edge_of(name)], tables[name], time_scale, units)
                                          for name in TABLES]})
                power.append({"related_pin": pin, "when": when,
                              "tables": [table(name, grids[edge_of(name)], tables[name], energy_scale, units,
                                               "power_template") for name in POWER_TABLES]})
        largest = min(grid["loads_f"][-1] for arc in measured["arcs"]
                      for grid in arc["grids"].values()) * energy_scale
        outputs[output["name"]] = {"name": output["name"], "function": output["function"], "timing": timing,
                                   "power": power, "max_capacitance": number(largest)}

    inputs = [{"name": pin, "capacitance": number(max(values) * energy_scale),
               "rise_capacitance": number(values[0] * energy_scale),
               "fall_capacitance": number(values[1] * energy_scale)}
              for pin, values in measured["capacitance_f"].items()]
    states = [{"when": condition(entry["state"]) or "1", "value": number(entry["power_w"] * leakage_scale)}
              for entry in measured["leakage"]]
    mean = sum(entry["power_w"] for entry in measured["leakage"]) / len(measured["leakage"])
    pg_pins = [{"name": kit.data["power"], "type": "primary_power", "physical": False},
               {"name": kit.data["ground"], "type": "primary_ground", "physical": False}]
    if "nwell" in kit.data:
        pg_pins += [{"name": kit.data["nwell"], "type": "nwell", "physical": True},
                    {"name": kit.data["pwell"], "type": "pwell", "physical": True}]
    return {"name": measured["cell"], "area": number(measured["area_um2"]), "leakage": number(mean * leakage_scale),
            "leakage_states": states, "pg_pins": pg_pins, "power_pin": kit.data["power"],
            "ground_pin": kit.data["ground"], "inputs": inputs,
            "outputs": [outputs[output["name"]] for output in measured["outputs"]]}


def templates(cells, units):
    """One delay and one energy template per grid of each side state."""
    time_scale = scale(units, "time_unit")
    energy_scale = scale(units, "capacitive_load_unit")
    found = {}
    for measured in cells:
        for grid in (grid for arc in measured["arcs"] for grid in arc["grids"].values()):
            slews = ", ".join(number(value * time_scale) for value in grid["slews_s"])
            loads = ", ".join(number(value * energy_scale) for value in grid["loads_f"])
            found[grid["template"]] = {"group": "lu_table_template", "name": grid["template"],
                                       "variable_1": "input_net_transition",
                                       "variable_2": "total_output_net_capacitance",
                                       "index_1": slews, "index_2": loads}
            found[grid["power_template"]] = {"group": "power_lut_template", "name": grid["power_template"],
                                             "variable_1": "input_transition_time",
                                             "variable_2": "total_output_net_capacitance",
                                             "index_1": slews, "index_2": loads}
    return list(found.values())


def write(kit, corner, cells, out, note):
    """One Liberty file for a kit and corner, from every cell's measured tables."""
    attributes, units, load_unit = header(kit, corner)
    voltage_map = [(name, number(corner.supply_v * level)) for name, level in kit.supplies.items()]
    text = _environment.get_template("library.lib.j2").render(
        name=kit.library_name(corner), kind="aged" if corner.aged else "fresh", note=note, attributes=attributes,
        capacitive_load_unit=load_unit, temperature=number(corner.temperature_c), voltage=number(corner.supply_v),
        voltage_map=voltage_map, templates=templates(cells, units),
        cells=[cell_context(kit, measured, units) for measured in cells])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def save_tables(path, measured):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(measured, indent=1))
