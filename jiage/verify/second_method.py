# ----------------------------------------------------------------------
#  second_method.py   capacitance, leakage and energy by other decks
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from jiage import leftout, spice
from jiage.kit import KitError
from jiage.netlist import NetlistError, read_subcircuit

CAPACITANCE_BOUND = 0.05
LEAKAGE_BOUND     = 0.05
ENERGY_BOUND      = 0.10

# The Miller term peaks within about 60 mV of the switching threshold, so
# the swing is sampled every 5 to 7.5 mV and checked on every other level.
AC_FREQUENCY_HZ   = 1e6
AC_AMPLITUDE_V    = 1.0
AC_LEVELS         = 241
COARSE_TOLERANCE  = 0.005

LEAKAGE_SWITCH_S  = 1e-9
LEAKAGE_RAMP_S    = 100e-12
LEAKAGE_HOLD_S    = 1e-3
LEAKAGE_GMIN      = 1e-15
SETTLED_SHARE     = 0.01

SLEW_SHARE        = 0.6
ENERGY_START_S    = 100e-12
ENERGY_HOLD_S     = 5e-9
ENERGY_STEP_S     = 2e-12
STEPS_PER_RAMP    = 100
RETRY_STEP_SHARE  = 0.5

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

_decks = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent),
                            undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                            trim_blocks=True, lstrip_blocks=True)


class SecondMethodError(ValueError):
    pass


# Product figures from the written Liberty

@dataclass(frozen=True)
class ProductPoint:
    pin:                str
    inputs:             tuple
    outputs:            tuple
    capacitance_states: tuple
    rise_capacitance_f: float
    fall_capacitance_f: float
    leakage_w:          float
    leakage_state:      dict
    output:             str
    energy_state:       dict
    slew_s:             float
    load_f:             float
    energy_j:           float


def text_of(value):
    return str(value).strip().strip('"')


def unit_scale(text, base, where):
    found = re.fullmatch(r"\s*([\d.]+)\s*([fpnumk]?)" + base + r"\s*", text_of(text), re.I)
    if not found:
        raise SecondMethodError(f"{where}: cannot read the unit {text_of(text)!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def parse_when(text, inputs, where):
    """Input levels of a Liberty condition written as a conjunction of pins."""
    state = {}
    for term in text_of(text).split("&"):
        found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not found or found[2] not in inputs:
            raise SecondMethodError(f"{where}: cannot read the condition {text_of(text)!r}")
        state[found[2]] = 0 if found[1] else 1
    return state


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SecondMethodError(f"cannot read {path} ({error.strerror})") from None
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        raise SecondMethodError(f"{path} is not readable Liberty ({str(error).splitlines()[0][:120]})") from None


def library_units(library, path):
    """Seconds, farads, watts and joules per Liberty unit."""
    try:
        count, prefix = library["capacitive_load_unit"]
        capacitance = float(count) * SCALE[str(prefix).lower()[:-1]]
    except (KeyError, TypeError, ValueError):
        raise SecondMethodError(f"{path}: cannot read capacitive_load_unit") from None
    for key in ("time_unit", "voltage_unit", "leakage_power_unit"):
        if library.get(key) is None:
            raise SecondMethodError(f"{path} has no {key}")
    voltage = unit_scale(library["voltage_unit"], "v", path)
    return {"time": unit_scale(library["time_unit"], "s", path), "capacitance": capacitance,
            "leakage": unit_scale(library["leakage_power_unit"], "w", path), "energy": capacitance * voltage ** 2}


def capacitance_states(pins, outputs, pin, sides, where):
    """Side states of every arc from the pin, the states its capacitance is the largest over."""
    states = []
    for output in outputs:
        for timing in pins[output].get_groups("timing"):
            if text_of(timing.get("related_pin")) == pin and timing.get("when") is not None:
                state = parse_when(timing["when"], sides, where)
                if state not in states:
                    states.append(state)
    states = states or [{}]
    if any(set(state) != sides for state in states):
        raise SecondMethodError(f"{where}: the arcs from {pin} do not set every side input")
    return tuple(states)


def largest_leakage(group, inputs, units, where):
    found = []
    for entry in group.get_groups("leakage_power"):
        if entry.get("when") is None or entry.get("value") is None:
            raise SecondMethodError(f"{where} has a leakage_power group without when or value")
        found.append((float(entry["value"]) * units["leakage"], parse_when(entry["when"], inputs, where)))
    if not found:
        raise SecondMethodError(f"{where} has no leakage_power")
    leakage_w, state = max(found, key=lambda item: item[0])
    if set(state) != set(inputs):
        raise SecondMethodError(f"{where}: a leakage state does not set every input")
    return leakage_w, state


def power_table(power, name, where):
    found = power.get_groups(name)
    if len(found) != 1:
        raise SecondMethodError(f"{where} has no single {name} table")
    try:
        return [np.array(found[0].get_array(key), dtype=float).ravel() for key in ("index_1", "index_2", "values")]
    except (ValueError, TypeError):
        raise SecondMethodError(f"{where} has an unreadable {name} table") from None


def middle_energy(pins, outputs, pin, sides, units, where):
    """Output, side state, slew, load and rise_power plus fall_power at the middle grid point of both tables."""
    arcs = [(output, power) for output in outputs for power in pins[output].get_groups("internal_power")
            if text_of(power.get("related_pin")) == pin]
    if not arcs:
        raise SecondMethodError(f"{where} has no internal_power from {pin}")
    output, power = next((arc for arc in arcs if arc[1].get("when") is not None), arcs[0])
    state = parse_when(power["when"], sides, where) if power.get("when") is not None else {}
    if set(state) != sides:
        raise SecondMethodError(f"{where}: the internal_power from {pin} does not set every side input")

    where = f"{where} {pin} to {output}"
    index_1, index_2, rise = power_table(power, "rise_power", where)
    fall_1, fall_2, fall = power_table(power, "fall_power", where)
    if rise.size != index_1.size * index_2.size or fall.size != fall_1.size * fall_2.size:
        raise SecondMethodError(f"{where}: the power tables do not match their indices")
    slew, load = common_point(index_1, index_2, fall_1, fall_2, where)
    rise = rise.reshape(index_1.size, index_2.size)[list(index_1).index(slew), list(index_2).index(load)]
    fall = fall.reshape(fall_1.size, fall_2.size)[list(fall_1).index(slew), list(fall_2).index(load)]
    return (output, state, float(slew) * units["time"], float(load) * units["capacitance"],
            float(rise + fall) * units["energy"])


def common_point(index_1, index_2, fall_1, fall_2, where):
    """The middle slew and load that both power tables hold, since each output edge has its own grid."""
    slews = sorted(set(index_1.tolist()) & set(fall_1.tolist()))
    loads = sorted(set(index_2.tolist()) & set(fall_2.tolist()))
    if not slews or not loads:
        raise SecondMethodError(f"{where}: rise_power and fall_power share no grid point")
    return slews[len(slews) // 2], loads[len(loads) // 2]


def product_point(path, cell):
    """The figures checked for one cell, in SI units."""
    library = read_library(path)
    where = f"{path} {cell}"
    units = library_units(library, path)

    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise SecondMethodError(f"{path} has {len(groups)} cells named {cell}")
    pins = {text_of(pin.args[0]): pin for pin in groups[0].get_groups("pin")}
    inputs = tuple(name for name, pin in pins.items() if text_of(pin.get("direction")) == "input")
    outputs = tuple(name for name, pin in pins.items() if text_of(pin.get("direction")) == "output")
    if not inputs or not outputs:
        raise SecondMethodError(f"{where} has no input or no output pin")
    pin = inputs[0]
    sides = set(inputs) - {pin}

    try:
        rise_f = float(pins[pin]["rise_capacitance"]) * units["capacitance"]
        fall_f = float(pins[pin]["fall_capacitance"]) * units["capacitance"]
    except (KeyError, TypeError, ValueError):
        raise SecondMethodError(f"{where} pin {pin} has no rise_capacitance or fall_capacitance") from None

    return ProductPoint(pin, inputs, outputs, capacitance_states(pins, outputs, pin, sides, where), rise_f, fall_f,
                        *largest_leakage(groups[0], inputs, units, where),
                        *middle_energy(pins, outputs, pin, sides, units, where))


# Second method

@dataclass(frozen=True)
class SecondFigures:
    capacitance_f: float
    leakage_w:     float
    energy_j:      float


def swing_average(levels_v, capacitance_f):
    """Capacitance averaged over the swing by the trapezoid rule, equal to charge over swing."""
    levels_v = np.asarray(levels_v, dtype=float)
    capacitance_f = np.asarray(capacitance_f, dtype=float)
    if levels_v.size < 2 or levels_v.shape != capacitance_f.shape or np.any(np.diff(levels_v) <= 0):
        raise SecondMethodError("capacitance levels must rise and match the values")
    return float(np.trapezoid(capacitance_f, levels_v) / (levels_v[-1] - levels_v[0]))


def deck_fields(kit, corner, cell, netlist):
    try:
        ports = read_subcircuit(netlist, cell).ports
    except (OSError, NetlistError) as error:
        raise SecondMethodError(str(error)) from None
    return {"cell": cell, "models": kit.model_lines(corner), "netlist": netlist.resolve(),
            "temperature": corner.temperature_c, "supply": corner.supply_v, "ports": kit.deck_nodes(ports)}


def number(value):
    return f"{value:.6g}"


def capacitance_deck(kit, corner, cell, netlist, point):
    supply = corner.supply_v
    levels = [{"name": k, "bias": number(supply * k / (AC_LEVELS - 1))} for k in range(AC_LEVELS)]
    states = [{"name": s, "levels": {side: number(supply * bit) for side, bit in state.items()}}
              for s, state in enumerate(point.capacitance_states)]
    text = _decks.get_template("capacitance_ac.sp.j2").render(
        **deck_fields(kit, corner, cell, netlist), pin=point.pin, sides=sorted(set(point.inputs) - {point.pin}),
        amplitude=number(AC_AMPLITUDE_V),
        frequency=number(AC_FREQUENCY_HZ), states=states, levels=levels)
    return spice.Deck(f"{cell} {point.pin} {corner.name} second method capacitance", text, kit, [netlist])


def read_capacitance(values, corner, point, deck):
    """The largest swing average over the side states, checked against every other level."""
    levels_v = np.linspace(0.0, corner.supply_v, AC_LEVELS)
    averages = []
    for s in range(len(point.capacitance_states)):
        names = [f"c{s}_{k}" for k in range(AC_LEVELS)]
        missing = [name for name in names if name not in values]
        if missing:
            raise SecondMethodError(f"deck {deck.name} printed no {missing[0]}")
        capacitance_f = np.array([values[name] for name in names])
        fine = swing_average(levels_v, capacitance_f)
        coarse = swing_average(levels_v[::2], capacitance_f[::2])
        if not fine > 0 or abs(coarse - fine) > COARSE_TOLERANCE * fine:
            raise SecondMethodError(f"deck {deck.name}: side state {s} gives {fine:.4g} F over the swing and "
                                    f"{coarse:.4g} F on every other level, so the levels are too coarse")
        averages.append(fine)
    return max(averages)


def leakage_deck(kit, corner, cell, netlist, point):
    supply = corner.supply_v
    inputs = [{"name": name, "initial": number(supply * (1 - bit)), "final": number(supply * bit)}
              for name, bit in point.leakage_state.items()]
    text = _decks.get_template("leakage_tran.sp.j2").render(
        **deck_fields(kit, corner, cell, netlist), inputs=inputs, switch=number(LEAKAGE_SWITCH_S),
        switched=number(LEAKAGE_SWITCH_S + LEAKAGE_RAMP_S), step=number(LEAKAGE_RAMP_S / 10),
        maximum_step=number(LEAKAGE_HOLD_S / 100), stop=number(LEAKAGE_HOLD_S * 1.002),
        half=number(LEAKAGE_HOLD_S / 2), hold=number(LEAKAGE_HOLD_S), gmin=number(LEAKAGE_GMIN))
    return spice.Deck(f"{cell} {corner.name} second method leakage", text, kit, [netlist])


def read_leakage(values, corner, deck, state):
    """Power of the supply and of each high input at the end of the hold, once the supply current has settled."""
    half, held = values.get("half"), values.get("held")
    if half is None or held is None:
        raise SecondMethodError(f"deck {deck.name} printed no supply current")
    if not held < 0 or abs(half - held) > SETTLED_SHARE * abs(held):
        raise SecondMethodError(f"deck {deck.name}: supply current {held:.4g} A has not settled "
                                f"({half:.4g} A halfway through the hold)")
    inputs = {name: values.get(f"held_{name}".lower()) for name in state}
    missing = [name for name, current in inputs.items() if current is None]
    if missing:
        raise SecondMethodError(f"deck {deck.name} printed no current of input {missing[0]}")
    return -corner.supply_v * (held + sum(current * state[name] for name, current in inputs.items()))


def energy_plan(slew_s):
    ramp = slew_s / SLEW_SHARE
    hold = ENERGY_HOLD_S + 10 * ramp
    start = ENERGY_START_S
    fall = start + ramp + hold
    end = fall + ramp + hold
    return ramp, start, fall, end


def energy_deck(kit, corner, cell, netlist, point, step_share=1.0):
    supply = corner.supply_v
    ramp, start, fall, end = energy_plan(point.slew_s)
    step = step_share * min(ENERGY_STEP_S, ramp / STEPS_PER_RAMP)
    pwl = [0, 0, start, 0, start + ramp, supply, fall, supply, fall + ramp, 0]
    text = _decks.get_template("energy_window.sp.j2").render(
        **deck_fields(kit, corner, cell, netlist), pin=point.pin, output=point.output, outputs=point.outputs,
        sides={side: number(supply * bit) for side, bit in point.energy_state.items()},
        load=number(point.load_f), pwl=[number(value) for value in pwl],
        step=number(step), start=number(start), fall=number(fall),
        end=number(end), stop=number(end * 1.002))
    return spice.Deck(f"{cell} {point.pin} {corner.name} second method energy", text, kit, [netlist])


def read_energy(values, corner, point, deck):
    """Supply energy over the cycle, less leakage in each input state and one C V^2."""
    missing = [name for name in ("low", "high", "charge", "middle", "final") if name not in values]
    if missing:
        raise SecondMethodError(f"deck {deck.name} printed no {missing[0]}")
    supply = corner.supply_v
    levels = sorted((values["middle"], values["final"]))
    if levels[0] > SETTLED_SHARE * supply or levels[1] < (1 - SETTLED_SHARE) * supply:
        raise SecondMethodError(f"deck {deck.name}: {point.output} did not swing and settle "
                                f"({values['middle']:.4g} V and {values['final']:.4g} V)")
    ramp, start, fall, end = energy_plan(point.slew_s)
    leakage_j = -supply * (values["high"] * (fall - start) + values["low"] * (end - fall))
    return -supply * values["charge"] - leakage_j - point.load_f * supply ** 2


def run_energy(kit, corner, cell, netlist, point):
    """The energy deck, run once more at a smaller step if ngspice stops.

    PSP at the slow IHP corner can stop with a too-small time step where the
    falling ramp begins, depending only on where the steps land.
    """
    deck = energy_deck(kit, corner, cell, netlist, point)
    try:
        return deck, spice.run(deck)
    except spice.SpiceError:
        deck = energy_deck(kit, corner, cell, netlist, point, RETRY_STEP_SHARE)
        return deck, spice.run(deck)


def simulate(kit, corner, cell, point):
    netlist = kit.characterised_netlist(corner, cell)
    if not netlist.exists():
        raise SecondMethodError(f"no characterised netlist {netlist}")
    decks = [capacitance_deck(kit, corner, cell, netlist, point), leakage_deck(kit, corner, cell, netlist, point)]
    capacitance, leakage = spice.run_all(decks)
    energy_run, energy = run_energy(kit, corner, cell, netlist, point)
    return SecondFigures(read_capacitance(capacitance, corner, point, decks[0]),
                         read_leakage(leakage, corner, decks[1], point.leakage_state),
                         read_energy(energy, corner, point, energy_run))


# Comparison

@dataclass(frozen=True)
class Row:
    kit:     str
    corner:  str
    cell:    str
    figure:  str
    unit:    str
    scale:   float
    product: float
    second:  float
    bound:   float

    @property
    def error(self):
        return abs(self.product - self.second) / abs(self.second)

    @property
    def passed(self):
        return self.error <= self.bound

    @property
    def usage(self):
        return self.error / self.bound


def check(kit, corner, cell):
    point = product_point(kit.liberty_out(corner), cell)
    second = simulate(kit, corner, cell, point)
    for name, value in vars(second).items():
        if not math.isfinite(value) or value <= 0:
            raise SecondMethodError(f"second method gives {name} = {value:.4g} for {cell} at {corner.name}")
    place = (kit.name, corner.name, cell)
    return [Row(*place, f"rise_capacitance {point.pin}", "fF", 1e15, point.rise_capacitance_f,
                second.capacitance_f, CAPACITANCE_BOUND),
            Row(*place, f"fall_capacitance {point.pin}", "fF", 1e15, point.fall_capacitance_f,
                second.capacitance_f, CAPACITANCE_BOUND),
            Row(*place, f"leakage_power {condition(point.leakage_state)}", "nW", 1e9, point.leakage_w,
                second.leakage_w, LEAKAGE_BOUND),
            Row(*place, f"rise+fall_power {point.pin} {point.output}", "fJ", 1e15, point.energy_j,
                second.energy_j, ENERGY_BOUND)]


def condition(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items()) or "1"


def worst(rows):
    """The row that uses the most of its bound."""
    if not rows:
        raise SecondMethodError("nothing to compare")
    return max(rows, key=lambda row: row.usage)


# Report

WIDTHS = (16, 24, 28, 30, 12, 12, 8, 6)


def line(*fields):
    return "  ".join(f"{field:<{width}}" if k < 4 else f"{field:>{width}}"
                     for k, (field, width) in enumerate(zip(fields, WIDTHS))).rstrip()


def row_text(row):
    text = line(row.kit, row.corner, row.cell, f"{row.figure} ({row.unit})", f"{row.product * row.scale:.5g}",
                f"{row.second * row.scale:.5g}", f"{row.error:.2%}", f"{row.bound:.0%}")
    return text if row.passed else text + "  FAIL"


def jobs(kit_names, cells, corners):
    """Each corner and cell to check, and each cell that the pending list keeps out of a corner."""
    found, skipped = leftout.selection(kit_names, cells, corners, aged=False)
    return [(kit, corner, cell) for kit, corner, chosen in found for cell in chosen], skipped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.verify.second_method",
                                     description="Check pin capacitance, leakage and internal energy of the written "
                                                 "Liberty against a second measurement method.")
    parser.add_argument("--kit", nargs="+", metavar="NAME", help="kits to check, every kit when left out")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to check, the built cells when left out; a cell is checked where the build "
                             "writes it")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corners to check, every corner when left out")
    arguments = parser.parse_args(argv)

    try:
        selected, skipped = jobs(arguments.kit, arguments.cells, arguments.corners)
    except (KitError, leftout.LeftOutError) as error:
        print(f"second method: {error}")
        print("SECOND METHOD FAIL")
        return 1
    for kit, corner, cell, leaving in skipped:
        print(f"{kit.name} {corner.name} {cell} not checked, the pending list leaves it out ({leaving.source})")
    if not selected:
        print("second method: no corner and cell to check")
        print("SECOND METHOD FAIL")
        return 1

    rows, broken = [], 0
    print(line("kit", "corner", "cell", "figure", "product", "second", "error", "bound"))
    for kit, corner, cell in selected:
        try:
            cell_rows = check(kit, corner, cell)
        except (SecondMethodError, spice.SpiceError, KitError, OSError) as error:
            print(line(kit.name, corner.name, cell, f"cannot check, {error}"))
            broken += 1
            continue
        for row in cell_rows:
            print(row_text(row))
        rows.extend(cell_rows)

    failed = [row for row in rows if not row.passed]
    if rows:
        row = worst(rows)
        print(f"worst {row.corner} {row.cell} {row.figure}, error {row.error:.2%} against {row.bound:.0%} "
              f"({row.usage:.0%} of the bound)")
    if failed or broken or not rows:
        print(f"{len(failed)} of {len(rows)} figures outside their bound, {broken} cells not checked")
        print("SECOND METHOD FAIL")
        return 1
    print("SECOND METHOD PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
