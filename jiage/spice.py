# ----------------------------------------------------------------------
#  spice.py   ngspice runs, deck rendering and the deck cache
# ----------------------------------------------------------------------

import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import jinja2
import joblib

from jiage.kit import BUILD

DECKS = Path(__file__).resolve().parent / "decks"

LEDGER = []

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find|undefined parameter|unknown subckt|too (few|many) parameters",
                    re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
_FAILED = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!|error: measure\s+(\w+)\s)", re.I)


class SpiceError(RuntimeError):
    pass


def render(template, **fields):
    return _environment.get_template(template).render(**fields)


def jobs():
    return int(os.environ.get("JIAGE_JOBS", os.cpu_count() or 1))


# Deck

class Deck:
    """One ngspice run: the deck text, the files it includes, and the kit it loads. Included files are copied
    beside the deck and named by file name alone, so a copy of the project finds the same cache entries."""

    def __init__(self, name, text, kit, includes=()):
        self.name = name
        self.text = text
        self.kit = kit
        self.includes = [Path(path) for path in includes]

    @property
    def key(self):
        digest = hashlib.sha256(self.text.encode())
        digest.update(self.kit.spiceinit().encode())
        digest.update(self.kit.data["version"].encode())
        for path in self.includes:
            if not path.exists():
                raise SpiceError(f"deck {self.name} includes {path}, which does not exist")
            digest.update(path.read_bytes())
        return digest.hexdigest()[:20]

    @property
    def folder(self):
        return BUILD / "cache" / self.key


def run(deck, may_fail=False):
    """Run a deck in its own folder, or return the cached log. Returns {name: value} of every printed measure.
    With may_fail, a failed measure is returned as nan for the caller to retry, instead of raising."""
    folder = deck.folder
    log = folder / "ngspice.log"
    if (folder / "done").exists():
        return parse(log.read_text(), deck, may_fail)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.text)
    for path in deck.includes:
        shutil.copyfile(path, folder / path.name)
    (folder / ".spiceinit").write_text(deck.kit.spiceinit() + "set num_threads=1\n")
    environment = {**os.environ, **deck.kit.environment(), "SPICE_USERINIT_DIR": str(folder.resolve())}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "cpu_s").write_text(f"{cpu_s:.3f}\n")
    text = log.read_text()
    if done.returncode != 0:
        raise SpiceError(f"deck {deck.name} failed with exit code {done.returncode}; see {log}")
    values = parse(text, deck, may_fail)
    (folder / "done").write_text("")
    return values


def cpu_s(deck):
    """CPU time of the run that filled the deck's cache folder, or 0 where it predates the record."""
    record = deck.folder / "cpu_s"
    return float(record.read_text()) if record.exists() else 0.0


def parse(text, deck, may_fail=False):
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line) and not _FAILED.match(line)]
    if errors:
        raise SpiceError(f"deck {deck.name} failed: {errors[0][:160]}; see {deck.folder / 'ngspice.log'}")
    failed = list(dict.fromkeys(match[1] or match[2] for match in map(_FAILED.match, text.splitlines()) if match))
    if failed and not may_fail:
        raise SpiceError(f"deck {deck.name}: measure {failed[0]} failed; see {deck.folder / 'ngspice.log'}")
    values = {name.lower(): math.nan for name in failed}
    for match in filter(None, map(_VALUE.match, text.splitlines())):
        number = float(match[2])
        if not math.isfinite(number):
            raise SpiceError(f"deck {deck.name}: {match[1]} is {match[2]}")
        values[match[1].lower()] = number
    return values


def run_all(decks, may_fail=False):
    """Every deck on its own worker, one ngspice thread each."""
    if not decks:
        return []
    cached = [(deck.folder / "done").exists() for deck in decks]
    if len(decks) == 1 or jobs() == 1:
        results = [run(deck, may_fail) for deck in decks]
    else:
        results = joblib.Parallel(n_jobs=min(jobs(), len(decks)), backend="loky")(
            joblib.delayed(run)(deck, may_fail) for deck in decks)
    for deck, was_cached in zip(decks, cached):
        LEDGER.append({"deck": deck.name, "cpu_s": cpu_s(deck), "cached": was_cached,
                       "transients": deck.text.count("\ntran "), "operating_points": deck.text.count("\nop\n")})
    return results


def engineering(value):
    return f"{value:.6g}"
