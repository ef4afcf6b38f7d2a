# ----------------------------------------------------------------------
#  logic_threshold.py   inverter switching voltage, fresh and aged
# ----------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from jiage import characterise, cli, leftout, logic, models, spice, waveform
from jiage.kit import BUILD, ROOT, KitError, all_kits, load_kit
from jiage.netlist import NetlistError, read_subcircuit

SWEEP_STEP_V = 0.25e-3
WAVE         = "vtc.data"
TWIN_SUFFIX  = "__twin"
TAGS         = ("m0", "m1")


class StudyError(RuntimeError):
    pass


# Switching voltage

def threshold_v(inputs, outputs):
    """The input voltage at which the output equals the input, by linear interpolation of output minus input
    between the two sweep points around it. The output must start above the input and end below it, crossing
    it once."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 2:
        raise StudyError(f"a transfer curve needs equal rows of at least two inputs and outputs, not "
                         f"{inputs.shape} and {outputs.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise StudyError("the transfer curve holds a value that is not a number")
    if np.any(np.diff(inputs) <= 0):
        raise StudyError("the transfer curve's input does not rise from point to point")

    difference = outputs - inputs
    if difference[0] <= 0 or difference[-1] >= 0:
        raise StudyError(f"the output does not fall through the input between {inputs[0]:.4g} and "
                         f"{inputs[-1]:.4g} V (output minus input {difference[0]:.4g} V at the first point, "
                         f"{difference[-1]:.4g} V at the last)")
    falling = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    rising = np.flatnonzero((difference[:-1] <= 0) & (difference[1:] > 0))
    if len(falling) != 1 or len(rising):
        raise StudyError(f"the output crosses the input {len(falling) + len(rising)} times, not once")
    index = int(falling[0])
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(inputs[index] + share * (inputs[index + 1] - inputs[index]))


def hand_shift_s(shift_v, slew_s, supply_v, input_edge):
    """Delay shift of an inverting cell that a switching-voltage shift alone gives, for a slow input ramp that
    runs rail to rail in slew / 0.6: a rising input reaches a lower switching voltage earlier, a falling one
    later."""
    if input_edge not in ("rise", "fall"):
        raise StudyError(f"an input edge is rise or fall, not {input_edge!r}")
    rate_v_s = supply_v * characterise.SLEW_SHARE / slew_s
    return (shift_v if input_edge == "rise" else -shift_v) / rate_v_s


# Cells

def not_measured(view):
    """Why a cell has no switching voltage here, or None for a single-input inverting cell."""
    if len(view.inputs) != 1:
        return f"it has {len(view.inputs)} inputs, and the switching voltage is taken for a single input"
    if len(view.outputs) != 1:
        return f"it has {len(view.outputs)} outputs"
    arcs = logic.arcs(view)
    if not arcs or any(arc.sense != "negative_unate" for arc in arcs):
        return "its output does not invert its input"
    return None


def aged_corners(kit):
    return [corner for corner in kit.corners if corner.aged]


def folder():
    return BUILD / "studies" / "logic_threshold"


# Deck

def vtc_deck(kit, corner, cell, view, fresh_netlist, aged_netlist, step_v=SWEEP_STEP_V):
    """The input of both twins swept from ground to the supply at the aged corner's conditions."""
    for path in (fresh_netlist, aged_netlist):
        if not Path(path).exists():
            raise StudyError(f"{path} is missing; run make library first")
    twin_name = f"{cell}{TWIN_SUFFIX}"
    twin = characterise.twin_netlist(aged_netlist, cell, twin_name, folder() / corner.name)
    pin, output = view.inputs[0], view.outputs[0].name
    lines, shared = models.product_lines(kit, corner)
    duts = []
    for tag, netlist, subcircuit, label in ((TAGS[0], Path(fresh_netlist), cell, corner.fresh),
                                            (TAGS[1], twin, twin_name, corner.name)):
        models.check_netlist(kit, netlist, subcircuit)
        ports = kit.deck_nodes(read_subcircuit(netlist, subcircuit).ports)
        if pin not in ports or output not in ports:
            raise StudyError(f"{netlist}: {subcircuit} has no port {pin if pin not in ports else output}")
        nodes = [f"{node}_{tag}" if node == output else node for node in ports]
        duts.append({"tag": tag, "netlist": netlist, "subcircuit": subcircuit, "nodes": nodes,
                     "corner": label, "output": f"{output}_{tag}"})
    text = spice.render("vtc.sp.j2", cell=cell, corner=corner.name, models=lines, duts=duts,
                        temperature=corner.temperature_c, supply=corner.supply_v, pin=pin,
                        step=spice.engineering(step_v), wave=WAVE)
    deck = spice.Deck(f"{cell} transfer curve {corner.fresh}+{corner.name}", text, kit,
                      [dut["netlist"] for dut in duts], shared, len(duts))
    return deck, pin, output


def read_thresholds(deck, pin, output):
    """The switching voltage of the fresh and the aged twin from the deck's written sweep."""
    path = deck.folder / WAVE
    try:
        wave = waveform.read(path)
    except waveform.WaveformError as error:
        raise StudyError(f"deck {deck.name}: {error}") from None
    found = []
    for tag in TAGS:
        for vector in (f"v({pin})".lower(), f"v({output}_{tag})".lower()):
            if vector not in wave:
                raise StudyError(f"deck {deck.name}: {path} holds no vector {vector}")
        try:
            found.append(threshold_v(wave[f"v({pin})".lower()], wave[f"v({output}_{tag})".lower()]))
        except StudyError as error:
            raise StudyError(f"deck {deck.name}, {output}_{tag}: {error}") from None
    return found


# Study

def plan(kits):
    """Every cell written at every aged corner, each with its deck or the reason it has none."""
    entries = []
    for kit in kits:
        written = leftout.corner_cells(kit).written
        for corner in aged_corners(kit):
            base = kit.corner(corner.fresh)
            for cell in written[corner.name]:
                view = kit.cell_view(cell, base)
                entry = {"kit": kit.name, "cell": cell, "corner": corner.name, "fresh_corner": base.name,
                         "section": corner.section, "supply_v": corner.supply_v,
                         "temperature_c": corner.temperature_c}
                reason = not_measured(view)
                if reason:
                    entries.append(({**entry, "measured": False, "reason": reason}, None))
                    continue
                fresh, aged = kit.netlist_path(base, cell), kit.characterised_netlist(corner, cell)
                deck, pin, output = vtc_deck(kit, corner, cell, view, fresh, aged)
                entry |= {"measured": True, "pin": pin, "output": output,
                          "fresh_netlist": str(fresh), "aged_netlist": str(aged),
                          "fresh_netlist_sha256": cli.file_sha256(fresh),
                          "aged_netlist_sha256": cli.file_sha256(aged)}
                entries.append((entry, (deck, pin, output)))
    return entries


def run(kits):
    entries = plan(kits)
    decks = [found[0] for _, found in entries if found]
    spice.run_all(decks, stage="transfer curves")
    cells = []
    for entry, found in entries:
        if found:
            fresh_v, aged_v = read_thresholds(*found)
            entry |= {"fresh_v": fresh_v, "aged_v": aged_v, "shift_v": aged_v - fresh_v}
        cells.append(entry)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    return {"generator": "jiage/studies/logic_threshold.py", "command": "python3 -m jiage.studies.logic_threshold",
            "commit": commit, "kits": [kit.name for kit in kits], "sweep_step_v": SWEEP_STEP_V,
            "slew_share": characterise.SLEW_SHARE, "cells": cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.studies.logic_threshold",
                                     description="Switching voltage of each inverting cell at each aged corner, "
                                                 "fresh and aged.")
    parser.add_argument("--kit", action="append", help="a kit to measure (default every kit)")
    arguments = parser.parse_args(argv)
    try:
        kits = [load_kit(name) for name in arguments.kit] if arguments.kit else all_kits()
        record = run(kits)
    except (StudyError, KitError, NetlistError, logic.LogicError, leftout.LeftOutError, spice.SpiceError) as error:
        print(f"logic threshold study failed: {error}", file=sys.stderr)
        return 1

    out = BUILD / "studies" / "logic_threshold.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    for entry in record["cells"]:
        if entry["measured"]:
            print(f"{entry['cell']} at {entry['corner']}: V_inv {entry['fresh_v'] * 1e3:.2f} mV fresh, "
                  f"{entry['aged_v'] * 1e3:.2f} mV aged, shift {entry['shift_v'] * 1e3:+.2f} mV")
        else:
            print(f"{entry['cell']} at {entry['corner']}: not measured, because {entry['reason']}")
    print(f"written {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
