# ----------------------------------------------------------------------
#  test_corner_pairing.py   Jiage's corners beside the kit's in OpenSTA
# ----------------------------------------------------------------------

import functools
import importlib.util
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from jiage.kit import load_kit, read_liberty_cell

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "corner_pair.tcl"
CASES  = ROOT / "tests" / "cases" / "pairing"

# Kit, Jiage's cell and its output, fresh and aged corner, the kit cell on the path
KITS = {
    "sky130_fd_sc_hd": ("sky130_fd_sc_hd__mux2i_2", "Y", "tt_100C_1v80", "tt_100C_1v80_eol10y",
                        "sky130_fd_sc_hd__inv_1"),
    "sg13g2_stdcell":  ("sg13g2_mux2_1", "X", "slow_1p08V_125C", "slow_1p08V_125C_eol10y", "sg13g2_inv_1"),
}
FROM_PIN = "S"
LOAD_PF  = 0.006

# Input slew in ns and wire load beside the kit cell's pin in pF, with the grid interval that every table of
# Jiage's cell must hold them in: an inner one, or the last
POINTS = {"inside": (0.21, 0.0205, "inner"), "last": (0.9, 0.097, "last")}

# The orders a corner reads Jiage's library and the kit's in
PAIRED     = "jiage kit jiage"
JIAGE_KIT  = "jiage kit"
KIT_JIAGE  = "kit jiage"

# OpenSTA prints six decimals of a ns and looks up in single precision
WITHIN_NS = 2e-6

# OpenSTA maps each library read at a corner once for min and once for max
MAPPINGS_PER_READ = 2

EDGES    = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}


# Liberty reading

class LibertyCaseError(ValueError):
    pass


def units_checked(path):
    head = Path(path).read_text()[:20000]
    time_unit = re.search(r'time_unit\s*:\s*"?(\w+)"?\s*;', head)
    load_unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', head)
    if not time_unit or time_unit[1].lower() != "1ns":
        raise LibertyCaseError(f"{path} does not time in ns")
    if not load_unit or float(load_unit[1]) != 1.0 or load_unit[2].lower() != "pf":
        raise LibertyCaseError(f"{path} does not load in pF")


def literals(when):
    """A when of ANDed pins and negated pins as a set of (pin, level), or None for a group without when."""
    if when is None:
        return None
    found = set()
    for term in re.split(r"[&*]", when.replace("(", "").replace(")", "").replace(" ", "")):
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if not match:
            raise LibertyCaseError(f"when {when!r} is not a conjunction of pins")
        found.add((match[2], 0 if match[1] else 1))
    return frozenset(found)


def text_of(value):
    return None if value is None else str(value).strip('"')


def array(group, name):
    return [list(map(float, row)) for row in group.get_array(name)]


@functools.cache
def cell_of(path, cell):
    """Timing groups, pin capacitances and port names of one cell, in ns and pF."""
    units_checked(path)
    group = read_liberty_cell(path, cell).get_group("cell", cell)
    timing, capacitance = [], {}
    for pin in group.get_groups("pin"):
        name = text_of(pin.args[0])
        if text_of(pin["direction"]) == "input":
            capacitance[name] = {edge: pin_capacitance(pin, edge) for edge in EDGES}
        for entry in pin.get_groups("timing"):
            tables = {}
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                found = entry.get_group(table)
                tables[table] = (array(found, "index_1")[0], array(found, "index_2")[0], array(found, "values"))
            timing.append({"pin": text_of(entry["related_pin"]), "output": name,
                           "sense": text_of(entry["timing_sense"]), "type": text_of(entry.get("timing_type")),
                           "when": literals(text_of(entry.get("when"))), "sdf_cond": text_of(entry.get("sdf_cond")),
                           "tables": tables, "source": str(path)})
    ports = [text_of(pin.args[0]) for pin in group.get_groups("pin") + group.get_groups("pg_pin")]
    return {"timing": timing, "capacitance": capacitance, "ports": ports}


def pin_capacitance(pin, edge):
    """The capacitance OpenSTA loads a driver with on a max path: the top of the edge's range where the library
    gives one (sg13g2 does), else the edge's own, else the pin's."""
    found = pin.get(f"{edge}_capacitance_range")
    if found is not None:
        return float(max(found))
    return float(pin.get(f"{edge}_capacitance", pin.get("capacitance")))


def key(group):
    return (group["pin"], group["output"], group["sense"], group["type"], group["when"], group["sdf_cond"])


# Lookup

def interval(index, value):
    """The grid interval OpenSTA interpolates in, the first or last beyond the grid."""
    return min(max(sum(1 for point in index if point <= value) - 1, 0), len(index) - 2)


def bilinear(table, slew, load):
    index_1, index_2, values = table
    i, j = interval(index_1, slew), interval(index_2, load)
    x = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    y = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - x) * (1 - y) * values[i][j] + (1 - x) * y * values[i][j + 1]
            + x * (1 - y) * values[i + 1][j] + x * y * values[i + 1][j + 1])


# The session as OpenSTA builds it

def libraries(kit_name):
    cell, _, fresh, aged, kit_cell = KITS[kit_name]
    kit = load_kit(kit_name)
    shipped = {corner: kit.shipped_liberty(kit.corner(corner)) for corner in (fresh, aged)}
    return {"fresh": {"jiage": CASES / f"{kit.library_name(kit.corner(fresh))}.lib", "kit": shipped[fresh]},
            "aged":  {"jiage": CASES / f"{kit.library_name(kit.corner(aged))}.lib", "kit": shipped[aged]}}


def corner_cell(kit_name, order, corner):
    """The linked cell's timing groups with the group each takes at a corner, and the pins' capacitances.
    Jiage's cell links to the first library read; a library read at a corner takes over every timing group whose
    key it holds, and every pin."""
    cell = KITS[kit_name][0]
    paths = libraries(kit_name)
    link = cell_of(paths["fresh"][order.split()[0]], cell)
    taken = {key(group): None for group in link["timing"]}
    capacitance = None
    for source in order.split():
        read = cell_of(paths[corner][source], cell)
        for group in read["timing"]:
            if key(group) in taken:
                taken[key(group)] = group
        capacitance = read["capacitance"]
    missing = [entry for entry, group in taken.items() if group is None]
    if missing:
        raise LibertyCaseError(f"{cell} groups {missing} are never mapped at corner {corner}")
    return [(group, taken[key(group)]) for group in link["timing"]], capacitance


def unpaired(first, second):
    """Groups of each cell with no partner of the same key in the other, as OpenSTA warns of them."""
    keys = [Counter(key(group) for group in cell["timing"]) for cell in (first, second)]
    return sum(((keys[0] - keys[1]) + (keys[1] - keys[0])).values())


def expected_warnings(kit_name, order):
    """Warning 1111 and 1110 lines: every read maps the cell onto the linked one, once for min and once for max,
    and warns of each timing group and port that either lacks in the other."""
    cell = KITS[kit_name][0]
    paths = libraries(kit_name)
    link = cell_of(paths["fresh"][order.split()[0]], cell)
    groups = ports = 0
    for corner in ("fresh", "aged"):
        for source in order.split():
            read = cell_of(paths[corner][source], cell)
            groups += MAPPINGS_PER_READ * unpaired(link, read)
            ports += MAPPINGS_PER_READ * len(set(link["ports"]) ^ set(read["ports"]))
    return groups, ports


def false_under(group, case):
    return group["when"] is not None and any(case.get(pin, level) != level for pin, level in group["when"])


def predicted(kit_name, order, corner, edge, slew, wire, case=None):
    """Port, Jiage's cell and kit cell rows of the worst path from FROM_PIN with Jiage's output at edge. The
    port's edge is left open where two arcs tie, as a non_unate group's two input edges do."""
    cell, output, _, _, kit_cell = KITS[kit_name]
    paths = libraries(kit_name)
    groups, capacitance = corner_cell(kit_name, order, corner)
    kit = cell_of(paths[corner]["kit"], kit_cell)
    (kit_arc,) = kit["timing"]
    (kit_input,) = kit["capacitance"]
    load = wire + kit["capacitance"][kit_input][edge]

    # The delay is the worst arc from FROM_PIN whose when holds. The slew at the output is the largest of
    # every arc from an input that case analysis leaves switching, whatever its when.
    candidates, transitions = [], []
    for linked, group in groups:
        if linked["output"] != output or linked["pin"] in (case or {}):
            continue
        transitions.append(bilinear(group["tables"][f"{edge}_transition"], slew, load))
        if linked["pin"] != FROM_PIN or false_under(linked, case or {}):
            continue
        inputs = {"positive_unate": [edge], "negative_unate": [OPPOSITE[edge]]}.get(linked["sense"], list(EDGES))
        delay = bilinear(group["tables"][f"cell_{edge}"], slew, load)
        candidates += [(delay, transitions[-1], input_edge, group) for input_edge in inputs]
    if not candidates:
        raise LibertyCaseError(f"no arc of {cell} from {FROM_PIN} to {output} is left")
    delay, _, input_edge, group = max(candidates, key=lambda entry: entry[0])
    tied = sum(1 for entry in candidates if entry[0] == delay) > 1
    transition = max(transitions)

    kit_edge = OPPOSITE[edge] if kit_arc["sense"] == "negative_unate" else edge
    kit_delay = bilinear(kit_arc["tables"][f"cell_{kit_edge}"], transition, LOAD_PF)
    kit_transition = bilinear(kit_arc["tables"][f"{kit_edge}_transition"], transition, LOAD_PF)
    return {"port": (None if tied else input_edge, capacitance[FROM_PIN]),
            "cell": (edge, load, transition, delay, delay),
            "kit":  (kit_edge, LOAD_PF, kit_transition, kit_delay, delay + kit_delay),
            "group": group, "candidates": candidates}


# Script runs

def settings(kit_name, order, slew, wire, case="none", **change):
    cell, output, _, _, kit_cell = KITS[kit_name]
    paths = libraries(kit_name)
    found = {"JIAGE_FRESH": paths["fresh"]["jiage"], "JIAGE_AGED": paths["aged"]["jiage"],
             "JIAGE_KIT_FRESH": paths["fresh"]["kit"], "JIAGE_KIT_AGED": paths["aged"]["kit"],
             "JIAGE_CELL": cell, "JIAGE_FROM": FROM_PIN, "JIAGE_TO": output, "JIAGE_KIT_CELL": kit_cell,
             "JIAGE_SLEW": f"{slew:g}", "JIAGE_WIRE": f"{wire:g}", "JIAGE_LOAD": f"{LOAD_PF:g}",
             "JIAGE_CASE": case, "JIAGE_ORDER": order}
    found.update(change)
    return {name: str(value) for name, value in found.items() if value is not None}


def run_script(values):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("JIAGE_")}
    environment.update(values)
    return subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], env=environment, capture_output=True,
                          text=True, timeout=60)


@functools.cache
def session(kit_name, order, point, case="none"):
    slew, wire, _ = POINTS[point]
    done = run_script(settings(kit_name, order, slew, wire, case))
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


ROW = re.compile(r"^pair (fresh|aged)\s+(rise|fall) (\S+)\s+load (\S+) pF  slew (\S+) ns  delay (\S+) ns  "
                 r"arrival (\S+) ns$", re.M)


def reported(output):
    """Rows by corner and Jiage's output edge, in path order: the port, Jiage's cell, the kit cell."""
    found = {}
    rows = ROW.findall(output)
    assert len(rows) == 12, output
    for start in range(0, 12, 3):
        port, cell, kit = rows[start:start + 3]
        found[(cell[0], cell[1])] = [(row[1], *map(float, row[3:])) for row in (port, cell, kit)]
    return found


def check_session(kit_name, order, point, case="none"):
    slew, wire, _ = POINTS[point]
    assignment = dict(entry.split("=") for entry in case.split()) if case != "none" else {}
    assignment = {pin: int(level) for pin, level in assignment.items()}
    found = reported(session(kit_name, order, point, case))
    picked = {}
    for corner in ("fresh", "aged"):
        for edge in EDGES:
            truth = predicted(kit_name, order, corner, edge, slew, wire, assignment)
            port, cell, kit = found[(corner, edge)]
            if truth["port"][0] is not None:
                assert port[0] == truth["port"][0], (corner, edge, "port edge")
            assert port[1] == pytest.approx(truth["port"][1][port[0]], abs=1e-6), (corner, edge, "port capacitance")
            for name, row in (("cell", cell), ("kit", kit)):
                assert row[0] == truth[name][0], (corner, edge, name, "edge")
                for label, value, expected in zip(("load", "slew", "delay", "arrival"), row[1:], truth[name][1:]):
                    assert value == pytest.approx(expected, abs=WITHIN_NS), (corner, edge, name, label)
            picked[(corner, edge)] = truth
    return picked


# Cases

def generator():
    spec = importlib.util.spec_from_file_location("make_pairing", CASES / "make_pairing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cases_are_the_generator_output(tmp_path):
    for path in generator().write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), \
            f"{path.name} differs from tests/cases/pairing; run python3 tests/cases/pairing/make_pairing.py"


@pytest.mark.parametrize("kit_name", KITS)
def test_case_tables_all_differ(kit_name):
    """Every delay and slew value of a kit's two corners differs, and both corners write the same groups."""
    cell = KITS[kit_name][0]
    paths = libraries(kit_name)
    corners = [cell_of(paths[corner]["jiage"], cell) for corner in ("fresh", "aged")]
    values = [value for found in corners for group in found["timing"] for _, _, rows in group["tables"].values()
              for row in rows for value in row]
    assert len(values) == 2 * 6 * 4 * 16
    assert len(set(values)) == len(values)
    assert [key(group) for group in corners[0]["timing"]] != []
    assert sorted(map(key, corners[0]["timing"]), key=str) == sorted(map(key, corners[1]["timing"]), key=str)


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("kit_name", KITS)
def test_points_lie_where_asked(kit_name, point):
    """The point is off every index of each S table of Jiage's cell, in an inner interval or the last of both
    axes, at each load the kit cell's pin adds."""
    slew, wire, place = POINTS[point]
    cell, output, _, _, kit_cell = KITS[kit_name]
    paths = libraries(kit_name)
    kit = cell_of(paths["fresh"]["kit"], kit_cell)
    loads = [wire + value for pin in kit["capacitance"].values() for value in pin.values()]
    for corner in ("fresh", "aged"):
        for group in cell_of(paths[corner]["jiage"], cell)["timing"]:
            if group["pin"] != FROM_PIN:
                continue
            for index_1, index_2, _ in group["tables"].values():
                for index, value in [(index_1, slew)] + [(index_2, load) for load in loads]:
                    assert value not in index
                    assert index[0] < value < index[-1]
                    last = interval(index, value) == len(index) - 2
                    assert last == (place == "last"), (group["sdf_cond"], index, value)


# Arrivals

@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("kit_name", KITS)
def test_arrivals_come_from_jiage_tables_at_both_corners(kit_name, point):
    """Jiage's library read before and after the kit's at each corner: the port's capacitance and every arc
    through Jiage's cell come from Jiage's library of that corner, and the kit cell's from the kit's table."""
    picked = check_session(kit_name, PAIRED, point)
    paths = libraries(kit_name)
    for (corner, edge), truth in picked.items():
        assert truth["group"]["source"] == str(paths[corner]["jiage"])
        assert all(group["source"] == str(paths[corner]["jiage"]) for *_, group in truth["candidates"])


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("kit_name", KITS)
def test_worst_state_differs_by_edge(kit_name, point):
    """Without case analysis the worst of the two S states is timed, and the cases make it a different state
    for each output edge, so both orders of the comparison are covered."""
    picked = check_session(kit_name, PAIRED, point)
    for corner in ("fresh", "aged"):
        states = {edge: picked[(corner, edge)]["group"]["when"] for edge in EDGES}
        assert states["rise"] != states["fall"]
        for edge in EDGES:
            delays = sorted(entry[0] for entry in picked[(corner, edge)]["candidates"])
            assert len(delays) == 2 and delays[0] < delays[1]


@pytest.mark.parametrize("case", ["A0=1 A1=0", "A0=0 A1=1"])
@pytest.mark.parametrize("kit_name", KITS)
def test_case_analysis_takes_that_state(kit_name, case):
    """The delay is the state's own arc, but the slew at the output stays the largest of both states', so on the
    edge where the other state is slower the kit cell is timed from the other state's slew."""
    picked = check_session(kit_name, PAIRED, "inside", case)
    state = {(pin, int(level)) for pin, level in (entry.split("=") for entry in case.split())}
    wider = 0
    for truth in picked.values():
        assert truth["group"]["when"] == state
        assert len(truth["candidates"]) == 1
        own = truth["candidates"][0][1]
        assert truth["cell"][2] >= own
        wider += truth["cell"][2] > own + 1e-3
    assert wider == 2


# Reading orders

@pytest.mark.parametrize("kit_name", KITS)
def test_kit_read_first_times_the_aged_corner_with_the_kit_tables(kit_name):
    """The kit's library linked first: Jiage's groups without a partner in the kit's cell are dropped, so the
    aged corner is timed with the kit's own groups and shows the fresh corner's delays."""
    check_session(kit_name, KIT_JIAGE, "inside")
    found = reported(session(kit_name, KIT_JIAGE, "inside"))
    kit_fresh = str(libraries(kit_name)["fresh"]["kit"])
    slew, wire, _ = POINTS["inside"]
    for edge in EDGES:
        assert found[("aged", edge)][1][1:] == found[("fresh", edge)][1][1:]
        assert predicted(kit_name, KIT_JIAGE, "aged", edge, slew, wire)["group"]["source"] == kit_fresh
        jiage = predicted(kit_name, PAIRED, "aged", edge, slew, wire)["cell"][3]
        assert found[("aged", edge)][1][3] != pytest.approx(jiage, abs=1e-3)


@pytest.mark.parametrize("kit_name", KITS)
def test_jiage_read_only_first_leaves_the_kit_pins_and_paired_groups(kit_name):
    """Jiage's library before the kit's and not after: the kit's library, read last at each corner, takes
    over the pins and every group it pairs. On sg13g2 its S state groups carry Jiage's when and sdf_cond, so S
    is timed with the kit's tables at both corners; sky130 pairs none, so only the pins are the kit's."""
    check_session(kit_name, JIAGE_KIT, "inside")
    paths = libraries(kit_name)
    slew, wire, _ = POINTS["inside"]
    for corner in ("fresh", "aged"):
        groups, capacitance = corner_cell(kit_name, JIAGE_KIT, corner)
        assert capacitance == cell_of(paths[corner]["kit"], KITS[kit_name][0])["capacitance"]
        sources = {group["source"] for linked, group in groups if linked["pin"] == FROM_PIN}
        expected = paths[corner]["kit"] if kit_name == "sg13g2_stdcell" else paths[corner]["jiage"]
        assert sources == {str(expected)}
        for edge in EDGES:
            assert predicted(kit_name, JIAGE_KIT, corner, edge, slew, wire)["group"]["source"] == str(expected)


# Warnings

@pytest.mark.parametrize("order", [PAIRED, KIT_JIAGE, JIAGE_KIT])
@pytest.mark.parametrize("kit_name", KITS)
def test_unpaired_groups_warn(kit_name, order):
    """Each Warning 1111 names one timing group that has no partner in the other cell, and each 1110 a port."""
    output = session(kit_name, order, "inside")
    groups, ports = expected_warnings(kit_name, order)
    lines = output.splitlines()
    assert sum(line.startswith("Warning 1111:") for line in lines) == groups
    assert sum(line.startswith("Warning 1110:") for line in lines) == ports
    assert {line.split(":")[0] for line in lines if line.startswith("Warning")} <= \
        {"Warning 1110", "Warning 1111", "Warning 1140"}
    assert not [line for line in lines if line.startswith("Error")]


def test_warning_counts_as_measured():
    """sky130's six state groups and four groups without when pair with none; sg13g2 pairs its two S state
    groups, which leaves four of Jiage's and three of the kit's. Two kit reads, each mapped for min and max."""
    assert expected_warnings("sky130_fd_sc_hd", PAIRED) == (40, 0)
    assert expected_warnings("sg13g2_stdcell", PAIRED) == (28, 8)


# Model checks

def test_when_forms_pair():
    assert literals("A0 & !A1") == literals("(A0 * !A1)") == frozenset({("A0", 1), ("A1", 0)})
    assert literals(None) is None


@pytest.mark.parametrize("when", ["A0 | A1", "A0 & (", "A0 & !", "A0 ^ A1"])
def test_garbled_when_fails(when):
    with pytest.raises(LibertyCaseError):
        literals(when)


def test_other_units_fail(tmp_path):
    text = (CASES / "sg13g2_stdcell_slow_1p08V_125C.lib").read_text()
    path = tmp_path / "ps.lib"
    path.write_text(text.replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(LibertyCaseError, match="ns"):
        cell_of(path, "sg13g2_mux2_1")
    path = tmp_path / "ff.lib"
    path.write_text(text.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)"))
    with pytest.raises(LibertyCaseError, match="pF"):
        cell_of(path, "sg13g2_mux2_1")


def test_interval_ends():
    index = [0.0, 1.0, 3.0]
    assert [interval(index, value) for value in (-1.0, 0.0, 0.5, 1.0, 2.0, 3.0, 4.0)] == [0, 0, 0, 1, 1, 1, 1]
    table = (index, [0.0, 2.0], [[0.0, 1.0], [2.0, 3.0], [10.0, 11.0]])
    assert bilinear(table, 2.0, 1.0) == pytest.approx(6.5)
    assert bilinear(table, 4.0, 0.0) == pytest.approx(14.0)


# Inputs the script refuses

REFUSED = [
    ({"JIAGE_AGED": CASES / "nofile.lib"},              "cannot be read"),
    ({"JIAGE_KIT_FRESH": CASES / "nofile.lib"},         "cannot be read"),
    ({"JIAGE_CELL": "sg13g2_mux2_2"},                   "holds no cell sg13g2_mux2_2"),
    ({"JIAGE_KIT_CELL": "sg13g2_nokit_1"},              "holds no cell sg13g2_nokit_1"),
    ({"JIAGE_KIT_CELL": "sg13g2_mux2_1"},               "not one of each"),
    ({"JIAGE_FROM": "B"},                               "has no input pin B"),
    ({"JIAGE_TO": "Y"},                                 "has no output pin Y"),
    ({"JIAGE_CASE": "A0=2"},                            "JIAGE_CASE entry A0=2"),
    ({"JIAGE_CASE": "S=1"},                             "JIAGE_CASE entry S=1"),
    ({"JIAGE_CASE": "B=1"},                             "JIAGE_CASE entry B=1"),
    ({"JIAGE_ORDER": "jiage jiage"},                    "JIAGE_ORDER"),
    ({"JIAGE_ORDER": "jiage kit nokit"},                "JIAGE_ORDER"),
    ({"JIAGE_FRESH": ROOT / "tests" / "cases" / "liberty" / "garbled.lib"}, "unterminated string"),
    ({"JIAGE_SLEW": "-0.001"},                          "JIAGE_SLEW"),
    ({"JIAGE_WIRE": "-0.0001"},                         "JIAGE_WIRE"),
    ({"JIAGE_LOAD": "fast"},                            "JIAGE_LOAD"),
    ({"JIAGE_WIRE": None},                              "needs the settings JIAGE_WIRE"),
    ({"JIAGE_CASE": None, "JIAGE_ORDER": None},         "needs the settings JIAGE_CASE, JIAGE_ORDER"),
]


@pytest.mark.parametrize("change, message", REFUSED,
                         ids=["missing aged", "missing kit", "missing cell", "missing kit cell", "kit cell pins",
                              "missing pin", "missing output", "case level", "case on from", "case pin",
                              "order without kit", "order word", "garbled file", "negative slew", "negative wire",
                              "load word", "no wire",
                              "no case or order"])
def test_refused(change, message):
    slew, wire, _ = POINTS["inside"]
    done = run_script(settings("sg13g2_stdcell", PAIRED, slew, wire, **change))
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "pair fresh" not in done.stdout


def test_sky130_missing_cell_refused():
    slew, wire, _ = POINTS["inside"]
    done = run_script(settings("sky130_fd_sc_hd", PAIRED, slew, wire, JIAGE_CELL="sky130_fd_sc_hd__mux2_1"))
    assert done.returncode != 0
    assert "holds no cell sky130_fd_sc_hd__mux2_1" in done.stdout + done.stderr


def test_zero_slew_accepted():
    """The slew's limit is zero, which OpenSTA takes."""
    done = run_script(settings("sg13g2_stdcell", PAIRED, 0.0, POINTS["inside"][1]))
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(ROW.findall(done.stdout)) == 12
