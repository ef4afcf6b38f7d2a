# ----------------------------------------------------------------------
#  test_profile.py   mission profile loading and lookup
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from jiage.profile import ProfileError, load_profile

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "profiles"

PINS_BY_CELL = {
    "sky130_fd_sc_hd__clkinv_8": ["A"],
    "sky130_fd_sc_hd__mux2i_2":  ["A0", "A1", "S"],
    "sky130_fd_sc_hd__mux2_1":   ["A0", "A1", "S"],
    "sky130_fd_sc_hd__ebufn_2":  ["A", "TE_B"],
}


# Shipped profile

def test_eol10y():
    profile = load_profile(ROOT / "profiles" / "eol10y.toml", PINS_BY_CELL)
    assert profile.name == "eol10y"
    assert (profile.years, profile.temperature_c, profile.supply) == (10.0, 105.0, None)
    assert profile.stress_supply_v(1.80) == 1.80
    assert profile.bus_low == 0.5
    assert profile.probability("sky130_fd_sc_hd__mux2i_2", "S") == 0.9
    assert profile.probability("sky130_fd_sc_hd__ebufn_2", "TE_B") == 0.9
    assert profile.probability("sky130_fd_sc_hd__clkinv_8", "A") == 0.5


# Lookup order

def test_cell_pin_over_pin_over_default():
    profile = load_profile(CASES / "overrides.toml", PINS_BY_CELL)
    assert profile.probability("sky130_fd_sc_hd__mux2i_2", "S") == 0.2
    assert profile.probability("sky130_fd_sc_hd__mux2_1", "S") == 0.9
    assert profile.probability("sky130_fd_sc_hd__mux2_1", "A0") == 0.5
    assert profile.stress_supply_v(1.80) == 1.5


# Bus state

def test_bus_low_required_with_three_state():
    with pytest.raises(ProfileError, match="bus_low"):
        load_profile(CASES / "no_bus_low.toml", PINS_BY_CELL)

    without_enable = {cell: pins for cell, pins in PINS_BY_CELL.items() if "TE_B" not in pins}
    assert load_profile(CASES / "no_bus_low.toml", without_enable).bus_low == 0.5


# Rejected files

@pytest.mark.parametrize("file_name, text", [
    ("garbled.toml",      "not valid TOML"),
    ("p_above.toml",      "1.01"),
    ("p_below.toml",      "-0.01"),
    ("unknown_pin.toml",  "SCE"),
    ("unknown_cell.toml", "sky130_fd_sc_hd__mux4_1"),
    ("missing.toml",      "cannot read"),
])
def test_rejected(file_name, text):
    with pytest.raises(ProfileError) as error:
        load_profile(CASES / file_name, PINS_BY_CELL)
    assert file_name in str(error.value)
    assert text in str(error.value)
