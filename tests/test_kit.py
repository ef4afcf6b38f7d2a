# ----------------------------------------------------------------------
#  test_kit.py   kit descriptions and shipped views
# ----------------------------------------------------------------------

import pytest

from jiage.kit import KitError, all_kits, lef_area_um2, load_kit


def test_unknown_kit():
    with pytest.raises(KitError, match="no kit named nokit"):
        load_kit("nokit")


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


def test_missing_cell_in_lef(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO other\n  SIZE 1.0 BY 2.0 ;\nEND other\n")
    assert lef_area_um2(path, "other") == pytest.approx(2.0)
    with pytest.raises(KitError, match="no MACRO"):
        lef_area_um2(path, "inv")
