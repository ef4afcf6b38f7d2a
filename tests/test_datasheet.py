# ----------------------------------------------------------------------
#  test_datasheet.py   kit leakage lookup and signoff's leakage items
# ----------------------------------------------------------------------

import json

import pytest

from jiage import datasheet
from jiage.kit import Pin

OUTPUTS = [Pin("Y", "output", "!A")]


@pytest.mark.parametrize("order", [0, 1])
def test_kit_value_by_state(order):
    """The kits' conditions name the output, which takes its function's value, whichever group comes first."""
    shipped = [("A&!Y", 1e-12), ("!A&Y", 2e-12)]
    if order:
        shipped.reverse()
    assert datasheet.kit_value(shipped, {"A": 1}, OUTPUTS) == 1e-12
    assert datasheet.kit_value(shipped, {"A": 0}, OUTPUTS) == 2e-12


def test_kit_value_needs_one_group():
    with pytest.raises(datasheet.DatasheetError, match="2 of the kit's leakage_power groups"):
        datasheet.kit_value([("A", 1e-12), ("!Y", 2e-12)], {"A": 1}, OUTPUTS)
    with pytest.raises(datasheet.DatasheetError, match="0 of the kit's leakage_power groups"):
        datasheet.kit_value([("!A", 1e-12)], {"A": 1}, OUTPUTS)


def report(folder, name, text, cell="inv"):
    path = folder / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True)
    items = [{"name": f"{cell}/tt/leakage/!A", "status": "pass", "text": text},
             {"name": f"{cell}/tt/leakage/mean", "status": "pass", "text": "the cell's figure is 1 pW"}]
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))


def test_signoff_leakage_read(build_folder):
    report(build_folder, "sky130hd_nbti", "Liberty gives 0.49 pW; all sources in ngspice give 26.36 pW at the "
                                          "configured gmin and 0.4635 pW at 1e-15")
    report(build_folder, "sg13g2_nbti", "Liberty gives 1 nW; all sources in ngspice give 1.5 nW at the "
                                        "configured gmin and 1.2 nW at 1e-15", "other")
    found = datasheet.signoff_leakage()
    assert found[("inv", "tt", "!A")] == (pytest.approx(26.36e-12), pytest.approx(0.4635e-12))
    assert found[("other", "tt", "!A")] == (pytest.approx(1.5e-9), pytest.approx(1.2e-9))


def test_signoff_leakage_unread_text_fails(build_folder):
    report(build_folder, "sky130hd_nbti", "Liberty gives 0.49 pW; ngspice gives 26 pW")
    report(build_folder, "sg13g2_nbti", "Liberty gives 0.49 pW; ngspice gives 26 pW")
    with pytest.raises(datasheet.DatasheetError, match="cannot read signoff's leakage item inv/tt/leakage/!A"):
        datasheet.signoff_leakage()
