# ----------------------------------------------------------------------
#  test_logic_threshold.py   switching voltage, faster entries, hand figure
# ----------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jiage import datasheet, leftout, netlist, spice
from jiage.kit import CellView, Pin, load_kit
from jiage.studies import logic_threshold

CASES  = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.08
INPUTS = np.linspace(0.0, SUPPLY, 109)


@pytest.fixture
def study_build(build_folder, monkeypatch):
    monkeypatch.setattr(logic_threshold, "BUILD", build_folder)
    return build_folder


def linear_curve(threshold, gain=12.0):
    """A transfer curve through (threshold, threshold), so that its crossing is known exactly between samples."""
    return np.clip(threshold - gain * (INPUTS - threshold), 0.0, SUPPLY)


def inverter_view(name="sg13g2_inv_8", function="(!A)", inputs=("A",)):
    pins = [Pin(pin, "input") for pin in inputs] + [Pin("Y", "output", function)]
    return CellView(name, pins, 1.0, [0.02, 0.1], [0.001, 0.01], [0.02, 0.1])


# Crossing

@pytest.mark.parametrize("fresh, aged", [(0.5453, 0.5371), (0.5371, 0.5453)])
def test_crossing_between_samples(fresh, aged):
    """Neither threshold is a sample point, and the shift keeps its sign whichever twin is lower."""
    assert not np.any(np.isclose(INPUTS, fresh)) and not np.any(np.isclose(INPUTS, aged))
    found = [logic_threshold.threshold_v(INPUTS, linear_curve(value)) for value in (fresh, aged)]
    assert found == [pytest.approx(fresh, abs=1e-12), pytest.approx(aged, abs=1e-12)]
    assert found[1] - found[0] == pytest.approx(aged - fresh, abs=1e-12)


def test_crossing_of_a_smooth_curve():
    """A logistic curve sampled every 0.25 mV, against its crossing found by bisection."""
    inputs = np.arange(0.0, SUPPLY + 1e-9, 0.25e-3)
    curve = lambda vin: SUPPLY / (1 + np.exp((vin - 0.5512) / 0.012))
    low, high = 0.0, SUPPLY
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if curve(middle) > middle else (low, middle)
    assert logic_threshold.threshold_v(inputs, curve(inputs)) == pytest.approx(low, abs=2e-6)


@pytest.mark.parametrize("inputs, outputs, message", [
    (INPUTS, np.full_like(INPUTS, SUPPLY), "does not fall through the input"),
    (INPUTS, np.r_[linear_curve(0.5)[:-1], math.nan], "not a number"),
    (INPUTS, linear_curve(0.5)[:-1], "equal rows"),
    (INPUTS[:1], linear_curve(0.5)[:1], "equal rows"),
    (INPUTS[::-1], linear_curve(0.5)[::-1], "does not rise"),
])
def test_crossing_refuses_garbled_curves(inputs, outputs, message):
    with pytest.raises(logic_threshold.StudyError, match=message):
        logic_threshold.threshold_v(inputs, outputs)


def test_crossing_twice_refused():
    """An output that comes back above the input crosses it three times."""
    outputs = linear_curve(0.3)
    outputs[INPUTS > 0.6] = SUPPLY
    outputs[-1] = 0.0
    with pytest.raises(logic_threshold.StudyError, match="crosses the input 3 times"):
        logic_threshold.threshold_v(INPUTS, outputs)


@pytest.mark.parametrize("first, passes", [(1e-9, True), (0.0, False)])
def test_output_must_start_above_input(first, passes):
    """Just above the input at the first point is a curve, at the input is not."""
    inputs = np.array([0.2, 0.4, 0.6])
    outputs = np.array([0.2 + first, 0.0, 0.0])
    if passes:
        assert logic_threshold.threshold_v(inputs, outputs) == pytest.approx(0.2, abs=1e-8)
    else:
        with pytest.raises(logic_threshold.StudyError, match="does not fall through"):
            logic_threshold.threshold_v(inputs, outputs)


# Written sweep

def written_deck(plain_kit, text):
    deck = spice.Deck("curve", "* curve\n.end\n", plain_kit)
    deck.folder.mkdir(parents=True)
    if text is not None:
        (deck.folder / logic_threshold.WAVE).write_text(text)
    return deck


def sweep_text(rows, names=("v-sweep", "v(a)", "v(y_m0)", "v(y_m1)")):
    return "\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n"


def test_thresholds_read_from_the_sweep(study_build, plain_kit):
    rows = np.column_stack([INPUTS, INPUTS, linear_curve(0.5453), linear_curve(0.5371)])
    deck = written_deck(plain_kit, sweep_text(rows))
    assert logic_threshold.read_thresholds(deck, "A", "Y") == [pytest.approx(0.5453, abs=1e-9),
                                                               pytest.approx(0.5371, abs=1e-9)]


@pytest.mark.parametrize("change, message", [
    ("missing", "vtc.data: No such file"), ("vector", "holds no vector v\\(y_m1\\)"), ("nan", "rows do not match"),
    ("flat", "Y_m1: the output does not")])
def test_missing_or_garbled_sweep_fails(study_build, plain_kit, change, message):
    rows = np.column_stack([INPUTS, INPUTS, linear_curve(0.5453), linear_curve(0.5371)])
    if change == "missing":
        text = None
    elif change == "vector":
        text = sweep_text(rows[:, :3], ("v-sweep", "v(a)", "v(y_m0)"))
    elif change == "nan":
        rows[40, 3] = math.nan
        text = sweep_text(rows)
    else:
        rows[:, 3] = SUPPLY
        text = sweep_text(rows)
    deck = written_deck(plain_kit, text)
    with pytest.raises(logic_threshold.StudyError, match=message):
        logic_threshold.read_thresholds(deck, "A", "Y")


# Deck

def twin_netlists(build_folder, shift_v=0.0183):
    kit = load_kit("sg13g2_stdcell")
    fresh = build_folder / "netlist" / "slow_1p08V_125C" / "sg13g2_inv_8.sp"
    aged = build_folder / "aged" / "slow_1p08V_125C_eol10y" / "sg13g2_inv_8.sp"
    fresh.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "netlists" / "sg13g2_inv_8.sp", fresh)
    netlist.write_aged(fresh, "sg13g2_inv_8", kit.pmos, {"XP0": shift_v}, aged, "for a test")
    return kit, kit.corner("slow_1p08V_125C_eol10y"), fresh, aged


def test_deck_holds_both_twins_and_the_sweep(study_build):
    kit, corner, fresh, aged = twin_netlists(study_build)
    deck, pin, output = logic_threshold.vtc_deck(kit, corner, "sg13g2_inv_8", inverter_view(), fresh, aged)
    assert (pin, output) == ("A", "Y")
    assert deck.text.startswith("* sg13g2_inv_8 transfer curve, fresh and aged, at slow_1p08V_125C_eol10y\n* ---")
    assert "\n.include sg13g2_stdcell.mos_ss.spice\n" in deck.text and "\n.temp 125.0\n" in deck.text
    assert "\nVdd vdd 0 1.08\n" in deck.text
    assert "\nXm0 Y_m0 A vdd 0 sg13g2_inv_8\n" in deck.text
    assert "\nXm1 Y_m1 A vdd 0 sg13g2_inv_8__twin\n" in deck.text
    assert "\ndc Vin 0 1.08 0.00025\n" in deck.text
    assert "\nwrdata vtc.data v(A) v(Y_m0) v(Y_m1)\n" in deck.text
    assert [path.name for path in deck.includes] == ["sg13g2_inv_8.sp", "sg13g2_inv_8.twin.sp"]
    twin = deck.includes[1].read_text()
    assert ".subckt sg13g2_inv_8__twin Y A VDD VSS" in twin and "Vage_XP0 XP0__g A DC 0.0183" in twin
    assert not (aged.parent / "sg13g2_inv_8.twin.sp").exists()


def test_deck_needs_both_netlists(study_build):
    kit, corner, fresh, aged = twin_netlists(study_build)
    aged.unlink()
    with pytest.raises(logic_threshold.StudyError, match="sg13g2_inv_8.sp is missing"):
        logic_threshold.vtc_deck(kit, corner, "sg13g2_inv_8", inverter_view(), fresh, aged)


def test_inverter_sweep_in_ngspice(study_build):
    """IHP's inverter at the slow corner, with the build's shift on its PMOS."""
    kit, corner, fresh, aged = twin_netlists(study_build)
    deck, pin, output = logic_threshold.vtc_deck(kit, corner, "sg13g2_inv_8", inverter_view(), fresh, aged)
    spice.run(deck)
    fresh_v, aged_v = logic_threshold.read_thresholds(deck, pin, output)
    assert 0.3 * SUPPLY < fresh_v < 0.7 * SUPPLY
    assert aged_v < fresh_v


# Cells measured

def test_cells_not_measured():
    assert logic_threshold.not_measured(inverter_view()) is None
    assert "2 inputs" in logic_threshold.not_measured(inverter_view("nand", "!(A&B)", ("A", "B")))
    assert "does not invert" in logic_threshold.not_measured(inverter_view("buffer", "A"))


def test_multi_input_cell_listed_with_reason(study_build, monkeypatch):
    kit = load_kit("sg13g2_stdcell")
    written = {corner.name: ["sg13g2_a21oi_1"] if corner.aged else [] for corner in kit.corners}
    monkeypatch.setattr(leftout, "corner_cells", lambda kit: leftout.CornerCells(written, {}))
    record = logic_threshold.run([kit])
    assert [(entry["cell"], entry["corner"], entry["measured"]) for entry in record["cells"]] == [
        ("sg13g2_a21oi_1", "slow_1p08V_125C_eol10y", False)]
    assert record["cells"][0]["reason"].startswith("it has 3 inputs")
    assert record["generator"] == "jiage/studies/logic_threshold.py"


# Hand figure

@pytest.mark.parametrize("edge, expected_s", [("rise", -33.333333e-12), ("fall", 33.333333e-12)])
def test_hand_figure(edge, expected_s):
    """A 2.4 ns slew runs rail to rail in 4 ns, 0.3 V/ns at 1.2 V, so 10 mV takes 33.3 ps."""
    assert logic_threshold.hand_shift_s(-0.010, 2.4e-9, 1.2, edge) == pytest.approx(expected_s, rel=1e-6)


def test_hand_figure_needs_an_edge():
    with pytest.raises(logic_threshold.StudyError, match="rise or fall"):
        logic_threshold.hand_shift_s(-0.010, 2.4e-9, 1.2, "up")


# Aged entries below their fresh twins

FRESH = [[10.0, 20.0, 30.0],
         [40.0, 50.0, 60.0]]
SLEWS = [1e-11, 2e-9]
LOADS = [1e-15, 1e-14, 1e-13]


@pytest.mark.parametrize("aged, worst, at", [
    ([[11.0, 18.0, 33.0], [41.0, 49.5, 56.0]], -4.0, (1, 2)),
    ([[11.0, 16.0, 33.0], [41.0, 49.5, 58.0]], -4.0, (0, 1)),
])
@pytest.mark.parametrize("transposed", [False, True])
def test_faster_entries(aged, worst, at, transposed):
    """Shifts of -4 and -2 in both places, the first in the last slew and load interval, on either axis order."""
    fresh, slews, loads = FRESH, SLEWS, LOADS
    slew, load = SLEWS[at[0]], LOADS[at[1]]
    if transposed:
        fresh, aged, slews, loads = np.transpose(fresh), np.transpose(aged), LOADS, SLEWS
        slew, load = LOADS[at[1]], SLEWS[at[0]]
    found = datasheet.faster_entries(fresh, aged, slews, loads)
    assert found == {"count": 3, "total": 6, "shift_s": pytest.approx(worst), "slew_s": slew, "load_f": load,
                     "fresh_s": FRESH[at[0]][at[1]]}


def test_equal_entry_is_not_faster():
    aged = [[value + 1.0 for value in row] for row in FRESH]
    aged[1][2] = FRESH[1][2]
    assert datasheet.faster_entries(FRESH, aged, SLEWS, LOADS) is None
    aged[1][2] = np.nextafter(FRESH[1][2], 0.0)
    assert datasheet.faster_entries(FRESH, aged, SLEWS, LOADS)["count"] == 1


@pytest.mark.parametrize("aged, message", [
    ([[11.0, 18.0, 33.0]], "do not fit 2 slews by 3 loads"),
    ([[11.0, 18.0, 33.0], [41.0, math.nan, 56.0]], "not a number"),
    ([[11.0, 18.0, 33.0], [41.0, 49.5]], "not a grid of numbers|do not fit"),
])
def test_faster_entries_refuse_garbled_tables(aged, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.faster_entries(FRESH, aged, SLEWS, LOADS)
