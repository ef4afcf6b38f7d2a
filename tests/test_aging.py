# ----------------------------------------------------------------------
#  test_aging.py   NBTI shift against hand calculations
# ----------------------------------------------------------------------

import math

import pytest

from jiage.aging import (AgingError, dc_shift_v, duty_factor, load_parameters,
                         threshold_shift)

PARAMETERS = load_parameters()
CLASSES    = PARAMETERS["duty"]["class"]
TOX_NM     = 2.0


# Hand calculation

@pytest.mark.parametrize("field_mv_cm", [6.0, 6.8])
@pytest.mark.parametrize("temperature_c", [25.0, 105.0])
@pytest.mark.parametrize("years", [3.0, 10.0])
def test_shift_by_hand(field_mv_cm, temperature_c, years):
    k = 8.617333e-5
    t_ref_k = 398.15
    e_break = 6.5
    terms = [(0.15, 0.11, 0.10), (4.0, 0.04, 0.16)]

    at_reference = sum(math.exp(gamma * (5.0 - e_break)) for gamma, _, _ in terms)
    a_v = 0.030 / at_reference

    t_k = 273.15 + temperature_c
    expected_v = sum(a_v * (years / 10.0) ** n
                     * math.exp(gamma * (field_mv_cm - e_break))
                     * math.exp(-(ea / k) * (1 / t_k - 1 / t_ref_k))
                     for gamma, ea, n in terms)

    vgs_v = -field_mv_cm * 1e6 * TOX_NM * 1e-7
    shift = threshold_shift("MP1", 1.0, vgs_v, TOX_NM, years, temperature_c, PARAMETERS)
    assert shift.field_mv_cm == pytest.approx(field_mv_cm, rel=1e-12)
    assert shift.dvth_v == pytest.approx(expected_v, rel=1e-9)
    assert sum(shift.dc_terms_v.values()) == pytest.approx(expected_v, rel=1e-9)


def test_reference_point():
    assert dc_shift_v(5.0, 10.0, 125.0, PARAMETERS).total_v == pytest.approx(0.030, rel=1e-12)


# The shift rises by about 2 % per 0.01 MV/cm at the break, so the two
# sides sit 1e-7 MV/cm apart to stay inside a 1e-6 relative band.
def test_continuous_at_break():
    below = dc_shift_v(6.5 - 1e-7, 10.0, 105.0, PARAMETERS).total_v
    above = dc_shift_v(6.5 + 1e-7, 10.0, 105.0, PARAMETERS).total_v
    assert above == pytest.approx(below, rel=1e-6)


# Duty factor

def test_duty_factor_ends_and_middle():
    assert duty_factor(0.0, CLASSES) == 0.0
    assert duty_factor(1.0, CLASSES) == 1.0
    assert duty_factor(0.5, CLASSES) == pytest.approx(0.50, abs=1e-3)


def test_duty_factor_unequal():
    low, high = duty_factor(0.1, CLASSES), duty_factor(0.9, CLASSES)
    assert low < 0.5 < high
    assert low == pytest.approx(0.34, abs=0.01)
    assert high == pytest.approx(0.66, abs=0.01)


# The shipped classes are symmetric (ratios 100, 1 and 0.01 at equal weights), so an occupancy written with the
# ratio inverted gives the same factor at every p. Two classes of unequal ratio and weight tell them apart.
UNBALANCED = [{"ratio": 10.0, "weight": 0.7}, {"ratio": 1.0, "weight": 0.3}]


@pytest.mark.parametrize("probability, expected", [
    (0.3, 0.7 * 3.0 / 3.7 + 0.3 * 0.3),
    (0.9, 0.7 * 9.0 / 9.1 + 0.3 * 0.9),
])
def test_duty_factor_unbalanced_classes_by_hand(probability, expected):
    """occ = p R / (p R + 1 - p): at p = 0.3 the slow class holds 3 / 3.7 and the even one 0.3, so the factor is
    0.6576; with R inverted it would be 0.7 * 0.3 / 7.3 + 0.09 = 0.1188."""
    assert duty_factor(probability, UNBALANCED) == pytest.approx(expected, rel=1e-12)


def test_duty_factor_unbalanced_classes_tell_the_inverted_ratio_apart():
    inverted = [{"ratio": 1.0 / defect["ratio"], "weight": defect["weight"]} for defect in UNBALANCED]
    assert duty_factor(0.3, UNBALANCED) == pytest.approx(0.657568, abs=1e-6)
    assert duty_factor(0.3, inverted) == pytest.approx(0.118767, abs=1e-6)
    assert duty_factor(0.3, CLASSES) == pytest.approx(duty_factor(0.3, [
        {"ratio": 1.0 / defect["ratio"], "weight": defect["weight"]} for defect in CLASSES]), rel=1e-12)


# Unstressed and DC devices

def test_unstressed_device():
    shift = threshold_shift("MP1", 0.0, math.nan, TOX_NM, 10.0, 105.0, PARAMETERS)
    assert shift.dvth_v == 0.0
    assert shift.field_mv_cm is None


def test_dc_device():
    shift = threshold_shift("MP1", 1.0, -1.2, TOX_NM, 10.0, 105.0, PARAMETERS)
    assert shift.duty == 1.0
    assert shift.dvth_v == shift.dc_v == dc_shift_v(6.0, 10.0, 105.0, PARAMETERS).total_v


# Range of use

@pytest.mark.parametrize("vgs_v, years, temperature_c, text", [
    (-1.402, 10.0,  105.0,  "7.01 MV/cm"),
    (-1.2,   30.5,  105.0,  "30.5 years"),
    (-1.2,   10.0,  150.0,  "423.15 K"),
    (-1.2,   10.0,  -41.0,  "232.15 K"),
    (-1.4,   30.0,  149.0,  " V exceeds 0.3 V"),
])
def test_out_of_range(vgs_v, years, temperature_c, text):
    with pytest.raises(AgingError) as error:
        threshold_shift("MP7", 1.0, vgs_v, TOX_NM, years, temperature_c, PARAMETERS)
    assert "MP7" in str(error.value)
    assert text in str(error.value)


def test_probability_outside_unit_range():
    with pytest.raises(AgingError, match="MP1"):
        threshold_shift("MP1", 1.2, -1.2, TOX_NM, 10.0, 105.0, PARAMETERS)
