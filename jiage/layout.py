# ----------------------------------------------------------------------
#  layout.py   sa, sb and sd of sky130 cell devices
# ----------------------------------------------------------------------

import dataclasses
import functools
import re
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "nwell": (64, 20),
    "hvtp":  (78, 44),
    "lvtn":  (125, 44),
    "psdm":  (94, 20),
    "nsdm":  (93, 44),
    "hvi":   (75, 20),
}

GDS_HEADER = b"\x00\x06\x00\x02"
SIM_TECH = "sky130A"
SIM_UNIT_UM = {"500000": 0.005}
SIM_RECORDS = {"R", "C", "N", "A", "="}


class LayoutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Gate:
    model: str
    x_um: float
    y_um: float
    w_um: float
    l_um: float
    sa: float
    sb: float
    sd: float

    def describe(self):
        return f"{self.model} gate at ({self.x_um:g}, {self.y_um:g}) um"


@dataclasses.dataclass(frozen=True)
class Run:
    """The OD through one strip of a gate's width, along the channel."""
    bottom: int
    top: int
    start: int
    end: int


@dataclasses.dataclass(frozen=True)
class SimDevice:
    number: int
    gate: str
    source: str
    drain: str
    bulk: str
    model: str
    l: int
    w: int
    x: int
    y: int


@dataclasses.dataclass(frozen=True)
class NetlistDevice:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


def significant(value):
    return float(f"{value:.6g}")


# GDS reading

@functools.lru_cache(maxsize=None)
def read_gds(path, stamp):
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    return layout


def open_gds(path):
    """The layout of a GDS file, read once a process while the file is unchanged."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS file {path}")
    return read_gds(str(path.resolve()), path.stat().st_mtime_ns)


def flat_layers(layout, cell):
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"the GDS has no cell {cell}")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return regions


# Gates

def gate_model(gate, layers, where):
    def covered(name):
        inside = (gate - layers[name]).is_empty()
        if not inside and not (gate & layers[name]).is_empty():
            raise LayoutError(f"{where} is partly under {name}")
        return inside

    if covered("hvi"):
        raise LayoutError(f"{where} is a thick-oxide (hvi) device, which has no model here")
    pfet = covered("nwell")
    implant = "psdm" if pfet else "nsdm"
    if not covered(implant):
        raise LayoutError(f"{where} is {'in' if pfet else 'outside'} nwell without {implant}")
    hvt, lvt = covered("hvtp"), covered("lvtn")
    if hvt and (lvt or not pfet):
        raise LayoutError(f"{where} has hvtp over {'lvtn' if lvt else 'an nfet'}")
    suffix = "_hvt" if hvt else "_lvt" if lvt else ""
    return f"sky130_fd_pr__{'pfet' if pfet else 'nfet'}_01v8{suffix}"


def channel_along_y(diffusion, box, where):
    """Whether the channel runs along y, from the sides of the gate that diffusion meets."""
    def meets(probe):
        return not (diffusion & db.Region(probe)).is_empty()

    sides = (meets(db.Box(box.left - 1, box.bottom, box.left, box.top)),
             meets(db.Box(box.right, box.bottom, box.right + 1, box.top)),
             meets(db.Box(box.left, box.bottom - 1, box.right, box.bottom)),
             meets(db.Box(box.left, box.top, box.right, box.top + 1)))
    if sides == (True, True, False, False):
        return False
    if sides == (False, False, True, True):
        return True
    raise LayoutError(f"{where} has diffusion on sides {sides} (left, right, bottom, top), so no channel direction")


def diffusion_runs(diffusion, gate, where):
    """The OD through a gate whose channel runs along x, cut across the width wherever the OD outline steps."""
    levels = {gate.bottom, gate.top}
    for edge in diffusion.edges().each():
        levels.update(y for y in (edge.p1.y, edge.p2.y) if gate.bottom < y < gate.top)
    levels = sorted(levels)
    frame = diffusion.bbox()
    runs = []
    for bottom, top in zip(levels, levels[1:]):
        band = (diffusion & db.Region(db.Box(frame.left, bottom, frame.right, top))).merged()
        piece = next((polygon for polygon in band.each()
                      if polygon.bbox().left <= gate.left and polygon.bbox().right >= gate.right), None)
        if piece is None or not piece.is_box():
            raise LayoutError(f"{where} sits on OD that is not Manhattan")
        runs.append(Run(bottom, top, piece.bbox().left, piece.bbox().right))
    return runs


def effective_distance(distances, widths, length):
    """BSIM4's SA or SB of a gate whose OD edge steps along its width."""
    total = sum(widths)
    inverse = sum(width / total / (distance + 0.5 * length) for width, distance in zip(widths, distances))
    return 1 / inverse - 0.5 * length


def finger_spacing(gate, runs, others):
    """The smallest gap to another gate on the same OD run, or 0 where there is none."""
    gaps = []
    for run in runs:
        for other in others:
            if other.top <= run.bottom or other.bottom >= run.top:
                continue
            if run.start <= other.left and other.right <= gate.left:
                gaps.append(gate.left - other.right)
            elif gate.right <= other.left and other.right <= run.end:
                gaps.append(other.left - gate.right)
    return min(gaps, default=0)


def gates(gds_path, cell):
    """Every gate of a cell, flattened, with its model, size, sa, sb and sd in microns."""
    layout = open_gds(gds_path)
    dbu = layout.dbu
    layers = flat_layers(layout, cell)
    diffusion = (layers["diff"] + layers["tap"]).merged()
    boxes = []
    for polygon in (layers["diff"] & layers["poly"]).merged().each():
        if not polygon.is_box():
            corner = polygon.bbox().p1
            raise LayoutError(f"{cell} gate at ({corner.x * dbu:g}, {corner.y * dbu:g}) um is not a rectangle")
        boxes.append(polygon.bbox())

    found = []
    for box in boxes:
        where = f"{cell} gate at ({box.left * dbu:g}, {box.bottom * dbu:g}) um"
        model = gate_model(db.Region(box), layers, where)

        # Turn a channel along y onto x, so sa stays on the smaller-y side
        turn = db.Trans.M45 if channel_along_y(layers["diff"], box, where) else db.Trans()
        gate = box.transformed(turn)
        runs = diffusion_runs(diffusion.transformed(turn), gate, where)
        others = [other.transformed(turn) for other in boxes if other != box]

        length = gate.width() * dbu
        widths = [(run.top - run.bottom) * dbu for run in runs]
        sa = effective_distance([(gate.left - run.start) * dbu for run in runs], widths, length)
        sb = effective_distance([(run.end - gate.right) * dbu for run in runs], widths, length)
        sd = finger_spacing(gate, runs, others) * dbu
        found.append(Gate(model, significant(box.left * dbu), significant(box.bottom * dbu),
                          significant(gate.height() * dbu), significant(length),
                          significant(sa), significant(sb), significant(sd)))
    return found


# Magic's .sim

def sim_device(number, line):
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    fields = dict(word.partition("=")[::2] for word in words[first:-1])
    try:
        size = {key: int(fields[key]) for key in ("l", "w", "x", "y")}
    except (KeyError, ValueError):
        size = None
    if first != 5 or size is None or any("=" not in word for word in words[first:-1]) or "=" in words[-1]:
        raise LayoutError(f".sim line {number} cannot be read as a device: {line}")
    return SimDevice(number, *words[1:5], words[-1], **size)


def read_sim(text):
    """The length unit and device lines of a Magic .sim file."""
    lines = text.splitlines()
    header = re.fullmatch(r"\|\s*units:\s*(\S+)\s+tech:\s*(\S+)\s+format:\s*(\S+)\s*", lines[0]) if lines else None
    if not header:
        raise LayoutError("the .sim file does not begin with '| units: ... tech: ... format: ...'")
    if header[1] not in SIM_UNIT_UM:
        raise LayoutError(f".sim units {header[1]} have no known length")
    if header[2] != SIM_TECH:
        raise LayoutError(f"the .sim file is of tech {header[2]}, not {SIM_TECH}")

    devices = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or words[0].startswith("|") or words[0] in SIM_RECORDS:
            continue
        if words[0] != "x":
            raise LayoutError(f".sim line {number} is no record Magic writes here: {line}")
        devices.append(sim_device(number, line))
    return SIM_UNIT_UM[header[1]], devices


# Netlist devices

def net(node):
    """The net of a .sim node or of a piece of an RC netlist's net."""
    return re.sub(r"\.t\d+$", "", node).removesuffix("#")


def netlist_devices(lines):
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if first != 6:
            raise LayoutError(f"netlist line is not a device with drain, gate, source, bulk and model: {line}")
        devices.append(NetlistDevice(words[0], *(net(node) for node in words[1:5]), words[5]))
    return devices


# Matching

def on_grid(value_um, unit_um):
    steps = value_um / unit_um
    return round(steps) if abs(steps - round(steps)) < 1e-6 else None


def check_device(device, gate, entry, unit_um):
    """Raise where a .sim device and its netlist entry differ from the layout gate or from each other."""
    where = (f".sim device on line {device.number} ({device.model} at ({device.x * unit_um:g}, "
             f"{device.y * unit_um:g}) um, netlist {entry.name})")
    if gate is None:
        raise LayoutError(f"{where} has no gate with its lower-left corner there")
    differences = []
    if gate.model != device.model:
        differences.append(f"the gate there is a {gate.model}")
    for name, listed, drawn in (("w", device.w, gate.w_um), ("l", device.l, gate.l_um)):
        if on_grid(drawn, unit_um) != listed:
            differences.append(f"{name}={significant(listed * unit_um):g} um but the gate's is {drawn:g} um")
    if entry.model != device.model:
        differences.append(f"the netlist model is {entry.model}")
    if entry.gate != net(device.gate):
        differences.append(f"gate net {net(device.gate)} but {entry.gate} in the netlist")
    if {entry.drain, entry.source} != {net(device.source), net(device.drain)}:
        differences.append(f"source and drain {net(device.source)}, {net(device.drain)} but "
                           f"{entry.source}, {entry.drain} in the netlist")
    if entry.bulk != net(device.bulk):
        differences.append(f"bulk {net(device.bulk)} but {entry.bulk} in the netlist")
    if differences:
        raise LayoutError(f"{where}: {'; '.join(differences)}")


def device_parameters(gds_path, cell, sim_text, subcircuit_lines):
    """sa, sb and sd in microns for each device of Magic's RC netlist of one cell, by device name."""
    unit_um, listed = read_sim(sim_text)
    entries = netlist_devices(subcircuit_lines)
    if len(listed) != len(entries):
        raise LayoutError(f"{cell}: the .sim lists {len(listed)} devices and the netlist {len(entries)}")

    placed = {}
    for gate in gates(gds_path, cell):
        position = on_grid(gate.x_um, unit_um), on_grid(gate.y_um, unit_um)
        if None in position:
            raise LayoutError(f"{cell}: the {gate.describe()} is off the .sim's {unit_um:g} um grid")
        placed[position] = gate

    parameters, taken = {}, {}
    for device, entry in zip(listed, entries):
        position = device.x, device.y
        if position in taken:
            raise LayoutError(f"{cell}: the .sim devices on lines {taken[position]} and {device.number} "
                              f"share the gate at ({device.x * unit_um:g}, {device.y * unit_um:g}) um")
        taken[position] = device.number
        gate = placed.pop(position, None)
        check_device(device, gate, entry, unit_um)
        parameters[entry.name] = {"sa": gate.sa, "sb": gate.sb, "sd": gate.sd}
    if placed:
        spare = ", ".join(gate.describe() for gate in placed.values())
        raise LayoutError(f"{cell}: no .sim device for the {spare}")
    return parameters
