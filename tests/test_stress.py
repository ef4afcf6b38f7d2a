# ----------------------------------------------------------------------
#  test_stress.py   PMOS bias from the stress operating points
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from jiage import models, netlist, spice, stress
from jiage.kit import load_kit
from jiage.profile import load_profile

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_a21oi_1"

OPERATING_POINT = """* {cell} operating point at A1={a1} A2={a2} B1={b1}
{models}
.include {netlist}
.temp {temperature}

Vdd vdd 0 {supply}
VA1 A1 0 {a1}
VA2 A2 0 {a2}
VB1 B1 0 {b1}
Xdut Y A1 A2 B1 vdd 0 {cell}

.control
op
print v(B1) v(xdut.net2) v(Y)
.endc
.end
"""


def test_stacked_pmos_takes_the_higher_terminal(build_folder):
    """XP2 of sg13g2_a21oi_1 hangs from the internal node net2 (XP0 and XP1 from VDD) to Y, its gate on B1. With A1
    and A2 high and B1 low, the NMOS stack holds Y at 0 and XP2 passes net2 down only to about one threshold above
    it, so the gate sees the higher terminal net2 and not Y. Its bias is worked out here from an operating point of
    its own: V(B1) - max(V(net2), V(Y)). The lower terminal would give V(B1) - V(Y), about zero, so the two differ by
    far more than the tolerance. With A1, A2 and B1 all low both terminals sit at the supply, and XP2 is stressed
    at the whole supply."""
    kit = load_kit("sg13g2_stdcell")
    typical = next(corner for corner in kit.corners if corner.typical)
    path = build_folder / "netlist" / f"{CELL}.sp"
    path.parent.mkdir(parents=True)
    netlist.write_fresh(kit, CELL, path)
    profile = load_profile(ROOT / "profiles" / "eol10y.toml", kit.pins_by_cell(typical))
    view = kit.cell_view(CELL, typical)
    assert view.inputs == ["A1", "A2", "B1"]
    found = stress.stress(kit, CELL, view, path, profile)
    supply = profile.stress_supply_v(kit.nominal_supply_v)

    # Vector 6 is A1=1 A2=1 B1=0, vector 0 all low
    lines, shared = models.product_lines(kit, typical)
    text = OPERATING_POINT.format(cell=CELL, models="\n".join(lines), netlist=path.name,
                                  temperature=profile.temperature_c, supply=supply, a1=supply, a2=supply, b1=0)
    deck = spice.Deck("a21oi_1 weak low", text, kit, [path], shared)
    spice.run(deck)
    log = (deck.folder / "ngspice.log").read_text()
    printed = {name.lower(): float(value) for name, value in re.findall(r"^(v\(\S+\))\s*=\s*(\S+)", log, re.M)}
    gate, internal, output = printed["v(b1)"], printed["v(xdut.net2)"], printed["v(y)"]
    assert abs(output) < 0.01 and 0.1 < internal < supply / 2
    by_hand = gate - max(internal, output)
    assert found["XP2"].biases_v[6] == pytest.approx(by_hand, abs=1e-4)
    assert abs((gate - output) - by_hand) > 0.1
    assert 6 not in found["XP2"].vectors

    # Both terminals at the supply
    assert found["XP2"].biases_v[0] == pytest.approx(-supply, abs=1e-3)
    assert 0 in found["XP2"].vectors and found["XP2"].vgs_v == pytest.approx(-supply, abs=1e-3)
