# ----------------------------------------------------------------------
#  test_logic.py   Liberty functions and arcs by Boolean difference
# ----------------------------------------------------------------------

import pytest

from jiage.kit import CellView, Pin
from jiage.logic import LogicError, arcs, evaluate, timing_sense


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
