# ----------------------------------------------------------------------
#  test_step.py   step rule of the step sweep
# ----------------------------------------------------------------------

import pytest

from jiage.studies import step

OWN, TIGHT = "", "chgtol=1e-20 trtol=0.1"


def row(options, steps, single, difference, cpu):
    return {"options": options, "steps_per_window": steps, "single_error": single, "difference_usage": difference,
            "cpu_per_point_s": cpu}


def test_admitted_stops_at_the_first_step_past_a_bound():
    rows = [row(OWN, 800, 0.0010, 0.30, 0.4), row(OWN, 400, 0.0025, 1.00, 0.2), row(OWN, 300, 0.00251, 0.50, 0.15),
            row(OWN, 200, 0.0010, 0.20, 0.1)]
    assert step.admitted(rows)["steps_per_window"] == 400
    rows[1]["difference_usage"] = 1.001
    assert step.admitted(rows)["steps_per_window"] == 800
    rows[0]["single_error"] = 0.0026
    assert step.admitted(rows) is None


@pytest.mark.parametrize("ratio, picked", [(1.24, (400, OWN)), (1.26, (100, TIGHT))])
def test_cheapest_unless_a_quieter_setting_is_within_the_cpu_spread(ratio, picked):
    """Tight options admit 100 steps at 0.2 s with 86 % of the difference bound, ngspice's own 400 steps at 58 %."""
    rows = [row(OWN, 800, 0.0004, 0.17, 0.40), row(OWN, 400, 0.0019, 0.58, 0.2 * ratio),
            row(TIGHT, 200, 0.0008, 0.64, 0.25), row(TIGHT, 100, 0.0023, 0.86, 0.2)]
    for given in (rows, rows[::-1]):
        best = step.chosen(given)
        assert (best["steps_per_window"], best["options"]) == picked


def test_nothing_admitted_fails():
    with pytest.raises(step.StudyError, match="no swept step"):
        step.chosen([row(OWN, 800, 0.003, 0.2, 0.4), row(TIGHT, 800, 0.001, 1.2, 0.3)])


def test_failed_setting_is_not_admitted():
    """A deck that failed at 300 steps stops the coarser steps of its set, as a bound missed there would."""
    rows = [row(OWN, 800, 0.0010, 0.30, 0.4), row(OWN, 400, 0.0020, 0.50, 0.2),
            row(OWN, 300, float("inf"), float("inf"), 0.15), row(OWN, 200, 0.0010, 0.20, 0.1)]
    rows[2]["failed"] = "Timestep too small"
    for given in (rows, rows[::-1]):
        assert step.admitted(given)["steps_per_window"] == 400
