# ----------------------------------------------------------------------
#  test_waveform.py   crossings from written time points
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from pathlib import Path

from jiage import spice, waveform
from jiage.waveform import Crossing, Interval

# Uneven time points, so that no crossing sits on a point
TIME = np.cumsum([0.0, 1.0, 1.3, 0.7, 1.1, 0.9, 1.2, 0.8, 1.0, 1.4])


def cubic(time):
    return 0.02 * time ** 3 - 0.1 * time ** 2 + 0.5 * time


def cubic_root(level):
    roots = np.roots([0.02, -0.1, 0.5, -level])
    return min(root.real for root in roots if abs(root.imag) < 1e-12)


def write(path, header, rows):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.15e}" for value in row) + "\n" for row in rows))
    return path


# Crossings

@pytest.mark.parametrize("level", [0.3, 2.0, 8.5])
def test_cubic_crossing_is_exact_on_a_cubic(level):
    """0.3 is crossed in the first interval and 8.5 in the last, where the stencil leans inwards."""
    found = waveform.crossing_s(TIME, cubic(TIME), Crossing("v(y)", level, True))
    assert found == pytest.approx(cubic_root(level), rel=1e-12)


def test_cubic_crossing_across_uneven_steps():
    """Time points ten times apart inside one stencil, as after a breakpoint."""
    time = np.cumsum([0.0, 0.2, 2.0, 0.2, 2.0, 0.2, 2.0])
    for level in (0.05, 0.9, 2.2):
        found = waveform.crossing_s(time, cubic(time), Crossing("v(y)", level, True))
        assert found == pytest.approx(cubic_root(level), rel=1e-12)


def test_sample_on_the_level():
    """A rising sample equal to the level is the crossing, as meas takes it."""
    values = cubic(TIME)
    found = waveform.crossing_s(TIME, values, Crossing("v(y)", values[4], True))
    assert found == pytest.approx(TIME[4], rel=1e-12)


def test_linear_crossing_of_a_cubic_is_off():
    found = waveform.crossing_s(TIME, cubic(TIME), Crossing("v(a)", 2.0, True, cubic=False))
    assert abs(found - cubic_root(2.0)) > 1e-3


@pytest.mark.parametrize("cubic_read", [True, False])
def test_straight_line_read_exactly(cubic_read):
    values = 1.5 - 0.25 * TIME
    found = waveform.crossing_s(TIME, values, Crossing("v(y)", 0.4, False, cubic_read))
    assert found == pytest.approx(4.4, rel=1e-12)


def test_first_crossing_in_the_sense_is_taken():
    """A pulse rising through 0.5 twice with a fall between, and its mirror image: rise=1 is the earlier rise."""
    time = np.arange(12.0)
    values = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1], dtype=float)
    assert waveform.crossing_s(time, values, Crossing("v(y)", 0.5, True, False)) == pytest.approx(1.5)
    assert waveform.crossing_s(time, values, Crossing("v(y)", 0.5, False, False)) == pytest.approx(4.5)
    assert waveform.crossing_s(time[::-1] * -1, values[::-1], Crossing("v(y)", 0.5, True, False)) \
        == pytest.approx(-4.5)


def test_level_never_crossed():
    assert waveform.crossing_s(TIME, cubic(TIME), Crossing("v(y)", 50.0, True)) is None
    assert waveform.crossing_s(TIME, cubic(TIME), Crossing("v(y)", 2.0, False)) is None


def test_too_few_points_for_a_cubic():
    with pytest.raises(waveform.WaveformError, match="too few"):
        waveform.crossing_s(TIME[:3], cubic(TIME[:3]), Crossing("v(y)", 0.6, True))


# Files

def test_interval_from_a_file(tmp_path):
    ramp = np.clip((TIME - 1.0) / 4.0, 0.0, 1.0)
    write(tmp_path / "p0.wave", "time v(a_m0) v(y_m0)", np.column_stack([TIME, ramp, cubic(TIME)]))
    interval = Interval("dp0am0", "p0.wave", Crossing("v(a_m0)", 0.5, True, False), Crossing("v(y_m0)", 2.0, True))
    missing = Interval("sp0am0", "p0.wave", Crossing("v(y_m0)", 2.0, True), Crossing("v(y_m0)", 50.0, True))
    found = waveform.measure(tmp_path, [interval, missing])
    assert found["dp0am0"] == pytest.approx(cubic_root(2.0) - 3.0, rel=1e-12)
    assert math.isnan(found["sp0am0"])


def test_repeated_time_points_dropped(tmp_path):
    rows = np.column_stack([TIME, cubic(TIME)])
    rows = np.insert(rows, 4, rows[3], axis=0)
    wave = waveform.read(write(tmp_path / "p0.wave", "time v(y)", rows))
    assert list(wave["time"]) == list(TIME)


@pytest.mark.parametrize("text, message", [
    ("time v(y)\n0 0\n1 oops\n", "not a row of numbers"),
    ("time v(y) v(a)\n0 0\n1 1\n", "do not match the header"),
    ("time v(y)\n0 0\n2 1\n1 2\n", "time runs backwards"),
    ("time v(y)\n", "no time points"),
])
def test_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "p0.wave").write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(tmp_path / "p0.wave")


def test_missing_file_or_vector_fails(tmp_path):
    interval = Interval("dp0am0", "p0.wave", Crossing("v(a_m0)", 0.5, True, False), Crossing("v(y_m0)", 2.0, True))
    with pytest.raises(waveform.WaveformError, match="p0.wave"):
        waveform.measure(tmp_path, [interval])
    write(tmp_path / "p0.wave", "time v(a_m0)", np.column_stack([TIME, TIME]))
    with pytest.raises(waveform.WaveformError, match="no vector v\\(y_m0\\)"):
        waveform.measure(tmp_path, [interval])


# Through ngspice

def ramp_deck(plain_kit, stop):
    """An RC low-pass driven by a ramp, its output written after the transient."""
    text = ("* ramp into an RC low-pass\nVin a 0 pwl(0 0 1n 0 2n 1)\nR1 a y 1k\nC1 y 0 1p\n.control\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"tran 20p {stop} 0 20p\nwrdata p0.wave v(a) v(y)\n.endc\n.end\n")
    intervals = [Interval("dp0", "p0.wave", Crossing("v(a)", 0.5, True, False), Crossing("v(y)", 0.5, True)),
                 Interval("sp0", "p0.wave", Crossing("v(y)", 0.2, True), Crossing("v(y)", 0.8, True))]
    return spice.Deck(f"ramp {stop}", text, plain_kit, intervals=intervals)


def rc_response(time_ns):
    """Output of the low-pass (tau 1 ns) to the unit ramp from 1 to 2 ns, by hand."""
    inside = time_ns - 1.0
    if inside <= 1.0:
        return inside - (1 - math.exp(-inside))
    return 1 - (1 - math.exp(-1.0)) * math.exp(-(inside - 1.0))


def rc_crossing_ns(level):
    low, high = 1.0, 8.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if rc_response(middle) < level else (low, middle)
    return low


def test_intervals_kept_and_waveforms_deleted(plain_kit, build_folder):
    deck = ramp_deck(plain_kit, "8n")
    values = spice.run(deck)
    assert values["dp0"] == pytest.approx((rc_crossing_ns(0.5) - 1.5) * 1e-9, rel=1e-3)
    assert values["sp0"] == pytest.approx((rc_crossing_ns(0.8) - rc_crossing_ns(0.2)) * 1e-9, rel=1e-3)
    assert not (deck.folder / "p0.wave").exists()
    assert (deck.folder / spice.INTERVALS).exists()
    assert spice.run(deck) == values


def test_level_not_reached_fails_unless_retried(plain_kit, build_folder):
    deck = ramp_deck(plain_kit, "1.5n")
    with pytest.raises(spice.SpiceError, match="never crossed"):
        spice.run(deck)
    assert math.isnan(spice.run(deck, may_fail=True)["dp0"])


def test_garbled_interval_record_fails(plain_kit, build_folder):
    deck = ramp_deck(plain_kit, "8n")
    spice.run(deck)
    (deck.folder / spice.INTERVALS).write_text("dp0 = soon\n")
    with pytest.raises(spice.SpiceError, match="not a measure"):
        spice.run(deck)
    (deck.folder / spice.INTERVALS).write_text("")
    with pytest.raises(spice.SpiceError, match="no interval dp0"):
        spice.run(deck)


def test_input_crossing_is_the_ramp_midpoint(plain_kit, build_folder):
    """Without intervals the deck keeps its waveform, whose input crosses half the swing at the middle of the
    PWL ramp, 1.5 ns, to within 1 fs."""
    deck = ramp_deck(plain_kit, "8n")
    deck.intervals = []
    spice.run(deck)
    wave = waveform.read(deck.folder / "p0.wave")
    assert waveform.crossing_s(wave["time"], wave["v(a)"], Crossing("v(a)", 0.5, True, False)) \
        == pytest.approx(1.5e-9, abs=1e-15)


@pytest.mark.parametrize("gap_s, fails", [(1.9e-12, False), (2.1e-12, True)])
def test_interval_against_its_linear_meas(plain_kit, gap_s, fails):
    interval = Interval("dp0", "p0.wave", Crossing("v(a)", 0.5, True, False), Crossing("v(y)", 0.5, True),
                        "ldp0", 2e-12)
    deck = spice.Deck("gap", "", plain_kit, intervals=[interval])
    values = {"dp0": 5e-10, "ldp0": 5e-10 + gap_s}
    if fails:
        with pytest.raises(spice.SpiceError, match="different crossings"):
            spice.check_intervals(values, deck)
    else:
        spice.check_intervals(values, deck)
    with pytest.raises(spice.SpiceError, match="disagree"):
        spice.check_intervals({"dp0": math.nan, "ldp0": 5e-10}, deck)


def test_measures_follow_the_crossing_code(plain_kit, build_folder, tmp_path, monkeypatch):
    """Editing waveform.py moves every deck with intervals to a new cache folder, and no other deck."""
    product, plain = ramp_deck(plain_kit, "8n"), ramp_deck(plain_kit, "8n")
    plain.intervals = []
    keys = product.key, plain.key
    edited = tmp_path / "waveform.py"
    edited.write_text(Path(waveform.__file__).read_text() + "\n# edited\n")
    monkeypatch.setattr(waveform, "__file__", str(edited))
    assert product.key != keys[0] and plain.key == keys[1]
