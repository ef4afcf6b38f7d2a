# ----------------------------------------------------------------------
#  profile.py   mission profile of one aged corner
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FIELDS           = {"years", "temperature", "supply", "bus_low", "probability"}
THREE_STATE_PINS = {"TE_B", "TE"}
DEFAULT_BUS_LOW  = 0.5


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    name:          str
    years:         float
    temperature_c: float
    supply:        float | None
    bus_low:       float
    default:       float
    by_pin:        dict = field(default_factory=dict)
    by_cell_pin:   dict = field(default_factory=dict)

    def probability(self, cell, pin):
        key = f"{cell}/{pin}"
        if key in self.by_cell_pin:
            return self.by_cell_pin[key]
        if pin in self.by_pin:
            return self.by_pin[pin]
        return self.default

    def stress_supply_v(self, nominal_v):
        if self.supply is not None:
            return self.supply
        if not nominal_v > 0.0:
            raise ProfileError(f"profile {self.name}: nominal supply "
                               f"{nominal_v} V is not positive")
        return float(nominal_v)


# Field checks

def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProfileError(f"{path}: {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ProfileError(f"{path}: {name} is {value}, not a finite number")
    return float(value)


def _share(path, name, value):
    value = _number(path, name, value)
    if not 0.0 <= value <= 1.0:
        raise ProfileError(f"{path}: {name} is {value:g}, outside 0 to 1")
    return value


def _required(path, table, name, label=None):
    if name not in table:
        raise ProfileError(f"{path}: required field {label or name} is missing")
    return table[name]


def _supply(path, value):
    if value == "nominal":
        return None
    if isinstance(value, str):
        raise ProfileError(f"{path}: supply is {value!r}, "
                           f"neither a voltage nor \"nominal\"")
    volts = _number(path, "supply", value)
    if volts <= 0.0:
        raise ProfileError(f"{path}: supply {volts:g} V is not positive")
    return volts


# Probability table

def _probabilities(path, table, pins_by_cell):
    if not isinstance(table, dict):
        raise ProfileError(f"{path}: probability is not a table")
    default = _share(path, "probability.default",
                     _required(path, table, "default", "probability.default"))

    all_pins = {pin for pins in pins_by_cell.values() for pin in pins}
    by_pin = {}
    by_cell_pin = {}
    for key, value in table.items():
        if key == "default":
            continue
        label = f"probability.\"{key}\""
        share = _share(path, label, value)

        if "/" in key:
            cell, pin = key.split("/", 1)
            if cell not in pins_by_cell:
                raise ProfileError(f"{path}: {label} names cell {cell}, "
                                   f"which is not in the kit")
            if pin not in pins_by_cell[cell]:
                raise ProfileError(f"{path}: {label} names pin {pin}, "
                                   f"which cell {cell} does not have")
            by_cell_pin[key] = share
        else:
            if key not in all_pins:
                raise ProfileError(f"{path}: {label} names pin {key}, "
                                   f"which no cell has")
            by_pin[key] = share

    return default, by_pin, by_cell_pin


# Profile file

def load_profile(path, pins_by_cell):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ProfileError(f"{path}: cannot read profile ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: not valid TOML ({error})") from error

    unknown = sorted(set(data) - FIELDS)
    if unknown:
        raise ProfileError(f"{path}: unknown field {', '.join(unknown)}")

    years = _number(path, "years", _required(path, data, "years"))
    temperature_c = _number(path, "temperature", _required(path, data, "temperature"))
    supply = _supply(path, _required(path, data, "supply"))
    default, by_pin, by_cell_pin = _probabilities(
        path, _required(path, data, "probability", "probability.default"),
        pins_by_cell)

    # A kit with a three-state enable (TE_B or TE) must state bus_low,
    # any other kit falls back to 0.5.
    has_three_state = any(THREE_STATE_PINS & set(pins) for pins in pins_by_cell.values())
    if "bus_low" in data:
        bus_low = _share(path, "bus_low", data["bus_low"])
    elif has_three_state:
        raise ProfileError(f"{path}: required field bus_low is missing "
                           f"(the kit has three-state cells)")
    else:
        bus_low = DEFAULT_BUS_LOW

    return Profile(name=path.stem, years=years, temperature_c=temperature_c,
                   supply=supply, bus_low=bus_low, default=default,
                   by_pin=by_pin, by_cell_pin=by_cell_pin)
