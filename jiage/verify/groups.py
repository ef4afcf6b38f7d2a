# ----------------------------------------------------------------------
#  groups.py   the same timing groups at every corner of a kit
# ----------------------------------------------------------------------

# OpenSTA pairs a cell's timing groups across corners by related pin, sense
# and sdf_cond, and times a corner that lacks a group with the link
# library's arc, so a group missing at one corner puts another corner's
# values there without an error.

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from jiage.kit import all_kits, load_kit

PASS = "TIMING GROUPS PASS"
FAIL = "TIMING GROUPS FAIL"


class GroupError(ValueError):
    pass


def text_of(value):
    return None if value is None else re.sub(r"\s+", "", str(value).strip().strip('"'))


def cell_groups(path):
    """Each cell's timing groups as {cell: {(output, related_pin, timing_type, timing_sense, when, sdf_cond)}}."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise GroupError(f"cannot read {path} ({error.strerror})") from None
    except Exception as error:
        raise GroupError(f"cannot parse {path} ({str(error).splitlines()[0][:120]})") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = text_of(cell.args[0])
        keys = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                keys.append((text_of(pin.args[0]), text_of(timing.get("related_pin")),
                             text_of(timing.get("timing_type")) or "combinational", text_of(timing.get("timing_sense")),
                             text_of(timing.get("when")), text_of(timing.get("sdf_cond"))))
        if len(set(keys)) != len(keys):
            raise GroupError(f"{path} {name} has two timing groups with the same pins, type, sense and conditions")
        found[name] = set(keys)
    if not found:
        raise GroupError(f"{path} holds no cell")
    return found


def label(key):
    output, related_pin, timing_type, sense, when, sdf_cond = key
    return f"{related_pin}>{output} {timing_type} {sense} when {when} sdf_cond {sdf_cond}"


def compare(libraries):
    """Lines naming each group of a cell that one corner lacks while another corner of the kit has it, from
    libraries as {corner: {cell: groups}}."""
    misses = []
    cells = sorted({cell for groups in libraries.values() for cell in groups})
    for cell in cells:
        holding = {corner: groups[cell] for corner, groups in libraries.items() if cell in groups}
        every = set().union(*holding.values())
        for corner, groups in holding.items():
            for key in sorted(every - groups, key=str):
                others = [name for name, found in holding.items() if key in found]
                misses.append(f"{cell} at {corner} lacks {label(key)}, which {', '.join(others)} writes")
    return misses


def written(kit):
    """The kit's written Liberty of each corner, by corner name."""
    return {corner.name: kit.liberty_out(corner) for corner in kit.corners if kit.liberty_out(corner).exists()}


def run(kit_names=None):
    kits = [load_kit(name) for name in kit_names] if kit_names else all_kits()
    failed = False
    for kit in kits:
        paths = written(kit)
        if not paths:
            print(f"{kit.name}: no written Liberty in {kit.liberty_out(kit.corners[0]).parent}")
            failed = True
            continue
        libraries = {corner: cell_groups(path) for corner, path in paths.items()}
        misses = compare(libraries)
        for line in misses:
            print(f"{kit.name}: {line}")
        groups = sum(len(found) for cells in libraries.values() for found in cells.values())
        print(f"{kit.name}: {len(paths)} corners, {groups} timing groups, {len(misses)} missing")
        failed |= bool(misses)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.verify.groups",
                                     description="Compare each cell's timing groups across the written corners of "
                                                 "a kit.")
    parser.add_argument("--kit", nargs="+", metavar="NAME", help="kits to compare, every kit when left out")
    arguments = parser.parse_args(argv)
    try:
        code = run(arguments.kit)
    except Exception as error:
        print(f"timing groups cannot be compared, {type(error).__name__}: {error}")
        code = 1
    print(PASS if code == 0 else FAIL)
    return code


if __name__ == "__main__":
    sys.exit(main())
