# ----------------------------------------------------------------------
#  reference.py   reference aged netlists for verification
# ----------------------------------------------------------------------

import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jiage import leftout
from jiage.kit import ROOT, KitError

# This module recomputes every shift on its own. It must not import the
# product's aging, stress, netlist or profile modules, because the planted
# faults patch those and the reference has to stay right when they do.

PARAMETER_FILE = ROOT / "jiage" / "parameters" / "nbti.toml"
PROFILES       = ROOT / "profiles"
GATES          = ROOT / "tests" / "cases" / "gates"

BOLTZMANN_EV_K = 8.617333262e-5
ZERO_C_K       = 273.15


class VerifyError(ValueError):
    pass


def read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise VerifyError(f"cannot read {what} {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise VerifyError(f"{what} {path} is not valid TOML ({error})") from None


# Logic expressions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class Expression:
    """A gate or source node as a logic function of the cell inputs."""

    def __init__(self, text, inputs):
        self.text = text
        self.tokens = self._tokenize(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise VerifyError(f"expression {text!r}: unexpected {self.tokens[self.position][1]!r}")
        unknown = sorted(self.names(self.tree) - set(inputs))
        if unknown:
            raise VerifyError(f"expression {text!r}: {', '.join(unknown)} is not an input of the cell")

    def _tokenize(self, text):
        tokens, position, length = [], 0, len(text.rstrip())
        while position < length:
            found = TOKEN.match(text, position)
            if not found:
                raise VerifyError(f"expression {text!r}: cannot read {text[position:].strip()!r}")
            name, constant, symbol = found.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", constant == "1"))
            else:
                tokens.append(("symbol", symbol))
            position = found.end()
        if not tokens:
            raise VerifyError("expression is empty")
        return tokens

    def _peek(self, symbol):
        return self.position < len(self.tokens) and self.tokens[self.position] == ("symbol", symbol)

    def _binary(self, symbol, operand):
        tree = operand()
        while self._peek(symbol):
            self.position += 1
            tree = (symbol, tree, operand())
        return tree

    # Precedence from loose to tight is |, ^, &, !
    def _or(self):
        return self._binary("|", self._xor)

    def _xor(self):
        return self._binary("^", self._and)

    def _and(self):
        return self._binary("&", self._not)

    def _not(self):
        if self._peek("!"):
            self.position += 1
            return ("!", self._not())
        return self._atom()

    def _atom(self):
        if self.position >= len(self.tokens):
            raise VerifyError(f"expression {self.text!r}: ends early")
        kind, value = self.tokens[self.position]
        self.position += 1
        if kind in ("name", "constant"):
            return (kind, value)
        if value == "(":
            tree = self._or()
            if not self._peek(")"):
                raise VerifyError(f"expression {self.text!r}: missing )")
            self.position += 1
            return tree
        raise VerifyError(f"expression {self.text!r}: unexpected {value!r}")

    @classmethod
    def names(cls, tree):
        if tree[0] == "name":
            return {tree[1]}
        if tree[0] == "constant":
            return set()
        return set().union(*(cls.names(branch) for branch in tree[1:]))

    def evaluate(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, tree, values):
        kind = tree[0]
        if kind == "name":
            return values[tree[1]]
        if kind == "constant":
            return tree[1]
        if kind == "!":
            return not self._evaluate(tree[1], values)
        left, right = self._evaluate(tree[1], values), self._evaluate(tree[2], values)
        if kind == "&":
            return left and right
        if kind == "|":
            return left or right
        return left != right


# Gate tables

@dataclass(frozen=True)
class GateEntry:
    device:     str
    gate:       Expression
    source:     Expression
    gate_net:   str
    source_net: str


@dataclass(frozen=True)
class GateTable:
    cell:    str
    inputs:  list
    devices: dict
    path:    Path


def load_gates(cell, folder=GATES):
    path = Path(folder) / f"{cell}.toml"
    data = read_toml(path, "gate table")
    if data.get("cell") != cell:
        raise VerifyError(f"{path}: cell is {data.get('cell')!r}, not {cell}")
    inputs = data.get("inputs")
    if not isinstance(inputs, list) or not all(isinstance(pin, str) for pin in inputs):
        raise VerifyError(f"{path}: inputs must be a list of pin names")
    if not isinstance(data.get("device"), dict) or not data["device"]:
        raise VerifyError(f"{path}: no [device] table")

    devices = {}
    for device, entry in data["device"].items():
        missing = [key for key in ("gate", "source", "gate_net", "source_net") if key not in entry]
        if missing:
            raise VerifyError(f"{path}: device {device} has no {', '.join(missing)}")
        try:
            devices[device] = GateEntry(device, Expression(entry["gate"], inputs),
                                        Expression(entry["source"], inputs),
                                        entry["gate_net"], entry["source_net"])
        except VerifyError as error:
            raise VerifyError(f"{path}: device {device}: {error}") from None
    return GateTable(cell, list(inputs), devices, path)


# Mission profile

@dataclass(frozen=True)
class Mission:
    name:          str
    years:         float
    temperature_c: float
    supply_v:      float
    probability:   dict

    def low(self, cell, pin):
        for key in (f"{cell}/{pin}", pin, "default"):
            if key in self.probability:
                return self.probability[key]
        raise VerifyError(f"profile {self.name} gives no probability for {cell}/{pin} and no default")


def number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{path}: {name} is {value!r}, not a finite number")
    return float(value)


def load_mission(kit, corner, folder=PROFILES):
    if not corner.aged:
        raise VerifyError(f"corner {corner.name} of kit {kit.name} is not aged")
    path = Path(folder) / f"{corner.profile}.toml"
    data = read_toml(path, "profile")

    for key in ("years", "temperature", "supply", "probability"):
        if key not in data:
            raise VerifyError(f"{path}: no {key}")
    if data["supply"] == "nominal":
        supply_v = kit.nominal_supply_v
    else:
        supply_v = number(path, "supply", data["supply"])
    if not supply_v > 0.0:
        raise VerifyError(f"{path}: stress supply {supply_v:g} V is not positive")

    probability = {}
    for key, value in data["probability"].items():
        share = number(path, f"probability.{key}", value)
        if not 0.0 <= share <= 1.0:
            raise VerifyError(f"{path}: probability.{key} is {share:g}, outside 0 to 1")
        probability[key] = share
    return Mission(path.stem, number(path, "years", data["years"]),
                   number(path, "temperature", data["temperature"]), supply_v, probability)


# Stress probability

def stress_probability(entry, inputs, lows):
    """Summed probability of the input vectors with the gate at 0 and the source at 1."""
    total = 0.0
    for levels in itertools.product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, levels))
        if entry.gate.evaluate(values) or not entry.source.evaluate(values):
            continue
        share = 1.0
        for pin, level in values.items():
            share *= (1.0 - lows[pin]) if level else lows[pin]
        total += share
    return total


# Threshold shift

PARAMETER_KEYS = {
    "field":     ["break_mv_cm"],
    "reference": ["shift_v", "years", "temperature_c", "field_mv_cm"],
    "range":     ["max_years", "min_kelvin", "max_kelvin", "max_field_mv_cm", "max_shift_v"],
}


def load_parameters(path=PARAMETER_FILE):
    parameters = read_toml(path, "parameter file")
    for section, keys in PARAMETER_KEYS.items():
        for key in keys:
            number(path, f"{section}.{key}", parameters.get(section, {}).get(key))
    for term in parameters.get("term", []):
        for key in ("gamma_cm_mv", "ea_ev", "n"):
            number(path, f"term {term.get('name')} {key}", term.get(key))
    for defect in parameters.get("duty", {}).get("class", []):
        for key in ("ratio", "weight"):
            number(path, f"duty class {defect.get('name')} {key}", defect.get(key))
    if not parameters.get("term") or not parameters.get("duty", {}).get("class"):
        raise VerifyError(f"{path}: needs at least one [[term]] and one [[duty.class]]")
    return parameters


def term_factor(term, field_mv_cm, years, kelvin, parameters):
    reference = parameters["reference"]
    reference_k = reference["temperature_c"] + ZERO_C_K
    power = (years / reference["years"]) ** term["n"]
    field = math.exp(term["gamma_cm_mv"] * (field_mv_cm - parameters["field"]["break_mv_cm"]))
    activation = math.exp(-term["ea_ev"] / BOLTZMANN_EV_K * (1.0 / kelvin - 1.0 / reference_k))
    return power * field * activation


def dc_shift_v(field_mv_cm, years, temperature_c, parameters):
    reference = parameters["reference"]
    at_reference = sum(term_factor(term, reference["field_mv_cm"], reference["years"],
                                   reference["temperature_c"] + ZERO_C_K, parameters)
                       for term in parameters["term"])
    scale_v = reference["shift_v"] / at_reference
    kelvin = temperature_c + ZERO_C_K
    return sum(scale_v * term_factor(term, field_mv_cm, years, kelvin, parameters)
               for term in parameters["term"])


def duty_factor(probability, classes):
    total = 0.0
    for defect in classes:
        stressed = probability * defect["ratio"]
        total += defect["weight"] * stressed / (stressed + 1.0 - probability)
    return total


def device_shift_v(device, probability, vgs_v, tox_nm, years, temperature_c, parameters):
    limits = parameters["range"]
    kelvin = temperature_c + ZERO_C_K
    if not 0.0 <= probability <= 1.0:
        raise VerifyError(f"{device}: stress probability {probability:g} is outside 0 to 1")
    if not 0.0 < years <= limits["max_years"]:
        raise VerifyError(f"{device}: stress time {years:g} years is outside 0 to {limits['max_years']:g}")
    if not limits["min_kelvin"] <= kelvin <= limits["max_kelvin"]:
        raise VerifyError(f"{device}: temperature {kelvin:g} K is outside "
                          f"{limits['min_kelvin']:g} to {limits['max_kelvin']:g} K")
    if probability == 0.0:
        return 0.0

    field_mv_cm = abs(vgs_v) / tox_nm * 10.0
    if not 0.0 <= field_mv_cm <= limits["max_field_mv_cm"]:
        raise VerifyError(f"{device}: oxide field {field_mv_cm:g} MV/cm is outside "
                          f"0 to {limits['max_field_mv_cm']:g} MV/cm")
    shift_v = dc_shift_v(field_mv_cm, years, temperature_c, parameters) \
        * duty_factor(probability, parameters["duty"]["class"])
    if shift_v > limits["max_shift_v"]:
        raise VerifyError(f"{device}: threshold shift {shift_v:g} V exceeds {limits['max_shift_v']:g} V")
    return shift_v


def table_shifts(kit, table, mission, parameters):
    lows = {pin: mission.low(table.cell, pin) for pin in table.inputs}
    shifts = {}
    for device, entry in table.devices.items():
        probability = stress_probability(entry, table.inputs, lows)
        shifts[device] = device_shift_v(f"{table.cell} {device}", probability, mission.supply_v, kit.tox_nm,
                                        mission.years, mission.temperature_c, parameters)
    return shifts


def reference_shifts(kit, corner, cell, gates=GATES, profiles=PROFILES, parameters=None):
    """Reference threshold shift in volts of every PMOS in the cell's gate table."""
    return table_shifts(kit, load_gates(cell, gates), load_mission(kit, corner, profiles),
                        parameters or load_parameters())


# Netlist paths

def input_netlist(kit, corner, cell):
    if not corner.aged:
        raise VerifyError(f"corner {corner.name} of kit {kit.name} is not aged")
    return kit.netlist_path(kit.corner(corner.fresh), cell)


def output_netlist(kit, corner, cell):
    return kit.netlist_path(corner, cell)


# Aged copy

def net(node):
    return node.split(".")[0]


def age_text(text, cell, pmos, table, shifts, origin):
    lines = text.splitlines()
    header = re.compile(rf"\.subckt\s+{re.escape(cell)}(\s|$)", re.I)
    start = next((number for number, line in enumerate(lines) if header.match(line)), None)
    if start is None:
        raise VerifyError(f"{origin} has no subcircuit {cell}")
    end = next((number for number in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[number], re.I)), None)
    if end is None:
        raise VerifyError(f"{origin}: subcircuit {cell} has no .ends")
    if any(word.lower().startswith("vage_") or word.endswith("__g")
           for line in lines[start:end] for word in line.split()):
        raise VerifyError(f"{origin} already holds aging sources")

    # Fold continuation lines into their device line
    body = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and body:
            body[-1] = body[-1] + " " + line[1:].strip()
        else:
            body.append(line)

    pmos = {model.lower() for model in pmos}
    sources = []
    seen = set()
    for number, line in enumerate(body):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = [word for word in words[1:] if "=" not in word][-1:]
        if not model or model[0].lower() not in pmos:
            continue
        device = words[0]
        if len(words) < 6:
            raise VerifyError(f"{origin}: PMOS {device} has too few terminals")
        if device in seen:
            raise VerifyError(f"{origin}: PMOS {device} appears twice")
        seen.add(device)
        if device not in table.devices:
            raise VerifyError(f"{origin}: PMOS {device} is not in the gate table {table.path}")

        entry = table.devices[device]
        drain, gate, source = words[1:4]
        if net(gate) != entry.gate_net:
            raise VerifyError(f"{origin}: {device} gate is on {gate}, the gate table says {entry.gate_net}")
        if entry.source_net not in (net(drain), net(source)):
            raise VerifyError(f"{origin}: {device} sits between {drain} and {source}, "
                              f"the gate table puts its source on {entry.source_net}")
        words[2] = f"{device}__g"
        body[number] = " ".join(words)
        sources.append(f"Vage_{device} {device}__g {gate} DC {shifts[device]:.9g}")

    extra = sorted(set(table.devices) - seen)
    if extra:
        raise VerifyError(f"{origin} has no PMOS {', '.join(extra)} of the gate table {table.path}")
    return "\n".join(lines[:start + 1] + body + sources + lines[end:]) + "\n"


def write_reference(kit, corner, cell, fresh=None, out=None, gates=GATES, profiles=PROFILES,
                    parameters=None):
    """Write the reference aged copy of the characterised fresh netlist and return its shifts."""
    fresh = Path(fresh) if fresh is not None else input_netlist(kit, corner, cell)
    out = Path(out) if out is not None else output_netlist(kit, corner, cell)
    table = load_gates(cell, gates)
    shifts = table_shifts(kit, table, load_mission(kit, corner, profiles), parameters or load_parameters())
    try:
        text = fresh.read_text()
    except OSError as error:
        raise VerifyError(f"cannot read fresh netlist {fresh} ({error.strerror})") from None

    aged = age_text(text, cell, kit.pmos, table, shifts, fresh)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell} aged by the reference writer (jiage/verify/reference.py) "
                   f"at {corner.name} from {fresh}\n" + aged)
    return shifts


# Command line

def selected(kit_names, cells, corners=None):
    """Each aged corner and cell to write, and each cell that the pending list keeps out of an aged corner."""
    try:
        found, skipped = leftout.selection(kit_names, cells, corners)
    except KitError as error:
        raise VerifyError(str(error)) from None
    return [(kit, corner, cell) for kit, corner, chosen in found for cell in chosen], skipped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.verify.reference",
                                     description="Write the reference aged netlists.")
    parser.add_argument("--kit", nargs="+", metavar="NAME", help="kits to write, every kit when left out")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to write, the built cells when left out; a cell is written where the build "
                             "ages it")
    parser.add_argument("--corners", nargs="+", metavar="CORNER",
                        help="aged corners to write, every aged corner when left out")
    arguments = parser.parse_args(argv)

    try:
        jobs, skipped = selected(arguments.kit, arguments.cells, arguments.corners)
        for kit, corner, cell, leaving in skipped:
            print(f"{kit.name} {corner.name} {cell} not written, the pending list leaves it out ({leaving.source})")
        if not jobs:
            raise VerifyError("no aged corner and cell to write")
        for kit, corner, cell in jobs:
            shifts = write_reference(kit, corner, cell)
            values_mv = [shift * 1e3 for shift in shifts.values()]
            print(f"{kit.name:<16} {corner.name:<24} {cell:<28} {len(shifts):>3} PMOS "
                  f"{min(values_mv):8.3f} to {max(values_mv):8.3f} mV  {output_netlist(kit, corner, cell)}")
    except (VerifyError, KitError, leftout.LeftOutError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
