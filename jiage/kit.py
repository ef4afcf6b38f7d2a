# ----------------------------------------------------------------------
#  kit.py   kit description, Liberty views and build paths
# ----------------------------------------------------------------------

import dataclasses
import os
import re
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent

# The project's own build folder wherever the run is started, unless JIAGE_BUILD names another
BUILD = Path(os.environ.get("JIAGE_BUILD", ROOT / "build"))

# The shipped profile, whose build writes the fresh corners and their grids
SHIPPED_PROFILE = "eol10y"
PROFILE_NAME    = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class KitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    supply_v: float
    temperature_c: float
    typical: bool = False
    profile: str | None = None
    fresh: str | None = None
    header: str | None = None

    @property
    def aged(self):
        return self.profile is not None


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None


@dataclasses.dataclass
class CellView:
    name: str
    pins: list
    area_um2: float
    index_1: list
    index_2: list
    power_index_1: list

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]


def expand(text):
    if "PDK_ROOT" in text and "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    return os.path.expandvars(text)


# Kit description

@dataclasses.dataclass
class Kit:
    """A kit's fresh corners and the aged corners of one mission profile, one at each aging base, the shipped
    profile's unless another is chosen with for_profile."""
    name: str
    data: dict
    corners: list

    @property
    def aging_bases(self):
        return [self.corner(name) for name in self.data["aging_bases"]]

    def aged_corner(self, profile, base):
        """The aged corner of a profile at one aging base, at the base's conditions and named after both."""
        if not PROFILE_NAME.fullmatch(profile):
            raise KitError(f"profile name {profile!r} cannot name a corner: it must be a letter followed by "
                           f"letters, digits or underscores")
        return Corner(f"{base.name}_{profile}", base.section, base.supply_v, base.temperature_c,
                      profile=profile, fresh=base.name, header=base.header or base.name)

    def aged_corners(self, profile):
        return [self.aged_corner(profile, base) for base in self.aging_bases]

    def for_profile(self, profile):
        """The same kit with the aged corners of another profile in place of the shipped one's."""
        fresh = [corner for corner in self.corners if not corner.aged]
        return dataclasses.replace(self, corners=fresh + self.aged_corners(profile))

    @property
    def cells(self):
        return list(self.data["cells"])

    @property
    def built(self):
        return list(self.data["built"])

    def shared_grids(self, cell):
        """The input pins of a cell whose side states take one grid, the union of theirs, because the largest-state
        shift missed on the states' own grids. Each entry is CELL/PIN."""
        found = []
        for entry in self.data.get("shared_grids", []):
            name, _, pin = str(entry).partition("/")
            if name not in self.cells or not pin:
                raise KitError(f"kit {self.name}: shared_grids entry {entry!r} is not CELL/PIN of one of its cells")
            if name == cell:
                found.append(pin)
        return found

    @property
    def nominal_supply_v(self):
        return float(self.data["nominal_supply"])

    @property
    def tox_nm(self):
        return float(self.data["tox_nm"])

    @property
    def pmos(self):
        return list(self.data["pmos"])

    @property
    def nmos(self):
        return list(self.data["nmos"])

    @property
    def supplies(self):
        """Every supply and well port with its level, as multiples of the supply."""
        levels = {self.data["power"]: 1.0, self.data["ground"]: 0.0}
        if "nwell" in self.data:
            levels[self.data["nwell"]] = 1.0
            levels[self.data["pwell"]] = 0.0
        return levels

    def deck_nodes(self, ports):
        """The deck's node for each port of a cell: supply and well ports on vdd or 0, signals by name."""
        nodes = {name: ("vdd" if level else "0") for name, level in self.supplies.items()}
        return [nodes.get(port, port) for port in ports]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KitError(f"kit {self.name} has no corner {name}")

    def path(self, key, **fields):
        return Path(expand(self.data[key].format(**fields)))

    def library_name(self, corner):
        return self.data["library"].format(corner=corner.name)

    # Simulation header

    def model_lines(self, corner):
        lines = [f".lib {self.path('models')} {corner.section}"]
        if self.data.get("scale", 1.0) != 1.0:
            lines.append(f".option scale={self.data['scale']:g}")
        return lines

    def spiceinit(self):
        return "\n".join(expand(line) for line in self.data["spiceinit"]) + "\n"

    def environment(self):
        extra = {"OMP_NUM_THREADS": "1"}
        if self.data["signoff_kit"] == "ihp-sg13g2":
            extra["PDK"] = "ihp-sg13g2"
        return extra

    # Shipped views

    def shipped_liberty(self, corner):
        name = corner.header or corner.name
        path = self.path("liberty", corner=name)
        if not path.exists():
            raise KitError(f"kit {self.name} ships no Liberty for {name} ({path})")
        return path

    def cell_view(self, cell, corner):
        if cell not in self.cells:
            raise KitError(f"kit {self.name} has no cell {cell}")
        library = read_liberty_cell(self.shipped_liberty(corner), cell)
        group = library.get_group("cell", cell)
        pins = []
        index_1 = index_2 = power_index_1 = None
        for pin in group.get_groups("pin"):
            name = str(pin.args[0]).strip('"')
            function = pin.get("function")
            three_state = pin.get("three_state")
            pins.append(Pin(name, str(pin["direction"]).strip('"'),
                            str(function).strip('"') if function is not None else None,
                            str(three_state).strip('"') if three_state is not None else None))
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise"):
                    index_1 = table.get_array("index_1")[0].tolist()
                    index_2 = table.get_array("index_2")[0].tolist()
            for power in pin.get_groups("internal_power"):
                for table in power.get_groups("rise_power"):
                    power_index_1 = table.get_array("index_1")[0].tolist()
        if index_1 is None:
            raise KitError(f"{cell} has no cell_rise table in {self.shipped_liberty(corner)}")
        return CellView(cell, pins, lef_area_um2(self.path("lef"), cell), index_1, index_2, power_index_1 or index_1)

    def pins_by_cell(self, corner):
        return {cell: self.cell_view(cell, corner).inputs for cell in self.cells}

    # Build paths

    def netlist_path(self, corner, cell):
        """The netlist that characterisation and signoff simulate at a fresh corner, or signoff at an aged one."""
        return BUILD / "netlist" / corner.name / f"{cell}.sp"

    def characterised_netlist(self, corner, cell):
        if corner.aged:
            return BUILD / "aged" / corner.name / f"{cell}.sp"
        return self.netlist_path(corner, cell)

    def liberty_out(self, corner):
        return BUILD / "lib" / f"{self.library_name(corner)}.lib"

    def tables_out(self, corner, cell):
        return BUILD / "tables" / corner.name / f"{cell}.json"


def load_kit(name):
    path = Path(name)
    if path.suffix != ".toml":
        path = ROOT / "kits" / f"{name}.toml"
    if not path.exists():
        known = ", ".join(sorted(entry.stem for entry in (ROOT / "kits").glob("*.toml")))
        raise KitError(f"no kit named {name} (looked for {path}); the kits are {known}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    try:
        corners = [Corner(entry["name"], entry["section"], float(entry["supply"]), float(entry["temperature"]),
                          entry.get("typical", False), header=entry.get("header"))
                   for entry in data["corner"]]
    except KeyError as error:
        raise KitError(f"{path}: a corner has no {error.args[0]}") from None
    aged = [entry["name"] for entry in data["corner"] if set(entry) & {"profile", "fresh"}]
    if aged:
        raise KitError(f"{path}: corner {aged[0]} is listed for a profile; a kit names its aging_bases once and "
                       f"each profile's aged corners are derived from them")
    check_bases(path, data, [corner.name for corner in corners])
    kit = Kit(data["name"], data, corners)
    return kit.for_profile(SHIPPED_PROFILE)


def check_bases(path, data, names):
    bases = data.get("aging_bases")
    if not isinstance(bases, list) or not bases or not all(isinstance(base, str) for base in bases):
        raise KitError(f"{path}: aging_bases must list the names of the fresh corners that a profile ages")
    for base in bases:
        if base not in names:
            raise KitError(f"{path}: aging base {base!r} is not one of its corners")
        if bases.count(base) > 1:
            raise KitError(f"{path}: aging base {base} is listed twice")


def all_kits():
    return [load_kit(path) for path in sorted((ROOT / "kits").glob("*.toml"))]


# Liberty and LEF reading

def liberty_cell_start(text, cell):
    """Where the cell group of a cell opens in Liberty text, or None."""
    return re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)


def read_liberty_cell(path, cell):
    """Parse the library header and one cell group, so the 13 MB sky130 file need not be parsed whole."""
    text = Path(path).read_text()
    start = liberty_cell_start(text, cell)
    if not start:
        raise KitError(f"{path} has no cell {cell}")
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    depth, end = 0, start.end() - 1
    for end in range(start.end() - 1, len(text)):
        if text[end] == "{":
            depth += 1
        elif text[end] == "}":
            depth -= 1
            if depth == 0:
                break
    body = text[:first.start()] + text[start.start():end + 1] + "\n}\n"
    return parse_liberty(body)


def read_liberty_header(path):
    text = Path(path).read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    return text[:first.start()] + "\n}\n"


def lef_area_um2(path, cell):
    text = Path(path).read_text()
    found = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}", text, re.M | re.S)
    if not found:
        raise KitError(f"{path} has no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", found[1])
    return round(float(size[1]) * float(size[2]), 6)
