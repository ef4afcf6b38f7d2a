# ----------------------------------------------------------------------
#  netlist.py   fresh cell netlists and aged subcircuits
# ----------------------------------------------------------------------

import dataclasses
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from jiage import layout

MAGIC_SCRIPT = Path(__file__).resolve().parent / "magic" / "extract.tcl"


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    line: int

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list

    def devices(self, models):
        found = []
        for number, line in enumerate(self.lines):
            words = line.split()
            if not words or not words[0][0] in "Xx":
                continue
            model = next((word for word in words[1:] if "=" not in word and word in models), None)
            if model:
                found.append(Device(words[0], words[1:words.index(model)], model, number))
        return found

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, ".ends", ""])


def read_subcircuit(path, cell):
    """The subcircuit of one cell, with continuation lines joined."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    end = next(number for number in range(start, len(lines)) if re.match(r"\.ends", lines[number], re.I))
    body = [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    return Subcircuit(cell, lines[start].split()[2:], body)


# Fresh netlists

@dataclasses.dataclass(frozen=True)
class Extraction:
    """How a sky130 cell is extracted and which series resistance its devices carry."""
    script: Path = MAGIC_SCRIPT
    tech: Path | None = None
    lod: bool = True
    model_series: bool = False

    def describe(self):
        parts = [f"extracted by Magic ({self.script.name}" + (f", technology {self.tech.name})" if self.tech else ")")]
        parts.append("sa, sb and sd from the layout" if self.lod else "no sa, sb or sd")
        parts.append("the models' own nrd and nrs" if self.model_series else "nrd = nrs = 0")
        return ", ".join(parts)


PRODUCT = Extraction()


def run_magic(kit, cell, extraction):
    """Magic's subcircuit of one cell and the .sim file that lists its devices with their positions."""
    environment = {**os.environ, "JIAGE_CELL": cell, "JIAGE_LAYOUT": str(kit.path("layout"))}
    if extraction.tech:
        environment["JIAGE_TECH"] = str(Path(extraction.tech).resolve())
    with tempfile.TemporaryDirectory(prefix="jiage-magic-") as folder:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.path("magicrc")),
                               str(extraction.script)],
                              cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        result, sim = Path(folder) / f"{cell}.spice", Path(folder) / f"{cell}.sim"
        if done.returncode != 0 or not result.exists() or not sim.exists():
            raise NetlistError(f"Magic extraction of {cell} failed (exit {done.returncode}): {done.stdout[-400:]}")
        return read_subcircuit(result, cell), sim.read_text()


def device_lines(subcircuit, parameters, extraction):
    """Each device line with the layout's sa, sb and sd, and with nrd = nrs = 0 where the extraction holds the
    contacts and diffusion that the models' rsh times nrd and nrs stand for."""
    lines = []
    for line in subcircuit.lines:
        words = line.split()
        if words[0][0] in "Xx":
            words = [word for word in words if word.split("=")[0].lower() not in ("sa", "sb", "sd", "nrd", "nrs")]
            if extraction.lod:
                if words[0] not in parameters:
                    raise NetlistError(f"{subcircuit.name}: device {words[0]} has no layout parameters")
                words += [f"{name}={parameters[words[0]][name]:.6g}" for name in ("sa", "sb", "sd")]
            if not extraction.model_series:
                words += ["nrd=0", "nrs=0"]
        lines.append(" ".join(words))
    return lines


def parasitics_key(text):
    """The netlist's lines in order, with each capacitor as its two nodes and value, without its name."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) == 4:
            line = " ".join(["C", *sorted(words[1:3]), words[3]])
        lines.append(line)
    return sorted(lines)


def extract_magic(kit, cell, out, extraction=PRODUCT):
    """Extract a sky130 cell from its layout, annotate its devices and write it."""
    subcircuit, sim = run_magic(kit, cell, extraction)
    if extraction.script == MAGIC_SCRIPT and not any(line.startswith(("R", "r")) for line in subcircuit.lines):
        raise NetlistError(f"Magic extraction of {cell} holds no resistor")
    parameters = {}
    if extraction.lod:
        try:
            parameters = layout.device_parameters(kit.path("gds"), cell, sim, subcircuit.lines)
        except layout.LayoutError as error:
            raise NetlistError(f"{cell}: {error}") from None
    lines = device_lines(subcircuit, parameters, extraction)
    text = f"* {cell} {extraction.describe()}, by jiage/netlist.py\n" + Subcircuit(cell, subcircuit.ports, lines).text()

    # Magic numbers and orders the capacitors anew on each run. The file is
    # kept when nothing else changed, so the deck cache stays valid.
    out = Path(out)
    if not out.exists() or parasitics_key(out.read_text()) != parasitics_key(text):
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)


def write_fresh(kit, cell, out):
    if kit.data["extraction"] == "magic":
        extract_magic(kit, cell, out)
        return
    text = f"* {cell} from {kit.path('netlist')}\n" + read_subcircuit(kit.path("netlist"), cell).text()
    if not Path(out).exists() or Path(out).read_text() != text:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)


def copy_netlist(source, out):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, out)


# Aged subcircuit

def write_aged(fresh, cell, pmos, shifts, out, note=""):
    """One DC source in series with each PMOS gate, dVth above the driving node."""
    subcircuit = read_subcircuit(fresh, cell)
    devices = subcircuit.devices(pmos)
    missing = sorted(set(shifts) - {device.name for device in devices})
    if missing:
        raise NetlistError(f"{fresh}: no PMOS named {', '.join(missing)} in {cell}")
    lines = list(subcircuit.lines)
    sources = []
    for device in devices:
        if device.name not in shifts:
            raise NetlistError(f"{fresh}: PMOS {device.name} of {cell} has no shift")
        words = lines[device.line].split()
        gate = words[2]
        words[2] = f"{device.name}__g"
        lines[device.line] = " ".join(words)
        sources.append(f"Vage_{device.name} {device.name}__g {gate} DC {shifts[device.name]:.9g}")
    aged = Subcircuit(subcircuit.name, subcircuit.ports, lines + sources)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(f"* {cell} aged {note}\n" + aged.text())
