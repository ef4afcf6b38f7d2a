# ----------------------------------------------------------------------
#  machine.py   reference deck CPU of this machine
# ----------------------------------------------------------------------

import datetime
import json
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

from jiage import spice
from jiage.cli import typical
from jiage.kit import BUILD, ROOT, KitError, load_kit

KIT     = "sg13g2_stdcell"
REPEATS = 3
MEASURE = re.compile(r"^chain\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\b", re.M)


class MachineError(RuntimeError):
    pass


def deck_text(kit):
    return spice.render("machine.sp.j2", models=kit.model_lines(typical(kit)))


def run_once(kit, text):
    """ngspice CPU of one run of the deck in a fresh folder. The deck cache is bypassed on purpose, since a
    cached folder returns the CPU of the run that filled it."""
    if shutil.which("ngspice") is None:
        raise MachineError("ngspice is not on the PATH")
    with tempfile.TemporaryDirectory(prefix="jiage-machine-") as name:
        folder = Path(name)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text(kit.spiceinit() + "set num_threads=1\n")
        environment = {**os.environ, **kit.environment(), "SPICE_USERINIT_DIR": str(folder)}
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / "ngspice.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, env=environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = (folder / "ngspice.log").read_text(errors="replace")
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if done.returncode != 0:
        raise MachineError(f"the reference deck failed with exit code {done.returncode}: {log[-300:]}")
    if not MEASURE.search(log):
        raise MachineError(f"the reference deck printed no chain delay: {log[-300:]}")
    if not cpu_s > 0:
        raise MachineError(f"the reference deck took {cpu_s!r} s of CPU, which is no run")
    return cpu_s


def reference_runs():
    kit = load_kit(KIT)
    text = deck_text(kit)
    return [run_once(kit, text) for _ in range(REPEATS)]


def reference_cpu_s():
    return statistics.median(reference_runs())


def head_commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    except OSError:
        return None
    return found.stdout.strip() if found.returncode == 0 and found.stdout.strip() else None


def record(runs):
    return {"generator": "python3 -m jiage.machine", "reference_cpu_s": round(statistics.median(runs), 3),
            "runs_cpu_s": [round(value, 3) for value in runs], "cpu_count": os.cpu_count(),
            "cpus": sorted(os.sched_getaffinity(0)),
            "date": datetime.datetime.now().astimezone().isoformat(timespec="seconds"), "commit": head_commit()}


def main():
    try:
        runs = reference_runs()
    except (MachineError, KitError, OSError) as error:
        print(f"machine: {error}", file=sys.stderr)
        return 1
    path = BUILD / "budget" / "machine.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    found = record(runs)
    path.write_text(json.dumps(found, indent=1) + "\n")
    print(f"reference deck: {found['reference_cpu_s']:.3f} s of ngspice CPU, median of {REPEATS} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
