# ----------------------------------------------------------------------
#  conftest.py   shared fixtures
# ----------------------------------------------------------------------

import pytest


class PlainKit:
    """A kit stand-in with no device models, for decks of resistors and sources."""

    name = "plain"
    data = {"version": "plain"}

    def spiceinit(self):
        return ""

    def environment(self):
        return {"OMP_NUM_THREADS": "1"}


@pytest.fixture
def plain_kit():
    return PlainKit()


@pytest.fixture
def build_folder(tmp_path, monkeypatch):
    """Point every build path at a fresh folder."""
    from jiage import cli, datasheet, kit, models, spice
    for module in (cli, datasheet, kit, models, spice):
        monkeypatch.setattr(module, "BUILD", tmp_path / "build")
    return tmp_path / "build"


INVERTERS = ("sg13g2_inv_8", "sky130_fd_sc_hd__clkinv_8")


@pytest.fixture
def inverters_built(monkeypatch):
    """The shipped kits with the two inverters alone built, for tests whose cases and expected lines are written
    around them."""
    from jiage.kit import Kit
    monkeypatch.setattr(Kit, "built", property(lambda kit: [cell for cell in kit.data["built"] if cell in INVERTERS]))

