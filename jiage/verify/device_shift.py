# ----------------------------------------------------------------------
#  device_shift.py   product series sources against the reference
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jiage import leftout
from jiage.kit import KitError

RELATIVE_BOUND = 0.05
FLOOR_V        = 1e-4

SOURCE = re.compile(r"Vage_(\S+)\s+(\S+)\s+(\S+)\s+DC\s+(\S+)\s*$", re.I)


class DeviceShiftError(ValueError):
    pass


# Series sources

def read_sources(path):
    """Series gate source of every PMOS in an aged netlist, in volts."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceShiftError(f"cannot read {path} ({error.strerror})") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    sources = {}
    for number, line in enumerate(lines, 1):
        if not line.lower().startswith("vage_"):
            continue
        found = SOURCE.match(line)
        if not found or found[2] != f"{found[1]}__g":
            raise DeviceShiftError(f"{path}: cannot parse source {line!r}")
        try:
            value_v = float(found[4])
        except ValueError:
            raise DeviceShiftError(f"{path}: source {line!r} has no numeric value") from None
        if not math.isfinite(value_v):
            raise DeviceShiftError(f"{path}: source {line!r} is not a finite value")
        if found[1] in sources:
            raise DeviceShiftError(f"{path}: device {found[1]} has two sources")
        sources[found[1]] = value_v
    if not sources:
        raise DeviceShiftError(f"{path} holds no aging source")
    return sources


# Comparison

@dataclass(frozen=True)
class Row:
    device:      str
    product_v:   float
    reference_v: float

    @property
    def error_v(self):
        return abs(self.product_v - self.reference_v)

    @property
    def bound_v(self):
        return max(RELATIVE_BOUND * abs(self.reference_v), FLOOR_V)

    @property
    def passed(self):
        return self.error_v <= self.bound_v

    @property
    def usage(self):
        return self.error_v / self.bound_v


def compare(product, reference):
    only_product = sorted(set(product) - set(reference))
    only_reference = sorted(set(reference) - set(product))
    if only_product or only_reference:
        parts = []
        if only_product:
            parts.append(f"only the product has {', '.join(only_product)}")
        if only_reference:
            parts.append(f"only the reference has {', '.join(only_reference)}")
        raise DeviceShiftError(" and ".join(parts))
    return [Row(device, product[device], reference[device]) for device in reference]


def check_cell(product_path, reference_path):
    return compare(read_sources(product_path), read_sources(reference_path))


def worst(rows):
    """The row that uses the most of its bound."""
    if not rows:
        raise DeviceShiftError("no device to compare")
    return max(rows, key=lambda row: row.usage)


# Report

def row_text(row):
    verdict = "pass" if row.passed else "FAIL"
    return (f"  {row.device:<10} {row.product_v * 1e3:10.4f} {row.reference_v * 1e3:10.4f} "
            f"{row.error_v * 1e3:9.4f} {row.bound_v * 1e3:9.4f}  {verdict}")


HEADING = (f"  {'device':<10} {'product':>10} {'reference':>10} {'error':>9} {'bound':>9}\n"
           f"  {'':<10} {'mV':>10} {'mV':>10} {'mV':>9} {'mV':>9}")


def jobs(kit_names, cells, corners=None):
    """Each aged corner and cell to check, and each cell that the pending list keeps out of an aged corner."""
    found, skipped = leftout.selection(kit_names, cells, corners)
    return [(kit, corner, cell) for kit, corner, chosen in found for cell in chosen], skipped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiage.verify.device_shift",
                                     description="Compare each PMOS series source with the reference writer's.")
    parser.add_argument("--kit", nargs="+", metavar="NAME", help="kits to check, every kit when left out")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells to check, the built cells when left out; a cell is checked where the build "
                             "writes it")
    parser.add_argument("--corners", nargs="+", metavar="CORNER",
                        help="aged corners to check, every aged corner when left out")
    arguments = parser.parse_args(argv)

    try:
        selected, skipped = jobs(arguments.kit, arguments.cells, arguments.corners)
    except (KitError, leftout.LeftOutError) as error:
        print(f"device shift: FAIL, {error}")
        return 1
    for kit, corner, cell, leaving in skipped:
        print(f"{kit.name} {corner.name} {cell} not checked, the pending list leaves it out ({leaving.source})")
    if not selected:
        print("device shift: FAIL, no aged corner and cell to check")
        return 1

    rows, broken = [], []
    for kit, corner, cell in selected:
        print(f"{kit.name} {corner.name} {cell}")
        try:
            cell_rows = check_cell(kit.characterised_netlist(corner, cell), kit.netlist_path(corner, cell))
        except DeviceShiftError as error:
            print(f"  cannot check, {error}")
            broken.append(cell)
            continue
        print(HEADING)
        for row in cell_rows:
            print(row_text(row))
        rows.extend((f"{corner.name} {cell}", row) for row in cell_rows)

    failed = [row for _, row in rows if not row.passed]
    if rows:
        place, row = max(rows, key=lambda item: item[1].usage)
        print(f"worst {place} {row.device}, error {row.error_v * 1e3:.4f} mV against a bound "
              f"of {row.bound_v * 1e3:.4f} mV ({row.usage:.0%} of it)")
    if failed or broken:
        print(f"device shift: FAIL, {len(failed)} of {len(rows)} devices outside the bound, "
              f"{len(broken)} cells not checked")
        return 1
    print(f"device shift: PASS, {len(rows)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
