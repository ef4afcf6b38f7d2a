# ----------------------------------------------------------------------
#  test_cli.py   a failed run writes no Liberty
# ----------------------------------------------------------------------

import pytest

from jiage import characterise, cli, spice, stress
from jiage.kit import load_kit


@pytest.fixture
def stale_liberty(build_folder):
    kit = load_kit("sg13g2_stdcell")
    paths = [kit.liberty_out(corner) for corner in kit.corners]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library (stale) { }\n")
    return paths


def failing(message):
    def raise_error(*arguments, **keywords):
        raise spice.SpiceError(message)
    return raise_error


def test_failed_run_leaves_no_liberty(stale_liberty, monkeypatch, capsys):
    monkeypatch.setattr(stress, "stress", failing("deck sg13g2_inv_8 stress failed with exit code 1"))
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "sg13g2_stdcell"]) == 1
    assert "deck sg13g2_inv_8 stress failed" in capsys.readouterr().err
    assert not any(path.exists() for path in stale_liberty)


def test_failed_measure_leaves_no_liberty(stale_liberty, monkeypatch, capsys):
    monkeypatch.setattr(stress, "stress", lambda *arguments: {})
    monkeypatch.setattr(cli.netlist, "write_aged", lambda *arguments, **keywords: None)
    monkeypatch.setattr(characterise, "characterise", failing("deck sg13g2_inv_8 A probe: measure dp0a failed"))
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "sg13g2_stdcell"]) == 1
    assert "measure dp0a failed" in capsys.readouterr().err
    assert not any(path.exists() for path in stale_liberty)


def test_unknown_kit(capsys):
    assert cli.main(["run", "profiles/eol10y.toml", "--kit", "nokit"]) == 1
    assert "no kit named nokit" in capsys.readouterr().err


def test_garbled_profile(tmp_path, capsys):
    profile = tmp_path / "broken.toml"
    profile.write_text("years = = 3\n")
    assert cli.main(["run", str(profile), "--kit", "sg13g2_stdcell"]) == 1
    assert "broken.toml" in capsys.readouterr().err


def test_aged_alone_takes_twin_grid(build_folder):
    """An aged corner rebuilt alone is simulated beside its fresh twin, on the grids the twin was written with."""
    kit = load_kit("sg13g2_stdcell")
    aged, twin = kit.corner("slow_1p08V_125C_eol10y"), kit.corner("slow_1p08V_125C")
    with pytest.raises(cli.KitError, match="needs its fresh twin slow_1p08V_125C built first"):
        cli.groups_for(kit, ["sg13g2_inv_8"], [aged])
    record = kit.tables_out(twin, "sg13g2_inv_8")
    record.parent.mkdir(parents=True)
    record.write_text('{"slews_s": [1e-11, 2e-11, 4e-11], "loads_f": [1e-15, 3e-15]}')
    with pytest.raises(cli.KitError, match="holds no grid per pin and output edge"):
        cli.groups_for(kit, ["sg13g2_inv_8"], [aged])
    record.write_text('{"grids": {"A": {"rise": {"slews_s": [1e-11, 2e-11, 4e-11], "loads_f": [1e-15, 3e-15]}, '
                      '"fall": {"slews_s": [1e-11, 4e-11], "loads_f": [1e-15, 3e-15]}}}}')
    group, = cli.groups_for(kit, ["sg13g2_inv_8"], [aged])
    assert [member.corner.name for member in group.members] == [twin.name, aged.name]
    grid = group.grids[("A", "rise")]
    assert (grid.slews, grid.loads, grid.refined) == ([1e-11, 2e-11, 4e-11], [1e-15, 3e-15], True)
    assert group.grids[("A", "fall")].slews == [1e-11, 4e-11]


def test_twins_built_together_are_refined(build_folder):
    kit = load_kit("sg13g2_stdcell")
    groups = cli.groups_for(kit, ["sg13g2_inv_8"], kit.corners)
    assert [[member.corner.name for member in group.members] for group in groups] == \
        [["typ_1p20V_25C"], ["slow_1p08V_125C", "slow_1p08V_125C_eol10y"]]
    assert not any(grid.refined for group in groups for grid in group.grids.values())
