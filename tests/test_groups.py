# ----------------------------------------------------------------------
#  test_groups.py   timing groups compared across a kit's corners
# ----------------------------------------------------------------------

import pytest

from jiage import liberty
from jiage.kit import load_kit
from jiage.verify import groups
from test_liberty import arc, measured

KIT = "sg13g2_stdcell"


def write_corner(kit, name, arcs):
    path = kit.liberty_out(kit.corner(name))
    liberty.write(kit, kit.corner(name), [measured(arcs)], path, "test corner")
    return path


def state_arcs(sense="negative_unate"):
    arcs = [arc("A", {"S": 1}), arc("A", {"S": 0}, sense), arc("S")]
    arcs[0]["default_timing"] = True
    return arcs


def test_equal_groups_at_every_corner_pass(build_folder, capsys):
    kit = load_kit(KIT)
    for name in ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_125C_eol10y"):
        write_corner(kit, name, state_arcs())
    assert groups.main(["--kit", KIT]) == 0
    out = capsys.readouterr().out
    assert "3 corners, 9 timing groups, 0 missing" in out and out.strip().endswith(groups.PASS)


def test_corner_lacking_a_group_fails(build_folder, capsys):
    """The aged corner writes A>Y [!S] with another sense, so it lacks the fresh corners' group and they lack its."""
    kit = load_kit(KIT)
    write_corner(kit, "typ_1p20V_25C", state_arcs())
    write_corner(kit, "slow_1p08V_125C", state_arcs())
    write_corner(kit, "slow_1p08V_125C_eol10y", state_arcs("positive_unate"))
    assert groups.main(["--kit", KIT]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == groups.FAIL
    assert any("mux at slow_1p08V_125C_eol10y lacks A>Y combinational negative_unate when !S" in line
               for line in lines)
    assert any("mux at typ_1p20V_25C lacks A>Y combinational positive_unate when !S" in line for line in lines)


def test_compare_names_the_corner_in_either_order():
    full = {"mux": {("Y", "A", "combinational", "negative_unate", "S", "S==1'b1"),
                    ("Y", "A", "combinational", "negative_unate", "!S", "S==1'b0")}}
    short = {"mux": {("Y", "A", "combinational", "negative_unate", "S", "S==1'b1")}}
    for libraries in ({"fresh": full, "aged": short}, {"aged": short, "fresh": full}):
        misses = groups.compare(libraries)
        assert len(misses) == 1 and misses[0].startswith("mux at aged lacks A>Y")


def test_cell_left_out_of_a_corner_is_not_a_miss():
    found = {"mux": {("Y", "A", "combinational", "negative_unate", "S", "S==1'b1")}}
    assert groups.compare({"fresh": found, "aged": {}}) == []


def test_missing_and_garbled_libraries_fail(build_folder, capsys, tmp_path):
    assert groups.main(["--kit", KIT]) == 1
    assert "no written Liberty" in capsys.readouterr().out
    kit = load_kit(KIT)
    path = kit.liberty_out(kit.corner("typ_1p20V_25C"))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("library (broken) { cell (mux) { pin (Y) {")
    assert groups.main(["--kit", KIT]) == 1
    assert "cannot parse" in capsys.readouterr().out
    with pytest.raises(groups.GroupError, match="cannot read"):
        groups.cell_groups(tmp_path / "nothing.lib")
