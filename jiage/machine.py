# ----------------------------------------------------------------------
#  machine.py   reference deck CPU of this machine
# ----------------------------------------------------------------------

import datetime
import json
import os
import statistics
import subprocess
import sys
import time

from jiage import spice
from jiage.cli import typical
from jiage.kit import BUILD, ROOT, KitError, load_kit

KIT     = "sg13g2_stdcell"
REPEATS = 3


class MachineError(RuntimeError):
    pass


def deck_text(kit):
    return spice.render("machine.sp.j2", models=kit.model_lines(typical(kit)))


def run_once(kit, text):
    """ngspice CPU of one run of the deck. A stamp makes each run a deck of its own, because a cached folder would
    return the CPU of the run that filled it."""
    deck = spice.Deck(f"{KIT} reference deck", text + f"* {time.time_ns()}\n", kit)
    values = spice.run(deck)
    if "chain" not in values:
        raise MachineError(f"the reference deck printed no chain delay; see {deck.folder / 'ngspice.log'}")
    cpu_s = spice.cpu_s(deck)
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
    except (MachineError, KitError, spice.SpiceError, OSError) as error:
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
