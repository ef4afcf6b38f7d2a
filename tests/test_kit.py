# ----------------------------------------------------------------------
#  test_kit.py   kit descriptions and shipped views
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from jiage.kit import ROOT, KitError, all_kits, lef_area_um2, load_kit


def test_unknown_kit_names_the_kits_there_are():
    with pytest.raises(KitError, match="no kit named nokit .*; the kits are sg13g2_stdcell, sky130_fd_sc_hd$"):
        load_kit("nokit")


@pytest.mark.parametrize("given, expected", [(None, ROOT / "build"), ("elsewhere", "elsewhere")])
def test_build_folder_wherever_the_run_starts(tmp_path, given, expected):
    """A run started outside the repository finds the project's own build, unless JIAGE_BUILD names another."""
    environment = {name: value for name, value in os.environ.items() if name != "JIAGE_BUILD"}
    environment["PYTHONPATH"] = str(ROOT)
    if given:
        environment["JIAGE_BUILD"] = given
    found = subprocess.run([sys.executable, "-c", "from jiage.kit import BUILD; print(BUILD)"], cwd=tmp_path,
                           env=environment, capture_output=True, text=True, check=True).stdout.strip()
    assert found == str(expected)


def test_garbled_kit(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("name = [\n")
    with pytest.raises(KitError, match="broken.toml"):
        load_kit(path)


def test_every_kit_has_typical_and_aged_twins():
    for kit in all_kits():
        assert sum(corner.typical for corner in kit.corners) == 1
        for corner in kit.corners:
            if corner.aged:
                assert not kit.corner(corner.fresh).aged
                assert kit.corner(corner.fresh).supply_v == corner.supply_v


# Aged corners from the aging bases

@pytest.mark.parametrize("name, bases", [("sky130_fd_sc_hd", ["tt_100C_1v80", "ss_100C_1v60"]),
                                         ("sg13g2_stdcell", ["slow_1p08V_125C"])])
def test_aged_corners_from_bases(name, bases):
    kit = load_kit(name)
    aged = kit.for_profile("hot15y")
    fresh = [corner.name for corner in kit.corners if not corner.aged]
    assert [corner.name for corner in aged.corners] == fresh + [f"{base}_hot15y" for base in bases]
    for base in bases:
        corner = aged.corner(f"{base}_hot15y")
        twin = kit.corner(base)
        assert (corner.profile, corner.fresh, corner.header) == ("hot15y", base, base)
        assert (corner.section, corner.supply_v, corner.temperature_c) == (twin.section, twin.supply_v,
                                                                           twin.temperature_c)
    assert [corner.name for corner in kit.corners if corner.aged] == [f"{base}_eol10y" for base in bases]
    assert [corner.name for corner in kit.aging_bases] == bases


@pytest.mark.parametrize("profile", ["15y", "hot-15y", "", "hot 15y"])
def test_profile_name_that_cannot_name_a_corner(profile):
    with pytest.raises(KitError, match="cannot name a corner"):
        load_kit("sg13g2_stdcell").for_profile(profile)


def kit_file(tmp_path, old, new):
    text = (ROOT / "kits" / "sg13g2_stdcell.toml").read_text()
    assert old in text
    path = tmp_path / "kit.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('aging_bases = ["slow_1p08V_125C"]', 'aging_bases = ["slow_1p08V_150C"]',
     "aging base 'slow_1p08V_150C' is not one of its corners"),
    ('aging_bases = ["slow_1p08V_125C"]', 'aging_bases = ["slow_1p08V_125C", "slow_1p08V_125C"]',
     "aging base slow_1p08V_125C is listed twice"),
    ('aging_bases = ["slow_1p08V_125C"]', "", "aging_bases must list"),
    ('aging_bases = ["slow_1p08V_125C"]', "aging_bases = []", "aging_bases must list"),
    ('aging_bases = ["slow_1p08V_125C"]', 'aging_bases = "slow_1p08V_125C"', "aging_bases must list"),
    ('aging_bases = ["slow_1p08V_125C"]', 'aging_base = "slow_1p08V_125C"', "aging_bases must list"),
    ("temperature = 125\n", 'temperature = 125\nprofile     = "eol10y"\n',
     "corner slow_1p08V_125C is listed for a profile"),
    ("supply      = 1.08\n", "", "a corner has no supply"),
])
def test_kit_file_errors(tmp_path, old, new, message):
    with pytest.raises(KitError, match=message):
        load_kit(kit_file(tmp_path, old, new))


def test_missing_cell_in_lef(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO other\n  SIZE 1.0 BY 2.0 ;\nEND other\n")
    assert lef_area_um2(path, "other") == pytest.approx(2.0)
    with pytest.raises(KitError, match="no MACRO"):
        lef_area_um2(path, "inv")
