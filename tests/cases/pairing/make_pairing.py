# ----------------------------------------------------------------------
#  make_pairing.py   generates the corner-pairing test libraries
# ----------------------------------------------------------------------
#
# Run from anywhere to rewrite the four files in this folder:
#   python3 tests/cases/pairing/make_pairing.py
# Each kit's mux gets synthetic state arcs, written by jiage/liberty.py at a
# fresh corner and its aged twin. Every table value of a kit differs from
# every other, each table carries a slew-load cross term, and the aged
# tables are the fresh ones scaled and shifted by arc. The S states trade
# places between the output edges, and the default state of A0 and of S
# changes between the corners.

import itertools
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT   = FOLDER.parents[2]
sys.path.insert(0, str(ROOT))

from jiage import characterise, liberty, logic  # noqa: E402
from jiage.kit import load_kit  # noqa: E402

# Kit, cell, fresh corner and aged corner
KITS = {
    "sky130_fd_sc_hd": ("sky130_fd_sc_hd__mux2i_2", "tt_100C_1v80", "tt_100C_1v80_eol10y"),
    "sg13g2_stdcell":  ("sg13g2_mux2_1",            "slow_1p08V_125C", "slow_1p08V_125C_eol10y"),
}

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Fresh value at zero, per ns of slew, per pF of load, per ns pF, in ns, by pin and side state
TABLES = {
    ("A0", 0): ((0.025000, 0.080, 1.90, 1.00), (0.011, 0.140, 3.90, 0.70),
                (0.021030, 0.060, 1.70, 0.90), (0.008, 0.120, 3.10, 1.10)),
    ("A0", 1): ((0.025500, 0.081, 1.91, 1.05), (0.012, 0.150, 4.00, 0.75),
                (0.021400, 0.061, 1.71, 0.95), (0.009, 0.125, 3.20, 1.15)),
    ("A1", 0): ((0.027000, 0.085, 2.05, 1.20), (0.013, 0.145, 4.20, 0.85),
                (0.023000, 0.065, 1.85, 1.25), (0.010, 0.130, 3.30, 0.95)),
    ("A1", 1): ((0.029000, 0.095, 2.15, 1.40), (0.014, 0.155, 4.30, 0.65),
                (0.024000, 0.075, 1.95, 1.35), (0.0105, 0.135, 3.40, 1.05)),
    ("S", 0):  ((0.030000, 0.100, 2.00, 1.10), (0.015, 0.160, 4.10, 0.90),
                (0.052000, 0.090, 2.20, 0.80), (0.016, 0.170, 3.60, 1.20)),
    ("S", 1):  ((0.041000, 0.130, 2.40, 1.60), (0.017, 0.165, 4.40, 1.30),
                (0.037000, 0.070, 1.80, 1.30), (0.007, 0.110, 3.00, 1.40)),
}

# Every table bends by the same square terms, in ns per ns squared of slew and per pF squared of load, so that
# a lookup in the wrong grid cell gives another value
BEND_SLEW = -0.031
BEND_LOAD = -0.83

# Aged scale and shift in ns by pin and side state, the shift weighted by table
AGED         = {("A0", 0): (1.08, 0.0012), ("A0", 1): (1.02, 0.0004), ("A1", 0): (1.05, 0.0009),
                ("A1", 1): (1.04, 0.0013), ("S", 0): (1.06, 0.0011), ("S", 1): (1.03, 0.0007)}
SHIFT_WEIGHT = (1.0, 0.6, 0.8, 0.4)

# Energy at zero, per ns of slew, per pF of load in pJ, by output edge, and a cross term by arc
ENERGY = {"rise_power": (0.0031, 0.0023, 0.047), "fall_power": (0.0027, 0.0019, 0.043)}

# Pin capacitance in pF, rise and fall, and the aged share
CAPACITANCE = {"A0": (0.00211, 0.00217), "A1": (0.00223, 0.00229), "S": (0.00419, 0.00431)}
CAPACITANCE_AGED = 1.01


# Grids

def grid(cell, pin, state, edge, number):
    """Each side state and edge its own 4 x 4 grid, in ns and pF."""
    slews = (0.01, 0.08 + 0.004 * number, 0.35 + 0.01 * number, 1.2 + 0.02 * number)
    loads = (0.001, 0.01 + 0.0004 * number, 0.04 + 0.0015 * number, 0.13 + 0.002 * number)
    name = f"{cell}_{pin}_{edge}_s{state}"
    return {"slews_s": [round(value, 6) * 1e-9 for value in slews],
            "loads_f": [round(value, 6) * 1e-12 for value in loads],
            "template": f"delay_{name}", "power_template": f"energy_{name}"}


def value_ns(coefficients, slew_ns, load_pf, aged_by=None):
    origin, per_slew, per_load, cross = coefficients
    value = (origin + per_slew * slew_ns + per_load * load_pf + cross * slew_ns * load_pf
             + BEND_SLEW * slew_ns ** 2 + BEND_LOAD * load_pf ** 2)
    if aged_by:
        scale, shift = aged_by
        value = value * scale + shift
    return round(value, 6)


# Records

def arcs_of(kit, cell, corner_name):
    view = kit.cell_view(cell, kit.corner(corner_name))
    counts = {}
    found = []
    for arc in logic.arcs(view):
        state = counts[arc.pin] = counts.get(arc.pin, -1) + 1
        found.append((arc, state))
    return view, found


def record(kit, cell, fresh_name, aged):
    view, arcs = arcs_of(kit, cell, fresh_name)
    entries = []
    for number, (arc, state) in enumerate(arcs):
        coefficients = TABLES[(arc.pin, state)]
        tables, grids = {}, {}
        for edge_number, edge in enumerate(("rise", "fall")):
            grids[edge] = grid(cell, arc.pin, state, edge, 2 * number + edge_number)
        for table_number, name in enumerate(TABLE_NAMES):
            edge = "rise" if "rise" in name else "fall"
            scale, shift = AGED[(arc.pin, state)]
            aged_by = (scale, shift * SHIFT_WEIGHT[table_number]) if aged else None
            tables[name] = [[value_ns(coefficients[table_number], slew * 1e9, load * 1e12, aged_by) * 1e-9
                             for load in grids[edge]["loads_f"]] for slew in grids[edge]["slews_s"]]
        for name, (origin, per_slew, per_load) in ENERGY.items():
            edge = "rise" if "rise" in name else "fall"
            offset = 0.000113 * number + (0.000037 if aged else 0.0)
            cross = 0.011 + 0.0007 * number
            tables[name] = [[round(origin + offset + per_slew * slew * 1e9 + per_load * load * 1e12
                                   + cross * slew * 1e9 * load * 1e12, 9) * 1e-12
                             for load in grids[edge]["loads_f"]] for slew in grids[edge]["slews_s"]]
        entries.append({"pin": arc.pin, "output": arc.output, "sense": arc.sense, "state": arc.state,
                        "tables": tables, "grids": grids})
    mark_defaults(entries)
    leakage = [{"state": dict(zip(view.inputs, bits)), "power_w": (1.3 + 0.17 * index + (0.4 if aged else 0.0)) * 1e-9}
               for index, bits in enumerate(itertools.product((0, 1), repeat=len(view.inputs)))]
    return {"cell": cell, "area_um2": view.area_um2, "inputs": view.inputs,
            "outputs": [{"name": pin.name, "function": pin.function} for pin in view.outputs], "arcs": entries,
            "capacitance_f": {pin: [round(value * (CAPACITANCE_AGED if aged else 1.0), 8) * 1e-12
                                    for value in CAPACITANCE[pin]] for pin in view.inputs},
            "leakage": leakage}


def mark_defaults(entries):
    """The state slowest at the most points of the states' grids, both edges counted, as the build picks it."""
    for pin in {entry["pin"] for entry in entries}:
        states = [entry for entry in entries if entry["pin"] == pin]
        if len(states) == 1:
            continue
        counts = [0] * len(states)
        for edge in ("rise", "fall"):
            found = characterise.slowest_counts([(entry["grids"][edge]["slews_s"], entry["grids"][edge]["loads_f"],
                                                  entry["tables"][f"cell_{edge}"]) for entry in states])
            counts = [total + count for total, count in zip(counts, found)]
        for index, entry in enumerate(states):
            entry["default_timing"] = index == counts.index(max(counts))


# Every value distinct

def check_distinct(records):
    values = [value for measured in records for entry in measured["arcs"]
              for name in (*TABLE_NAMES, *liberty.POWER_TABLES) for row in entry["tables"][name] for value in row]
    if len(set(values)) != len(values):
        raise SystemExit(f"{len(values) - len(set(values))} table values repeat")


# Writing

BANNER = "Generated by jiage/liberty.py from its own ngspice runs; do not edit."
NOTE   = "Synthetic tables of tests/cases/pairing/make_pairing.py for the corner-pairing test."


def write(folder=FOLDER):
    written = []
    for kit_name, (cell, fresh_name, aged_name) in KITS.items():
        kit = load_kit(kit_name)
        records = {name: record(kit, cell, fresh_name, aged=name == aged_name) for name in (fresh_name, aged_name)}
        check_distinct(records.values())
        for name, measured in records.items():
            corner = kit.corner(name)
            out = Path(folder) / f"{kit.library_name(corner)}.lib"
            liberty.write(kit, corner, [measured], out, NOTE)

            # The writer's banner speaks of ngspice runs, which these tables are not
            text = out.read_text()
            if text.count(BANNER) != 1:
                raise SystemExit(f"{out}: the writer's banner line {BANNER!r} is not there once")
            out.write_text(text.replace(BANNER, "Generated by make_pairing.py through jiage/liberty.py; do not edit."))
            written.append(out)
    return written


if __name__ == "__main__":
    for path in write(Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER):
        print(path)
