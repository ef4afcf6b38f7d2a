# ----------------------------------------------------------------------
#  leftout.py   cells and corners that signoff/pending leaves out
# ----------------------------------------------------------------------

import dataclasses
import tomllib
import typing
from pathlib import Path

from jiage.kit import ROOT, SHIPPED_PROFILE, KitError, all_kits, load_kit

PENDING = ROOT / "signoff" / "pending"
EVERY = "*"


class LeftOutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    """One liberty row of the list. Its copy at another profile's aged corner names the aging base they share."""
    line: int
    key: str
    reason: str
    configuration: str
    kit: str
    cell: str | None
    corner: str
    base: str | None = None

    def covers(self, cell, corner):
        return self.corner in (EVERY, corner) and self.cell in (None, EVERY, cell)

    @property
    def source(self):
        return self.key + (f", at every profile's aged corner on {self.base}" if self.base else "")


# Configurations

def configuration_kit(name, root, kits):
    """The jiage kit behind a signoff configuration, through its included limits file's kit key."""
    path = root / "signoff" / f"{name}.toml"
    if name.endswith(".limits") or not path.is_file():
        raise LeftOutError(f"no signoff configuration {name} ({path})")
    try:
        include = tomllib.loads(path.read_text()).get("include")
        if not isinstance(include, str):
            raise LeftOutError(f"{path} includes no limits file")
        limits = root / include
        signoff_kit = tomllib.loads(limits.read_text()).get("kit")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LeftOutError(f"configuration {name}: {error}") from None
    if not isinstance(signoff_kit, str):
        raise LeftOutError(f"{limits} names no kit")
    found = [kit for kit in kits if kit.data.get("signoff_kit") == signoff_kit]
    if len(found) != 1:
        raise LeftOutError(f"configuration {name} names kit {signoff_kit} in {limits}, "
                           f"which {len(found)} jiage kits carry as signoff_kit")
    return found[0]


# Rows

def read_row(text, where, line, root, kits, configurations):
    """One liberty row, checked against its kit, or None for a row with another key."""
    parts = text.split(None, 1)
    key = parts[0]
    fields = key.split(":")
    if len(fields) < 2 or fields[1] != "liberty":
        return None
    where = f"{where} line {line} ({key})"
    if len(fields) != 3:
        raise LeftOutError(f"{where}: a liberty key is NAME:liberty:CELL/CORNER/present or NAME:liberty:CORNER/present")
    if len(parts) < 2:
        raise LeftOutError(f"{where}: no reason is given")
    name, _, part = fields
    pieces = part.split("/")
    if len(pieces) not in (2, 3) or pieces[-1] != "present" or not all(pieces):
        raise LeftOutError(f"{where}: the part left out must be CELL/CORNER/present or CORNER/present")

    if name not in configurations:
        try:
            configurations[name] = configuration_kit(name, root, kits)
        except LeftOutError as error:
            raise LeftOutError(f"{where}: {error}") from None
    kit = configurations[name]
    cell = pieces[0] if len(pieces) == 3 else None
    corner = pieces[-2]
    if cell not in (None, EVERY) and cell not in kit.cells:
        raise LeftOutError(f"{where}: kit {kit.name} has no cell {cell}")
    if corner != EVERY and corner not in [entry.name for entry in kit.corners]:
        raise LeftOutError(f"{where}: kit {kit.name} has no corner {corner}")
    return Row(line, key, parts[1].strip(), name, kit.name, cell, corner)


def rows(path=None, root=ROOT):
    """Every liberty row of the list, each checked. Any row that cannot be read stops the reading."""
    path = Path(path or PENDING)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LeftOutError(f"cannot read the pending list: {error}") from None
    try:
        kits = all_kits()
    except KitError as error:
        raise LeftOutError(f"cannot read the kits: {error}") from None
    where = path.relative_to(root) if path.is_relative_to(root) else path
    found, configurations = [], {}
    for number, text in enumerate(lines, 1):
        if text.strip():
            row = read_row(text, where, number, root, kits, configurations)
            if row is not None:
                found.append(row)
    return found


def holding(row, cell, corner, shipped):
    """The row as it holds for a cell at a corner, or None. A row of the shipped profile's aged corner also holds at
    every other profile's aged corner on the same base, as a copy that names the base, because no CI run checks a
    user's corner."""
    if row.covers(cell, corner.name):
        return row
    if corner.aged and shipped.get(row.corner) == corner.fresh and row.covers(cell, row.corner):
        return dataclasses.replace(row, base=corner.fresh)
    return None


def left_out(kit, path=None, root=ROOT):
    """For every corner of a kit, each cell that the list leaves out there and the first row that does so."""
    listed = [row for row in rows(path, root) if row.kit == kit.name]
    shipped = {kit.aged_corner(SHIPPED_PROFILE, base).name: base.name for base in kit.aging_bases}
    found = {}
    for corner in kit.corners:
        found[corner.name] = {}
        for cell in kit.cells:
            for row in listed:
                held = holding(row, cell, corner, shipped)
                if held is not None:
                    found[corner.name][cell] = held
                    break
    return found


# Cells written at each corner

class Leaving(typing.NamedTuple):
    """The row that leaves a cell out of a corner, and the fresh twin's name where the row is the twin's."""
    row: Row
    twin: str | None

    @property
    def source(self):
        return self.row.source + (f", at its fresh twin {self.twin}" if self.twin else "")


@dataclasses.dataclass(frozen=True)
class CornerCells:
    written: dict
    listed: dict

    def not_written(self, corner):
        """Each cell that the list keeps out of a corner, with its row."""
        return {cell: leaving for cell, leaving in self.listed[corner].items() if cell not in self.written[corner]}


def corner_cells(kit, cells=None, forced=(), path=None, root=ROOT, left=None):
    """The cells written at every corner of a kit, out of the given cells or else the built ones, and the row
    that leaves out each other cell. An aged corner also loses every cell that its fresh twin loses. At the
    corners named in forced, the given cells are written whatever the list says, and their rows are still given.
    Rows that left_out has already read can be passed as left, so the list is not read again."""
    cells = kit.built if cells is None else list(cells)
    if left is None:
        left = left_out(kit, Path(path or PENDING), root)

    # Fresh corners first, so that each aged corner finds its twin's rows
    listed = {}
    for corner in sorted(kit.corners, key=lambda corner: corner.aged):
        own = left[corner.name]
        listed[corner.name] = {cell: Leaving(own[cell], None) for cell in cells if cell in own}
        if corner.aged:
            twin = kit.corner(corner.fresh).name
            for cell, leaving in listed[twin].items():
                listed[corner.name].setdefault(cell, Leaving(leaving.row, twin))

    listed = {corner.name: listed[corner.name] for corner in kit.corners}
    written = {name: [cell for cell in cells if name in forced or cell not in found] for name, found in listed.items()}
    return CornerCells(written, listed)


# Cells that a check takes

def selection(kit_names=None, cells=None, corners=None, aged=True, profile=None):
    """Each corner with the cells that a check takes there, and each cell that the list keeps out of a corner, as
    (kit, corner, cells) and (kit, corner, cell, leaving). Named cells are taken where the list leaves them in, and
    at a corner that corners names whatever the list says, as a build with the same words writes them. With aged,
    only aged corners are taken. A profile name puts that profile's aged corners in place of the shipped one's."""
    kits = [load_kit(name) for name in kit_names] if kit_names else all_kits()
    if profile is not None:
        kits = [kit.for_profile(profile) for kit in kits]
    unknown = sorted(set(cells or ()) - {cell for kit in kits for cell in kit.cells})
    if unknown:
        raise KitError(f"no selected kit has cell {', '.join(unknown)}")
    unknown = sorted(set(corners or ()) - {corner.name for kit in kits for corner in kit.corners})
    if unknown:
        raise KitError(f"no selected kit has corner {', '.join(unknown)}")
    found, skipped = [], []
    for kit in kits:
        chosen = [cell for cell in cells if cell in kit.cells] if cells else kit.built
        by_corner = corner_cells(kit, chosen, set(corners or ()) if cells else ())
        for corner in kit.corners:
            if (aged and not corner.aged) or (corners and corner.name not in corners):
                continue
            if by_corner.written[corner.name]:
                found.append((kit, corner, by_corner.written[corner.name]))
            skipped.extend((kit, corner, cell, leaving) for cell, leaving in by_corner.not_written(corner.name).items())
    return found, skipped
