# ----------------------------------------------------------------------
#  test_sta.py   sta/aged_arc.tcl against bilinear lookups
# ----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "aged_arc.tcl"
CASES  = ROOT / "tests" / "cases"
CELL   = "sky130_fd_sc_hd__clkinv_8"

# Time and capacitance units in ns and pF
TIME_NS        = {"1ns": 1.0, "1ps": 1e-3}
CAPACITANCE_PF = {"1,pf": 1.0, "1,ff": 1e-3}

# OpenSTA prints six decimals of a ns and looks up in single precision
WITHIN_NS = 2e-6


# Liberty tables and their lookup

def tables(path):
    """Each delay and transition table of the file's one arc, in ns and pF, with the units it states."""
    text = path.read_text()
    time_ns = TIME_NS[re.search(r'time_unit\s*:\s*"(\w+)"', text)[1].lower()]
    load_pf = CAPACITANCE_PF[re.search(r"capacitive_load_unit\s*\(([^)]*)\)", text)[1].replace(" ", "").lower()]
    found = {}
    for name, body in re.findall(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\w+\)\s*\{(.*?)\}",
                                 text, re.S):
        index_1 = [float(value) * time_ns for value in re.search(r'index_1\s*\("([^"]*)"', body)[1].split(",")]
        index_2 = [float(value) * load_pf for value in re.search(r'index_2\s*\("([^"]*)"', body)[1].split(",")]
        rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
        values = [[float(value) * time_ns for value in row.split(",")] for row in rows]
        found[name] = (index_1, index_2, values)
    return found


def bilinear(table, slew, load):
    index_1, index_2, values = table
    i = next(n for n in range(len(index_1) - 1) if slew <= index_1[n + 1])
    j = next(n for n in range(len(index_2) - 1) if load <= index_2[n + 1])
    x = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    y = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - x) * (1 - y) * values[i][j] + (1 - x) * y * values[i][j + 1]
            + x * (1 - y) * values[i + 1][j] + x * y * values[i + 1][j + 1])


def expected(path, slew, load):
    """Delay and slew by output edge, looked up as OpenSTA does."""
    found = tables(path)
    return {edge: (bilinear(found[f"cell_{edge}"], slew, load), bilinear(found[f"{edge}_transition"], slew, load))
            for edge in ("rise", "fall")}


# Script runs

def run(fresh, aged, slew="0.3", load="0.03", cell=CELL, from_pin="A", to_pin="Y"):
    environment = {**os.environ, "JIAGE_FRESH": str(fresh), "JIAGE_AGED": str(aged), "JIAGE_CELL": cell,
                   "JIAGE_FROM": from_pin, "JIAGE_TO": to_pin, "JIAGE_SLEW": slew, "JIAGE_LOAD": load}
    return subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], env=environment, capture_output=True,
                          text=True, timeout=60)


def reported(output):
    """Delay and slew by corner and output edge, read from OpenSTA's path reports, and the aged less fresh lines."""
    found = {}
    for block in output.split("Startpoint:")[1:]:
        corner = re.search(r"^Corner: (\w+)", block, re.M)[1]
        for slew, delay, symbol in re.findall(r"^\s*[\d.]+\s+([\d.]+)\s+([\d.]+)\s+[\d.]+ ([v^]) dut/Y ", block, re.M):
            edge = "rise" if symbol == "^" else "fall"
            assert (corner, edge) not in found
            found[(corner, edge)] = (float(delay), float(slew))
    shifts = {edge: (float(delay), float(slew)) for edge, delay, slew in
              re.findall(r"^aged - fresh  Y (rise|fall)\s+delay (\S+) ns  slew (\S+) ns$", output, re.M)}
    return found, shifts


def check_pair(fresh, aged, slew, load):
    done = run(fresh, aged, f"{slew:g}", f"{load:g}")
    assert done.returncode == 0, done.stdout + done.stderr
    found, shifts = reported(done.stdout)
    truth = {"fresh": expected(fresh, slew, load), "aged": expected(aged, slew, load)}
    assert sorted(found) == [(corner, edge) for corner in ("aged", "fresh") for edge in ("fall", "rise")]
    for (corner, edge), (delay, transition) in found.items():
        assert delay == pytest.approx(truth[corner][edge][0], abs=WITHIN_NS), (corner, edge, "delay")
        assert transition == pytest.approx(truth[corner][edge][1], abs=WITHIN_NS), (corner, edge, "slew")
    assert sorted(shifts) == ["fall", "rise"]
    for edge, (delay, transition) in shifts.items():
        assert delay == pytest.approx(truth["aged"][edge][0] - truth["fresh"][edge][0], abs=2 * WITHIN_NS)
        assert transition == pytest.approx(truth["aged"][edge][1] - truth["fresh"][edge][1], abs=2 * WITHIN_NS)


# Lookups

def test_case_pair():
    """The inverter pair of the aging-shift tests, inside its last grid cell and off both axes' middles. The pair
    states no delay_model, and OpenSTA 3.1.0 then times no arc of its cell."""
    check_pair(CASES / "liberty" / "clkinv_fresh.lib", CASES / "liberty" / "clkinv_aged.lib", 0.37, 0.018)


def test_distinct_pair():
    check_pair(CASES / "sta" / "arc_fresh.lib", CASES / "sta" / "arc_aged.lib", 0.47, 0.025)


def test_pair_in_picoseconds(tmp_path):
    """The same pair in ps and fF: the script's slew, load and report stay in ns and pF."""
    for name in ("arc_fresh.lib", "arc_aged.lib"):
        text = (CASES / "sta" / name).read_text()
        text = text.replace('time_unit : "1ns"', 'time_unit : "1ps"').replace("(1,pf)", "(1,ff)")
        text = re.sub(r'"([\d., ]+)"', lambda match: '"' + ", ".join(f"{float(value) * 1000:.6g}" for value in
                                                                     match[1].split(",")) + '"', text)
        (tmp_path / name).write_text(text)
    check_pair(tmp_path / "arc_fresh.lib", tmp_path / "arc_aged.lib", 0.47, 0.025)


def test_distinct_pair_values():
    """Every table value of the pair differs, so that a swap in the lookup changes the delay."""
    values = [value for path in ("arc_fresh.lib", "arc_aged.lib")
              for _, _, rows in tables(CASES / "sta" / path).values() for row in rows for value in row]
    assert len(values) == 72 and len(set(values)) == 72


# Inputs the script refuses

@pytest.mark.parametrize("change, message", [
    ({"aged": CASES / "sta" / "nofile.lib"},          "cannot read file"),
    ({"aged": CASES / "sta" / "arc_fresh.lib"},       "both hold library"),
    ({"cell": "sky130_fd_sc_hd__nand2_1"},            "has no pin A of a cell sky130_fd_sc_hd__nand2_1"),
    ({"from_pin": "B"},                               "has no pin B"),
    ({"from_pin": "Y", "to_pin": "A"},                "finds no path from Y to A"),
], ids=["missing file", "same library", "missing cell", "missing pin", "no arc"])
def test_refused(change, message):
    arguments = {"fresh": CASES / "sta" / "arc_fresh.lib", "aged": CASES / "sta" / "arc_aged.lib", **change}
    done = run(**arguments)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "aged - fresh" not in done.stdout


def test_missing_setting():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("JIAGE_")}
    done = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "JIAGE_CELL" in done.stdout + done.stderr
