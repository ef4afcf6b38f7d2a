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

def extract_magic(kit, cell, out):
    """Extract a sky130 cell from its layout with resistance and capacitance."""
    environment = {**os.environ, "JIAGE_CELL": cell, "JIAGE_LAYOUT": str(kit.path("layout"))}
    with tempfile.TemporaryDirectory(prefix="jiage-magic-") as folder:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.path("magicrc")), str(MAGIC_SCRIPT)],
                              cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        result = Path(folder) / f"{cell}.spice"
        if done.returncode != 0 or not result.exists():
            raise NetlistError(f"Magic extraction of {cell} failed (exit {done.returncode}): {done.stdout[-400:]}")
        subcircuit = read_subcircuit(result, cell)
    if not any(line.startswith(("R", "r")) for line in subcircuit.lines):
        raise NetlistError(f"Magic extraction of {cell} holds no resistor")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(f"* {cell} extracted by Magic with resistance and capacitance (jiage/magic/extract.tcl)\n"
                         + subcircuit.text())


def write_fresh(kit, cell, out):
    if kit.data["extraction"] == "magic":
        extract_magic(kit, cell, out)
    else:
        subcircuit = read_subcircuit(kit.path("netlist"), cell)
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(f"* {cell} from {kit.path('netlist')}\n" + subcircuit.text())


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
