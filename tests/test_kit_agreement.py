# ----------------------------------------------------------------------
#  test_extraction.py   kit median and C-only extraction script
# ----------------------------------------------------------------------

import numpy as np
import pytest

from jiage.netlist import MAGIC_SCRIPT
from jiage.studies import extraction

TABLE = np.array([[1.10, 0.80],
                  [1.30, 1.05]])
KIT   = np.ones((2, 2))

LIBERTY = """library (demo) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (demo_inv) {
    pin (A) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "(!A)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.02, 0.05", "0.03, 0.06") ; }
        cell_fall (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.02, 0.05", "0.03, 0.06") ; }
        rise_transition (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.02, 0.05", "0.03, 0.06") ; }
%s
      }
    }
  }
}
"""
FALL_TRANSITION = ('        fall_transition (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; '
                   'values ("0.02, 0.05", "0.03, 0.06") ; }')


def code_lines(path):
    return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


# Median and sign

def test_median_and_sign_over_the_kit():
    found = extraction.summary([TABLE], [KIT])
    assert found["entries"] == 4
    assert found["median_pct"] == pytest.approx(15.0)
    assert found["signed_median_pct"] == pytest.approx(7.5)
    assert found["simulation"] == "slower"


def test_median_and_sign_with_the_tables_swapped():
    found = extraction.summary([KIT], [TABLE])
    assert found["median_pct"] == pytest.approx(100 * (0.1 / 1.1 + 0.3 / 1.3) / 2)
    assert found["signed_median_pct"] == pytest.approx(-100 * (0.1 / 1.1 + 0.05 / 1.05) / 2)
    assert found["simulation"] == "faster"


def test_median_pools_every_table():
    split = extraction.summary([TABLE[0], TABLE[1]], [KIT[0], KIT[1]])
    assert split["median_pct"] == pytest.approx(extraction.summary([TABLE], [KIT])["median_pct"])


# Kit tables

def test_kit_tables_in_seconds(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(LIBERTY % FALL_TRANSITION)
    entry, = extraction.kit_tables(path, "demo_inv")
    assert (entry["related_pin"], entry["output"], entry["when"]) == ("A", "Y", None)
    assert entry["tables"]["cell_rise"]["values"][1, 1] == pytest.approx(60e-12)
    assert entry["tables"]["cell_rise"]["index_2"][1] == pytest.approx(10e-15)


def test_missing_kit_table_fails(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(LIBERTY % "")
    with pytest.raises(extraction.StudyError, match="fall_transition"):
        extraction.kit_tables(path, "demo_inv")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(LIBERTY % FALL_TRANSITION)
    with pytest.raises(extraction.StudyError, match="no cell"):
        extraction.kit_tables(path, "nokit_inv")


# Magic scripts

def test_c_only_script_lacks_resistance():
    lines = code_lines(extraction.C_ONLY_SCRIPT)
    assert "extract do resistance" not in lines
    assert not any("extresist" in line for line in lines)
    assert "ext2spice cthresh 0" in lines
    assert "extract do resistance" in code_lines(MAGIC_SCRIPT)
