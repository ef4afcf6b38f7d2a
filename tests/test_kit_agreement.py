# ----------------------------------------------------------------------
#  test_kit_agreement.py   errors against the kit, drive and series
# ----------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from jiage.netlist import MAGIC_SCRIPT
from jiage import characterise
from jiage.kit import Pin, load_kit
from jiage.studies import kit_agreement as extraction

TABLE = np.array([[1.10, 0.80],
                  [1.30, 1.05]])
KIT   = np.ones((2, 2))

LIBERTY = """library (demo) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
  }
  cell (demo_inv) {
    pin (A) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "(!A)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.02, 0.05", "0.03, 0.06") ; }
        cell_fall (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.02, 0.05", "0.03, 0.06") ; }
        rise_transition (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.02, 0.05", "0.03, 0.06") ; }
%s
      }
    }
  }
}
"""
FALL_TRANSITION = ('        fall_transition (delay) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; '
                   'values ("0.02, 0.05", "0.03, 0.06") ; }')


def code_lines(path):
    return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


# Median and sign

def test_median_and_sign_over_the_kit():
    found = extraction.summary([TABLE], [KIT])
    assert found["entries"] == 4
    assert found["median_pct"] == pytest.approx(15.0)
    assert found["signed_median_pct"] == pytest.approx(7.5)
    assert found["simulation"] == "slower"


def test_median_and_sign_with_the_tables_swapped():
    found = extraction.summary([KIT], [TABLE])
    assert found["median_pct"] == pytest.approx(100 * (0.1 / 1.1 + 0.3 / 1.3) / 2)
    assert found["signed_median_pct"] == pytest.approx(-100 * (0.1 / 1.1 + 0.05 / 1.05) / 2)
    assert found["simulation"] == "faster"


def test_median_pools_every_table():
    split = extraction.summary([TABLE[0], TABLE[1]], [KIT[0], KIT[1]])
    assert split["median_pct"] == pytest.approx(extraction.summary([TABLE], [KIT])["median_pct"])


# Kit tables

def test_kit_tables_in_seconds(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(LIBERTY % FALL_TRANSITION)
    entry, = extraction.kit_tables(path, "demo_inv")
    assert (entry["related_pin"], entry["output"], entry["when"]) == ("A", "Y", None)
    assert entry["tables"]["cell_rise"]["values"][1, 1] == pytest.approx(60e-12)
    assert entry["tables"]["cell_rise"]["index_2"][1] == pytest.approx(10e-15)
    assert (entry["sense"], entry["timing_type"]) == ("negative_unate", "combinational")


def test_missing_kit_table_fails(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(LIBERTY % "")
    with pytest.raises(extraction.StudyError, match="fall_transition"):
        extraction.kit_tables(path, "demo_inv")


def test_kit_table_over_load_then_slew_fails(tmp_path):
    """A template with the load first would read every slew as a load."""
    path = tmp_path / "demo.lib"
    text = (LIBERTY % FALL_TRANSITION).replace("variable_1 : input_net_transition",
                                               "variable_1 : total_output_net_capacitance", 1)
    path.write_text(text.replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition", 1))
    with pytest.raises(extraction.StudyError, match="not input_net_transition and total_output_net_capacitance"):
        extraction.kit_tables(path, "demo_inv")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(LIBERTY % FALL_TRANSITION)
    with pytest.raises(extraction.StudyError, match="no cell"):
        extraction.kit_tables(path, "nokit_inv")


# Magic scripts

def test_c_only_script_lacks_resistance():
    lines = code_lines(extraction.C_ONLY_SCRIPT)
    assert "extract do resistance" not in lines
    assert not any("extresist" in line for line in lines)
    assert "ext2spice cthresh 0" in lines
    assert "extract do resistance" in code_lines(MAGIC_SCRIPT)


# Worst signed error

def test_worst_keeps_its_sign_in_both_orders():
    kit = np.ones(3)
    assert extraction.summary([np.array([1.2, 0.7, 1.0])], [kit])["worst_pct"] == pytest.approx(-30.0)
    assert extraction.summary([np.array([0.7, 1.2, 1.0])], [kit])["worst_pct"] == pytest.approx(-30.0)
    assert extraction.summary([np.array([1.4, 0.7, 1.0])], [kit])["worst_pct"] == pytest.approx(40.0)
    assert extraction.summary([np.array([0.7, 1.4, 1.0])], [kit])["worst_pct"] == pytest.approx(40.0)


def test_summary_fails_on_a_missing_entry():
    with pytest.raises(extraction.StudyError, match="entries"):
        extraction.summary([np.ones(3)], [np.ones(4)])
    with pytest.raises(extraction.StudyError, match="not finite"):
        extraction.summary([np.array([1.0, np.nan])], [np.ones(2)])


# Side states against the kit's timing groups

class View:
    name = "demo_mux"
    inputs = ["A0", "A1", "S"]
    outputs = [Pin("Y", "output", "(!A0&!S) | (!A1&S)")]


def group_of(view):
    return characterise.Group(None, view.name, view, [], extraction.data_arcs(view), [1e-9], [1e-12])


def test_a_select_pin_matches_its_states_by_sense():
    group = group_of(View())
    rising = {"related_pin": "S", "output": "Y", "sense": "positive_unate", "when": None}
    falling = dict(rising, sense="negative_unate")
    arcs = group.arcs_of("S")
    assert [arcs[index].state for index in extraction.matching_states(group, rising)] == [{"A0": 1, "A1": 0}]
    assert [arcs[index].state for index in extraction.matching_states(group, falling)] == [{"A0": 0, "A1": 1}]
    assert len(extraction.matching_states(group, dict(rising, sense="non_unate"))) == 2


def test_a_disabled_three_state_output_has_no_data_arc():
    class Buffer:
        name = "demo_ebufn"
        inputs = ["A", "TE_B"]
        outputs = [Pin("Z", "output", "(A)", "(TE_B)")]

    found = extraction.data_arcs(Buffer())
    assert [(arc.pin, arc.state) for arc in found] == [("A", {"TE_B": 0})]


def test_the_slowest_state_is_taken_in_both_orders():
    group = group_of(View())
    low, high = {"delay_s": 1e-12, "transition_s": 5e-12}, {"delay_s": 3e-12, "transition_s": 2e-12}
    for first, second in ((low, high), (high, low)):
        group.results = {(0, "S", 0, "Y", "rise", 1e-9, 1e-12): first, (0, "S", 1, "Y", "rise", 1e-9, 1e-12): second}
        assert extraction.measured_table(group, "cell_rise", "S", "Y", [0, 1])[0, 0] == pytest.approx(3e-12)
        assert extraction.measured_table(group, "rise_transition", "S", "Y", [0, 1])[0, 0] == pytest.approx(5e-12)


def test_a_missing_point_fails():
    group = group_of(View())
    group.members = [characterise.Member(load_kit("sky130_fd_sc_hd").corners[0], None)]
    with pytest.raises(extraction.StudyError, match="no result"):
        extraction.measured_table(group, "cell_rise", "S", "Y", [0])


# A kit group without when against the slowest state at each index point

SLEWS = [1e-9, 2e-9]
LOADS = [1e-12, 2e-12]

# A0 of the mux has two side states, A1 low and A1 high, whose delays in ps trade places over the grid
STATE_PS = ([[1.0, 4.0], [2.0, 3.0]],
            [[3.0, 2.0], [1.5, 5.0]])
SLOWEST_PS = np.array([[3.0, 4.0], [2.0, 5.0]])


def mux_on_the_kit_grid(order):
    """The mux with each state's delays, the first list on A1 low where order is 1 and on A1 high where it is -1."""
    group = characterise.Group(None, "demo_mux", View(), [], extraction.data_arcs(View()), SLEWS, LOADS)
    states = {arc.state["A1"]: index for index, arc in enumerate(group.arcs_of("A0"))}
    assert sorted(states) == [0, 1]
    group.results = {}
    for level, values in zip((0, 1), STATE_PS[::order]):
        for edge in ("rise", "fall"):
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    group.results[(0, "A0", states[level], "Y", edge, slew, load)] = {
                        "delay_s": values[i][j] * 1e-12, "transition_s": 2 * values[i][j] * 1e-12}
    return group


def kit_entry(when, values_ps, sense="negative_unate"):
    label = "demo_mux A0>Y " + sense + (f" when {when}" if when else "")
    tables = {name: {"index_1": np.array(SLEWS), "index_2": np.array(LOADS),
                     "values": np.array(values_ps) * 1e-12 * (2 if "transition" in name else 1)}
              for name in extraction.TABLES}
    return {"related_pin": "A0", "output": "Y", "when": when, "sense": sense, "timing_type": "combinational",
            "label": label, "tables": tables}


@pytest.mark.parametrize("order", [1, -1])
def test_a_group_without_when_meets_the_slowest_state_at_each_point(order):
    """The kit's group equals the larger state at every point, so its error is nil there; either state alone would
    be 50 % off at one point at least. The study reads its own runs at the kit's points and interpolates nothing."""
    group = mux_on_the_kit_grid(order)
    entry = kit_entry(None, SLOWEST_PS)
    found, measured = extraction.compare([group], [entry])
    assert found["entries"] == 16
    assert found["median_pct"] == pytest.approx(0.0) and found["worst_pct"] == pytest.approx(0.0)
    assert measured[(entry["label"], "cell_fall")][0] == pytest.approx(SLOWEST_PS * 1e-12)
    assert measured[(entry["label"], "fall_transition")][0] == pytest.approx(2 * SLOWEST_PS * 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_a_group_with_when_meets_its_own_state(order):
    """With groups with when beside it, the kit's group without when is left out and each state is compared alone."""
    group = mux_on_the_kit_grid(order)
    low, high = STATE_PS[::order]
    shipped = [kit_entry("A1", high), kit_entry("!A1", low), kit_entry(None, SLOWEST_PS * 3)]
    found, measured = extraction.compare([group], shipped)
    assert found["entries"] == 32 and found["median_pct"] == pytest.approx(0.0)
    assert measured[("demo_mux A0>Y negative_unate when A1", "cell_rise")][0] == pytest.approx(np.array(high) * 1e-12)


def test_a_group_that_no_state_matches_fails():
    group = mux_on_the_kit_grid(1)
    with pytest.raises(extraction.StudyError, match="matches no arc of ours"):
        extraction.compare([group], [kit_entry(None, SLOWEST_PS, "positive_unate")])
    with pytest.raises(extraction.StudyError, match="not on a kit grid that was measured"):
        entry = kit_entry(None, SLOWEST_PS)
        entry["tables"]["cell_rise"]["index_2"] = np.array([1e-12, 3e-12])
        extraction.compare([group], [entry])
    del group.results[(0, "A0", 0, "Y", "fall", SLEWS[1], LOADS[1])]
    group.members = [characterise.Member(load_kit("sky130_fd_sc_hd").corners[0], None)]
    with pytest.raises(extraction.StudyError, match="no result"):
        extraction.compare([group], [kit_entry(None, SLOWEST_PS)])


# Drive ratio

def test_drive_ratio_from_the_last_load_interval():
    loads = [1e-15, 1e-13, 3e-13]
    typical = np.array([[10e-12, 50e-12, 90e-12], [20e-12, 60e-12, 100e-12]])
    slow = np.array([[15e-12, 80e-12, 140e-12], [25e-12, 90e-12, 150e-12]])
    tables = {("tt", "rise_transition"): (typical, loads), ("ss", "rise_transition"): (slow, loads),
              ("tt", "fall_transition"): (slow, loads), ("ss", "fall_transition"): (typical, loads)}
    found = extraction.drive_ratios(tables, "tt", ["ss"])
    assert found["ss"]["pmos"] == pytest.approx(60 / 40)
    assert found["ss"]["nmos"] == pytest.approx(40 / 60)


def test_drive_ratio_of_each_corner_over_the_typical_by_hand():
    # Slopes over the last load interval at the smallest slew, in ps a 0.2 pF: rise 40 (tt), 48 (hot), 60 (ss);
    # fall 30 (tt), 33 (hot), 60 (ss). The second slew row would give other ratios and must be left alone.
    loads = [1e-15, 1e-13, 3e-13]
    rows = {("tt", "rise_transition"): [[10, 50, 90], [20, 70, 130]],
            ("hot", "rise_transition"): [[12, 56, 104], [22, 60, 200]],
            ("ss", "rise_transition"): [[15, 80, 140], [25, 81, 300]],
            ("tt", "fall_transition"): [[8, 40, 70], [18, 41, 90]],
            ("hot", "fall_transition"): [[9, 45, 78], [19, 46, 99]],
            ("ss", "fall_transition"): [[14, 70, 130], [24, 71, 250]]}
    tables = {key: (np.array(values) * 1e-12, loads) for key, values in rows.items()}
    found = extraction.drive_ratios(tables, "tt", ["hot", "ss"])
    assert list(found) == ["hot", "ss"]
    assert found["hot"]["pmos"] == pytest.approx(48 / 40)
    assert found["hot"]["nmos"] == pytest.approx(33 / 30)
    assert found["ss"]["pmos"] == pytest.approx(60 / 40)
    assert found["ss"]["nmos"] == pytest.approx(60 / 30)


def test_drive_rows_one_per_corner_in_the_kits_order():
    loads = np.array([1e-15, 1e-13, 3e-13])
    slopes = {"tt": (40, 30), "hot": (48, 33), "ss": (60, 60)}

    def table(slope):
        return {"values": np.array([[10.0, 10.0 + slope / 2, 10.0 + 1.5 * slope]]) * 1e-12, "index_2": loads}

    label = "demo_inv A>Y negative_unate"
    shipped = {("demo_inv", corner): [{"output": "Y", "label": label, "timing_type": "combinational",
                                       "tables": {"rise_transition": table(rise),
                                                  "fall_transition": table(fall)}}]
               for corner, (rise, fall) in slopes.items()}

    class Run:
        variant, models, steps, cell = "product", "combined", 1, "demo_inv"

        def __init__(self, corner):
            self.corner = corner
            self.measured = {(label, kind): (shipped[("demo_inv", corner)][0]["tables"][kind]["values"] * 1.1,
                                             loads) for kind in ("rise_transition", "fall_transition")}

    rows = extraction.drive_rows([Run(corner) for corner in slopes], shipped, ["demo_inv"], "tt",
                                 ["tt", "hot", "ss"])
    assert [row["corner"] for row in rows] == ["hot", "ss"]
    assert rows[0]["kit"]["pmos"] == pytest.approx(1.2) and rows[0]["combined"]["nmos"] == pytest.approx(1.1)
    assert rows[1]["kit"]["nmos"] == pytest.approx(2.0) and "ngspice" not in rows[1]


def test_a_transition_that_falls_with_load_fails():
    with pytest.raises(extraction.StudyError, match="falls"):
        extraction.output_slope(np.array([[2e-12, 1e-12]]), [1e-15, 1e-13])


# Series resistance

def test_contacts_by_the_licon_rules():
    assert extraction.contacts(0.42) == 1
    assert extraction.contacts(0.58) == 1
    assert extraction.contacts(0.59) == 2
    assert extraction.contacts(1.0) == 3
    with pytest.raises(extraction.StudyError):
        extraction.contacts(0.2)


def test_series_rows_against_a_hand_figure():
    # 20 mV over 100 uA is 200 Ohm with nrd and nrs, over 125 uA 160 Ohm without: 20 Ohm a side. Contacts and
    # diffusion at w = 1 um: 600 / 3 + 197 * 0.14 = 227.58 Ohm, the diffusion alone 27.58 Ohm.
    currents = {}
    for name in ("p1", "p0_42", "n1", "n0_42"):
        currents[name + "m"], currents[name + "z"] = -100e-6, -125e-6
    resistances = {"rdp": 197.0, "rdn": 120.0, "rcp": 600.0, "rcn": 182.0}
    row = extraction.series_rows(currents, resistances)[0]
    assert row["model_ohm"] == pytest.approx(20.0)
    assert row["contact_diffusion_ohm"] == pytest.approx(227.58)
    assert row["diffusion_ohm"] == pytest.approx(27.58)


def test_series_rows_fail_where_nrd_and_nrs_add_nothing():
    currents = {name + suffix: 1e-4 for name in ("p1", "p0_42", "n1", "n0_42") for suffix in "mz"}
    with pytest.raises(extraction.StudyError, match="without"):
        extraction.series_rows(currents, {"rdp": 197.0, "rdn": 120.0, "rcp": 600.0, "rcn": 182.0})


# Technology copy without diffusion resistance

def test_technology_copy_zeroes_diffusion_and_its_contacts(tmp_path):
    class Kit:
        def path(self, key):
            return tmp_path / "demo.magicrc"

    style = (" resist (*ndiff,nsd)/active \t 120000\n resist (*pdiff,*psd)/active\t 197000\n"
             " resist (allli)/locali\t\t 12800\n contact ndc,nsc\t\t185000\n contact pdc,psc\t\t585000\n"
             " contact mcon\t\t\t  9300\n")
    (tmp_path / "demo.tech").write_text(style + style)
    out = extraction.technology_without_diffusion(Kit(), tmp_path / "out.tech")
    text = out.read_text()
    assert "120000" not in text and "585000" not in text
    assert text.count("12800") == 2 and text.count("9300") == 2

    (tmp_path / "demo.tech").write_text(style.replace(" contact pdc,psc\t\t585000\n", ""))
    with pytest.raises(extraction.StudyError, match="four"):
        extraction.technology_without_diffusion(Kit(), tmp_path / "out.tech")


def test_the_product_variant_is_the_product_netlist():
    from jiage import netlist
    product = next(variant for variant in extraction.VARIANTS if variant.name == "product")
    assert extraction.extraction_of(None, product) == netlist.PRODUCT


# Report

CORNERS = ("tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60")
MEDIANS = {"tt_025C_1v80": 4.0, "tt_100C_1v80": 6.5, "ss_100C_1v60": 11.0}


def small_report(drop=None, variants=None, diagnostics=tuple(extraction.DIAGNOSTICS)):
    """A record of one cell at three fresh corners. drop leaves out one (variant, corner, models) result."""
    variants = [variant for variant in extraction.VARIANTS if variants is None or variant.name in variants]
    tables = {name: {"median_pct": 2.0, "worst_pct": -7.5} for name in extraction.TABLES}
    combos = [(variant.name, "combined", 1) for variant in variants]
    combos += [("product", "ngspice", 1)] if "other_models" in diagnostics else []
    combos += [("product", "combined", extraction.FINE_STEPS)] if "fine_step" in diagnostics else []
    results = []
    for variant, models, steps in combos:
        for corner, median in MEDIANS.items():
            results.append({"cell": "demo_inv", "corner": corner, "variant": variant, "models": models,
                            "steps_factor": steps, "median_pct": median, "signed_median_pct": -median,
                            "tables": tables, "not_covered": ["demo_inv TE_B>Z (three_state_enable)"]})
    results = [entry for entry in results if (entry["variant"], entry["corner"], entry["models"]) != drop]
    drive = []
    for corner, ratios in (("tt_100C_1v80", (1.21, 1.12, 1.19, 1.26, 1.14, 1.24)),
                           ("ss_100C_1v60", (1.53, 1.40, 1.54, 1.80, 1.60, 1.78))):
        row = {"cell": "demo_inv", "output": "Y", "corner": corner, "kit": {"pmos": ratios[0], "nmos": ratios[3]},
               "combined": {"pmos": ratios[1], "nmos": ratios[4]}}
        if "other_models" in diagnostics:
            row["ngspice"] = {"pmos": ratios[2], "nmos": ratios[5]}
        drive.append(row)
    rule = {"steps_per_window": 250, "options": ""}
    return {"commit": "abc1234", "jobs": 2, "decks": 10, "cached_decks": 0, "ngspice_cpu_s": 100.0, "wall_s": 60.0,
            "typical": "tt_025C_1v80", "corners": list(CORNERS), "cells": ["demo_inv"],
            "variants": [dataclasses.asdict(variant) for variant in variants],
            "diagnostics": {name: extraction.DIAGNOSTICS[name] for name in diagnostics},
            "rules": {"demo_inv": {corner: {"A": rule} for corner in CORNERS}}, "results": results, "drive": drive,
            "series": {"corner": "tt_025C_1v80", "rows": [{"model": "demo_pfet", "width_um": 1.0, "model_ohm": 258.0,
                                                           "contacts": 3, "contact_diffusion_ohm": 228.0,
                                                           "diffusion_ohm": 28.0}]}}


def test_report_names_its_run_and_judges_each_corner():
    text = extraction.report_text(small_report())
    assert "`python3 -m jiage.studies.kit_agreement` at commit abc1234, 2 jobs" in text
    assert "| demo_inv | tt_025C_1v80 | 4.00" in text and "| meets" in text
    assert "| demo_inv | ss_100C_1v60 | 11.00" in text and "| misses" in text
    assert "-7.5" in text
    assert "three_state_enable" in text
    assert "not run" not in text


def test_report_lists_every_corner_and_the_drive_ratio_of_each_over_the_typical():
    text = extraction.report_text(small_report())
    product = text[text.index("## 4"):text.index("## 5")]
    rows = [line for line in product.splitlines() if line.startswith("| demo_inv")]
    assert [row.split("|")[2].strip() for row in rows] == list(CORNERS)
    assert "| demo_inv | tt_100C_1v80 | 6.50" in product
    drive = text[text.index("## 6"):text.index("## 7")]
    rows = [[value.strip() for value in line.strip("|").split("|")] for line in drive.splitlines()
            if line.startswith("| tt_") or line.startswith("| ss_")]
    assert rows == [["tt_100C_1v80", "demo_inv", "Y", "1.21", "1.12", "1.19", "1.26", "1.14", "1.24"],
                    ["ss_100C_1v60", "demo_inv", "Y", "1.53", "1.40", "1.54", "1.80", "1.60", "1.78"]]
    assert "| corner over tt_025C_1v80 |" in drive
    assert ("the ratio tt_100C_1v80 over tt_025C_1v80 is PMOS 1.21 to 1.21 in the kit's tables, 1.12 to 1.12 in "
            "libs.tech/combined, 1.19 to 1.19 in libs.tech/ngspice; NMOS 1.26 to 1.26") in drive
    assert "the ratio ss_100C_1v60 over tt_025C_1v80 is PMOS 1.53 to 1.53" in drive
    for section in ("## 5", "## 7"):
        part = text[text.index(section):]
        assert all(f"| demo_inv | {corner}" in part for corner in CORNERS)
    assert "tt_025C_1v80 (the typical), tt_100C_1v80 and ss_100C_1v60" in text


def test_report_without_a_netlist_result_fails():
    with pytest.raises(extraction.StudyError, match="rc_lod result of demo_inv at ss_100C_1v60"):
        extraction.report_text(small_report(drop=("rc_lod", "ss_100C_1v60", "combined")))


def test_report_missing_one_corners_result_fails():
    with pytest.raises(extraction.StudyError, match="product result of demo_inv at tt_100C_1v80"):
        extraction.report_text(small_report(drop=("product", "tt_100C_1v80", "combined")))
    with pytest.raises(extraction.StudyError, match="tt_100C_1v80 .ngspice"):
        extraction.report_text(small_report(drop=("product", "tt_100C_1v80", "ngspice")))
    report = small_report()
    report["drive"] = [row for row in report["drive"] if row["corner"] != "tt_100C_1v80"]
    with pytest.raises(extraction.StudyError, match="no drive ratio of demo_inv at tt_100C_1v80"):
        extraction.report_text(report)
    report = small_report()
    del report["rules"]["demo_inv"]["ss_100C_1v60"]
    with pytest.raises(extraction.StudyError, match="step rule of demo_inv at ss_100C_1v60"):
        extraction.report_text(report)


def test_a_record_without_the_netlist_variants_says_they_were_not_run():
    text = extraction.report_text(small_report(variants=["product"], diagnostics=["other_models"]))
    assert "--variants product --diagnostics other_models` at commit abc1234" in text
    assert ("This run covered the netlist product, and the diagnostic other_models (the product's netlist on "
            "libs.tech/ngspice's models). It ran neither the netlists rc_first, rc_lod, rc_no_diffusion and c_only "
            "nor the diagnostic fine_step") in text
    netlists = text[text.index("## 5"):text.index("## 6")]
    assert "the netlists rc_first, rc_lod, rc_no_diffusion and c_only were not run" in netlists
    diagnostics = text[text.index("## 7"):]
    assert "The diagnostic fine_step (the product's netlist at 2 times the steps) was not run." in diagnostics
    assert "x steps" not in diagnostics and "ngspice (%)" in diagnostics


def test_a_record_without_diagnostics_says_they_were_not_run():
    text = extraction.report_text(small_report(diagnostics=[]))
    drive = text[text.index("## 6"):text.index("## 7")]
    assert "libs.tech/ngspice's models (the diagnostic other_models) was not run" in drive
    assert "pmos ngspice" not in drive and "| 1.19" not in drive
    assert "This run ran no diagnostic: the diagnostics other_models" in text[text.index("## 7"):]


def test_a_record_that_claims_a_diagnostic_it_does_not_hold_fails():
    report = small_report(diagnostics=[])
    report["diagnostics"] = dict(extraction.DIAGNOSTICS)
    with pytest.raises(extraction.StudyError, match="ngspice"):
        extraction.report_text(report)
    report = small_report()
    del report["drive"][1]["ngspice"]
    with pytest.raises(extraction.StudyError, match="ngspice pmos drive ratio of demo_inv Y at ss_100C_1v60"):
        extraction.report_text(report)


def test_verdict_at_the_bound_and_just_past_it():
    report = small_report()
    for entry in report["results"]:
        if entry["variant"] == "product":
            entry["median_pct"] = 10.0 if entry["corner"] == "tt_025C_1v80" else 10.01
    assert extraction.cell_verdict(report, "demo_inv", "tt_025C_1v80") == "meets"
    assert extraction.cell_verdict(report, "demo_inv", "tt_100C_1v80") == "misses"
    assert extraction.cell_verdict(report, "demo_inv", "ss_100C_1v60") == "misses"


def test_a_grid_for_each_load_index():
    def entry(loads):
        return {"tables": {"cell_rise": {"index_1": np.array([1e-11, 1e-10]), "index_2": np.array(loads)}}}

    same = extraction.kit_grids([entry([5e-16, 1.3e-15]), entry([5e-16, 1.3e-15])])
    assert len(same) == 1
    two = extraction.kit_grids([entry([5e-16, 1.302e-15]), entry([5e-16, 1.303e-15])])
    assert [grid[1][1] for grid in two] == [1.302e-15, 1.303e-15]


def test_render_from_a_record_and_from_a_garbled_one(tmp_path):
    import json
    record, report = tmp_path / "study.json", tmp_path / "report.md"
    record.write_text(json.dumps(small_report()))
    assert extraction.main(["--render", str(record), "--report", str(report)]) == 0
    assert "at commit abc1234" in report.read_text()
    record.write_text('{"commit": "abc1234", "results": [')
    assert extraction.main(["--render", str(record), "--report", str(tmp_path / "other.md")]) == 1
    assert not (tmp_path / "other.md").exists()
    old = small_report()
    old["slow"] = "ss_100C_1v60"
    del old["corners"]
    record.write_text(json.dumps(old))
    assert extraction.main(["--render", str(record), "--report", str(tmp_path / "other.md")]) == 1
    assert not (tmp_path / "other.md").exists()


# Step of each pin

def test_swept_pins_keep_their_corners_rule_and_the_others_take_the_studys(tmp_path, monkeypatch):
    path = tmp_path / "step.toml"
    path.write_text('[sky130_fd_sc_hd.sky130_fd_sc_hd__mux2i_2.S.tt_100C_1v80]\nsteps_per_window = 300\n'
                    'options = "chgtol=1e-20 trtol=0.03"\nsingle_error = 0.002\n'
                    '[sky130_fd_sc_hd.sky130_fd_sc_hd__mux2i_2.S.ss_100C_1v60]\nsteps_per_window = 500\n'
                    'options = ""\nsingle_error = 0.001\n')
    monkeypatch.setattr(characterise, "STEP_RULE", path)
    kit = load_kit("sky130_fd_sc_hd")
    cell = "sky130_fd_sc_hd__mux2i_2"
    rules = extraction.study_rules(kit, cell, ["A0", "S"], kit.corner("tt_100C_1v80"), 2)
    assert (rules["S"].steps_per_window, rules["S"].options) == (600, "chgtol=1e-20 trtol=0.03")
    assert rules["A0"] == dataclasses.replace(extraction.STUDY_RULE, steps_per_window=2000)
    assert extraction.study_rules(kit, cell, ["S"], kit.corner("ss_100C_1v60"))["S"].steps_per_window == 500
    # The typical is no aging base, so it takes the finer of the two.
    assert extraction.study_rules(kit, cell, ["S"], kit.corner("tt_025C_1v80"))["S"].steps_per_window == 500

    path.write_text('[sky130_fd_sc_hd.sky130_fd_sc_hd__mux2i_2.S.tt_100C_1v80]\nsteps_per_window = 300\n'
                    'options = ""\nsingle_error = 0.002\n')
    with pytest.raises(extraction.StudyError, match="ss_100C_1v60"):
        extraction.study_rules(kit, cell, ["S"], kit.corner("ss_100C_1v60"))

    path.write_text("[sky130_fd_sc_hd.sky130_fd_sc_hd__mux2i_2.S\n")
    with pytest.raises(extraction.StudyError, match="cannot read"):
        extraction.study_rules(kit, cell, ["S"], kit.corner("tt_025C_1v80"))
