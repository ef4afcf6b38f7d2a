# ----------------------------------------------------------------------
#  test_logic.py   Liberty functions and arcs by Boolean difference
# ----------------------------------------------------------------------

import pytest

from jiage import liberty
from jiage.kit import CellView, Pin, load_kit
from jiage.logic import LogicError, arcs, evaluate, states, timing_sense


@pytest.mark.parametrize("function, values, result", [
    ("(!A)", {"A": 0}, 1),
    ("!(A1 & A2) | B1", {"A1": 1, "A2": 1, "B1": 0}, 0),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 1}, 1),
    ("A B + C'", {"A": 1, "B": 0, "C": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
])
def test_evaluate(function, values, result):
    assert evaluate(function, values) == result


@pytest.mark.parametrize("function", ["(A & B", "A & C", "A $ B"])
def test_garbled_function(function):
    with pytest.raises(LogicError):
        evaluate(function, {"A": 1, "B": 0})


def view(function, inputs):
    return CellView("cell", [Pin(name, "input") for name in inputs] + [Pin("Y", "output", function)],
                    1.0, [1.0], [1.0], [1.0])


def test_inverter_has_one_negative_arc():
    found = arcs(view("(!A)", ["A"]))
    assert [(arc.pin, arc.sense, arc.state, arc.edges) for arc in found] == [("A", "negative_unate", {}, ("fall", "rise"))]


def test_mux_select_is_non_unate():
    found = [arc for arc in arcs(view("(A0&!S) | (A1&S)", ["A0", "A1", "S"])) if arc.pin == "S"]
    assert {(arc.sense, arc.when) for arc in found} == {("positive_unate", "!A0 & A1"), ("negative_unate", "A0 & !A1")}
    assert timing_sense(found) == "non_unate"


def test_every_mux2i_when_against_its_function():
    """sky130_fd_sc_hd__mux2i_2 from the kit's own view: six arcs, written out by hand from Y = !((A0&!S)|(A1&S)).
    Each when string, read back as an expression, holds in exactly its side state, where the pin moves Y in the
    arc's sense, and no other side state moves Y."""
    kit = load_kit("sky130_fd_sc_hd")
    cell = kit.cell_view("sky130_fd_sc_hd__mux2i_2", next(corner for corner in kit.corners if corner.typical))
    function = cell.outputs[0].function
    found = arcs(cell)
    assert {(arc.pin, arc.sense, arc.when) for arc in found} == {
        ("A0", "negative_unate", "!A1 & !S"), ("A0", "negative_unate", "A1 & !S"),
        ("A1", "negative_unate", "!A0 & S"), ("A1", "negative_unate", "A0 & S"),
        ("S", "positive_unate", "A0 & !A1"), ("S", "negative_unate", "!A0 & A1")}
    for pin in cell.inputs:
        mine = [arc for arc in found if arc.pin == pin]
        for state in states(cell.inputs, pin):
            holding = [arc for arc in mine if evaluate(arc.when, state)]
            low, high = (evaluate(function, {**state, pin: level}) for level in (0, 1))
            if low == high:
                assert not holding
                continue
            arc, = holding
            assert arc.state == state and arc.sense == ("positive_unate" if high else "negative_unate")
            assert liberty.condition(arc.state) == arc.when

