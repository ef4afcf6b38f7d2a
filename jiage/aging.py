# ----------------------------------------------------------------------
#  aging.py   NBTI threshold shift of one PMOS
# ----------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN_EV     = 8.617333e-5
CELSIUS_OFFSET_K = 273.15
PARAMETER_FILE   = Path(__file__).with_name("parameters") / "nbti.toml"


class AgingError(ValueError):
    pass


@dataclass(frozen=True)
class DcShift:
    total_v: float
    terms_v: dict


@dataclass(frozen=True)
class Shift:
    device:      str
    probability: float
    vgs_v:       float
    field_mv_cm: float | None
    dc_v:        float
    duty:        float
    dvth_v:      float
    dc_terms_v:  dict


# Parameter file

def load_parameters(path=None):
    path = Path(path) if path is not None else PARAMETER_FILE
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# DC shift

def kelvin(temperature_c):
    return CELSIUS_OFFSET_K + temperature_c


def _term_factor(term, field_mv_cm, years, temperature_k, parameters):
    reference = parameters["reference"]
    break_mv_cm = parameters["field"]["break_mv_cm"]
    reference_k = kelvin(reference["temperature_c"])

    time_factor = (years / reference["years"]) ** term["n"]
    field_factor = math.exp(term["gamma_cm_mv"] * (field_mv_cm - break_mv_cm))
    arrhenius = math.exp(-(term["ea_ev"] / BOLTZMANN_EV)
                         * (1.0 / temperature_k - 1.0 / reference_k))
    return time_factor * field_factor * arrhenius


def prefactor_v(parameters):
    reference = parameters["reference"]
    reference_k = kelvin(reference["temperature_c"])
    total = sum(_term_factor(term, reference["field_mv_cm"], reference["years"],
                             reference_k, parameters)
                for term in parameters["term"])
    return reference["shift_v"] / total


def dc_shift_v(field_mv_cm, years, temperature_c, parameters):
    prefactor = prefactor_v(parameters)
    temperature_k = kelvin(temperature_c)
    terms_v = {term["name"]: prefactor * _term_factor(term, field_mv_cm, years,
                                                      temperature_k, parameters)
               for term in parameters["term"]}
    return DcShift(total_v=sum(terms_v.values()), terms_v=terms_v)


# Duty-cycle factor

def duty_factor(probability, classes):
    factor = 0.0
    for defect in classes:
        ratio = defect["ratio"]
        occupancy = probability * ratio / (probability * ratio + (1.0 - probability))
        factor += defect["weight"] * occupancy
    return factor


# Range checks

def _check_conditions(device, years, temperature_c, limits):
    if not 0.0 < years <= limits["max_years"]:
        raise AgingError(f"{device}: stress time {years:g} years is outside "
                         f"0 to {limits['max_years']:g} years")

    temperature_k = kelvin(temperature_c)
    if not limits["min_kelvin"] <= temperature_k <= limits["max_kelvin"]:
        raise AgingError(f"{device}: temperature {temperature_k:g} K "
                         f"({temperature_c:g} C) is outside "
                         f"{limits['min_kelvin']:g} to {limits['max_kelvin']:g} K")


def oxide_field_mv_cm(device, vgs_v, tox_nm):
    if not tox_nm > 0.0:
        raise AgingError(f"{device}: oxide thickness {tox_nm} nm is not positive")
    if math.isnan(vgs_v):
        raise AgingError(f"{device}: stressed device has no gate-source "
                         f"voltage (vgs {vgs_v} V)")
    return abs(vgs_v) * 10.0 / tox_nm


def _checked_field(device, vgs_v, tox_nm, limits):
    field_mv_cm = oxide_field_mv_cm(device, vgs_v, tox_nm)
    if field_mv_cm > limits["max_field_mv_cm"]:
        raise AgingError(f"{device}: oxide field {field_mv_cm:g} MV/cm "
                         f"(vgs {vgs_v:g} V, tox {tox_nm:g} nm) is outside "
                         f"0 to {limits['max_field_mv_cm']:g} MV/cm")
    return field_mv_cm


def check_mission(name, years, temperature_c, supply_v, tox_nm, parameters):
    """The model's range at a profile's conditions, before any deck runs. Every static cell holds a PMOS whose
    gate sits at ground and source at the supply, so the field is checked at the whole stress supply."""
    limits = parameters["range"]
    _check_conditions(name, years, temperature_c, limits)
    _checked_field(name, -supply_v, tox_nm, limits)


# Threshold shift of one device

def threshold_shift(device, probability, vgs_v, tox_nm, years, temperature_c,
                    parameters):
    limits = parameters["range"]

    if not 0.0 <= probability <= 1.0:
        raise AgingError(f"{device}: stress probability {probability} is "
                         f"outside 0 to 1")
    _check_conditions(device, years, temperature_c, limits)

    # Return before the field is formed, because a device that is never
    # stressed has no stressed vector to average and its vgs arrives as NaN.
    if probability == 0.0:
        return Shift(device=device, probability=probability, vgs_v=vgs_v,
                     field_mv_cm=None, dc_v=0.0, duty=0.0, dvth_v=0.0,
                     dc_terms_v={term["name"]: 0.0 for term in parameters["term"]})

    field_mv_cm = _checked_field(device, vgs_v, tox_nm, limits)

    dc = dc_shift_v(field_mv_cm, years, temperature_c, parameters)
    duty = duty_factor(probability, parameters["duty"]["class"])
    dvth_v = dc.total_v * duty
    if dvth_v > limits["max_shift_v"]:
        raise AgingError(f"{device}: threshold shift {dvth_v:g} V exceeds "
                         f"{limits['max_shift_v']:g} V")

    return Shift(device=device, probability=probability, vgs_v=vgs_v,
                 field_mv_cm=field_mv_cm, dc_v=dc.total_v, duty=duty,
                 dvth_v=dvth_v, dc_terms_v=dc.terms_v)
