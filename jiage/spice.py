# ----------------------------------------------------------------------
#  spice.py   ngspice runs, deck rendering and the deck cache
# ----------------------------------------------------------------------

import atexit
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
import joblib

from jiage import waveform
from jiage.kit import BUILD

DECKS     = Path(__file__).resolve().parent / "decks"
BACKENDS  = ("loky", "dask")
INTERVALS = "intervals"

LEDGER = []

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find|undefined parameter|unknown subckt|too (few|many) parameters",
                    re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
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
    beside the deck and named by file name alone, so a copy of the project finds the same cache entries. Shared
    files (the reduced model file) are hard-linked instead, because they are large and never rewritten in place.
    The cell and corners name what the deck works on in progress lines, and take no part in the cache key."""

    def __init__(self, name, text, kit, includes=(), shared=(), instances=1, intervals=(), cell=None, corners=()):
        self.name = name
        self.text = text
        self.kit = kit
        self.cell = cell
        self.corners = tuple(corners)
        self.includes = [Path(path) for path in includes]
        self.shared = [Path(path) for path in shared]
        self.instances = instances
        self.intervals = list(intervals)

    @property
    def instance_points(self):
        """Transients times the cell instances simulated in each, the measure of a deck's work."""
        return self.text.count("\ntran ") * self.instances

    @property
    def key(self):
        digest = hashlib.sha256(self.text.encode())
        digest.update(self.kit.spiceinit().encode())
        digest.update(self.kit.data["version"].encode())
        for path in self.includes + self.shared:
            if not path.exists():
                raise SpiceError(f"deck {self.name} includes {path}, which does not exist")
            digest.update(path.read_bytes())

        # Measures kept in the cache, so they follow the code that took them
        if self.intervals:
            digest.update(repr(self.intervals).encode())
            digest.update(Path(waveform.__file__).read_bytes())
        return digest.hexdigest()[:20]

    @property
    def folder(self):
        return BUILD / "cache" / self.key


def run(deck, may_fail=False):
    """Run a deck in its own folder, or return the cached log. Returns {name: value} of every printed measure
    and every interval taken from a written waveform. With may_fail, a failed measure is returned as nan for the
    caller to retry, instead of raising."""
    folder = deck.folder
    log, notes = folder / "ngspice.log", folder / "ngspice.err"
    if (folder / "done").exists():
        text = notes.read_text() if notes.exists() else ""
        values = parse(log.read_text(), deck, may_fail, text) | read_intervals(folder / INTERVALS, deck, may_fail)
        check_intervals(values, deck)
        return values
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.text)
    for path in deck.includes:
        shutil.copyfile(path, folder / path.name)
    for path in deck.shared:
        try:
            os.link(path, folder / path.name)
        except OSError:
            shutil.copyfile(path, folder / path.name)
    (folder / ".spiceinit").write_text(deck.kit.spiceinit() + "set num_threads=1\n")
    environment = {**os.environ, **deck.kit.environment(), "SPICE_USERINIT_DIR": str(folder.resolve())}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Notes go to a file of their own: written unbuffered into a shared log, one split a printed value in two
    with open(log, "w") as stream, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=errors,
                              env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "cpu_s").write_text(f"{cpu_s:.3f}\n")
    text = log.read_text()
    if done.returncode != 0:
        raise SpiceError(f"deck {deck.name} failed with exit code {done.returncode}; see {log} and {notes}")
    values = parse(text, deck, may_fail, notes.read_text())
    if deck.intervals:
        values |= take_intervals(folder, deck, may_fail)
        check_intervals(values, deck)
    (folder / "done").write_text("")
    return values


def take_intervals(folder, deck, may_fail):
    """Measure the deck's intervals from its waveform files, keep the measures and delete the waveforms."""
    try:
        found = waveform.measure(folder, deck.intervals)
    except waveform.WaveformError as error:
        raise SpiceError(f"deck {deck.name}: {error}") from None
    (folder / INTERVALS).write_text("".join(f"{name} = {value!r}\n" for name, value in found.items()))
    for wave in {interval.wave for interval in deck.intervals}:
        (folder / wave).unlink()
    return complete_intervals(found, folder / INTERVALS, deck, may_fail)


def check_intervals(values, deck):
    """Each interval against ngspice's meas of the same interval, where the deck has one."""
    for interval in deck.intervals:
        if not interval.linear:
            continue
        found, linear = values[interval.name], values.get(interval.linear.lower(), math.nan)
        if math.isnan(found) != math.isnan(linear):
            raise SpiceError(f"deck {deck.name}: {interval.name} and ngspice's meas {interval.linear} disagree on "
                             f"whether the levels are crossed")
        if abs(found - linear) > interval.within_s:
            raise SpiceError(f"deck {deck.name}: {interval.name} is {abs(found - linear) * 1e12:.3g} ps from "
                             f"ngspice's meas {interval.linear}, more than {interval.within_s * 1e12:.3g} ps, so "
                             f"the two took different crossings")


def read_intervals(path, deck, may_fail):
    if not deck.intervals:
        return {}
    found = {}
    try:
        for line in path.read_text().splitlines():
            name, _, value = line.partition(" = ")
            found[name] = float(value)
    except (OSError, ValueError):
        raise SpiceError(f"deck {deck.name}: {path} is missing or holds a line that is not a measure") from None
    return complete_intervals(found, path, deck, may_fail)


def complete_intervals(found, path, deck, may_fail):
    """The measured intervals, each of the deck's present, and none failed unless the caller retries."""
    missing = [interval.name for interval in deck.intervals if interval.name not in found]
    if missing:
        raise SpiceError(f"deck {deck.name}: {path} holds no interval {missing[0]}")
    failed = [name for name, value in found.items() if math.isnan(value)]
    if failed and not may_fail:
        raise SpiceError(f"deck {deck.name}: interval {failed[0]} has a level that is never crossed; see "
                         f"{deck.folder / 'ngspice.log'}")
    return found


def cpu_s(deck):
    """CPU time of the run that filled the deck's cache folder, or 0 where it predates the record."""
    record = deck.folder / "cpu_s"
    return float(record.read_text()) if record.exists() else 0.0


def parse(text, deck, may_fail=False, notes=""):
    """Printed values of the standard output; errors and failed measures from it and from the notes on standard
    error. A value must end at a space or the line's end, so a number cut off by other output is never read."""
    lines = text.splitlines() + notes.splitlines()
    errors = [line.strip() for line in lines if _ERROR.search(line) and not _FAILED.match(line)]
    if errors:
        raise SpiceError(f"deck {deck.name} failed: {errors[0][:160]}; see ngspice.log and ngspice.err in "
                         f"{deck.folder}")
    failed = list(dict.fromkeys(match[1] or match[2] for match in map(_FAILED.match, lines) if match))
    if failed and not may_fail:
        raise SpiceError(f"deck {deck.name}: measure {failed[0]} failed; see ngspice.log and ngspice.err in "
                         f"{deck.folder}")
    values = {name.lower(): math.nan for name in failed}
    for match in filter(None, map(_VALUE.match, text.splitlines())):
        number = float(match[2])
        if not math.isfinite(number):
            raise SpiceError(f"deck {deck.name}: {match[1]} is {match[2]}")
        values[match[1].lower()] = number
    return values


# Job control

_options = {"backend": "loky", "quiet": False}
_dask = {}


def configure(backend="loky", quiet=False):
    """How run_all spreads its decks over workers, and whether it reports progress on stderr."""
    if backend not in BACKENDS:
        raise ValueError(f"unknown backend {backend!r}; choose one of {', '.join(BACKENDS)}")
    _options.update(backend=backend, quiet=quiet)


def cluster_client():
    """The Dask client of one local cluster with a single-threaded worker process per job, started once."""
    if not _dask:
        from dask.distributed import Client, LocalCluster
        cluster = LocalCluster(n_workers=jobs(), threads_per_worker=1, processes=True, dashboard_address=None)
        _dask.update(cluster=cluster, client=Client(cluster))

        # Registered after distributed is imported, so that this runs before its own exit handlers
        atexit.register(close_cluster)
    return _dask["client"]


def close_cluster():
    if _dask:
        atexit.unregister(close_cluster)
        _dask.pop("client").close()
        _dask.pop("cluster").close()


def run_or_error(deck, may_fail, errors):
    """The deck's measures, or with errors its SpiceError as the result instead of raising it."""
    try:
        return run(deck, may_fail)
    except SpiceError as error:
        if not errors:
            raise
        return error


def run_as_parent(deck, may_fail, errors, folder, environment, build):
    """One deck on a worker. Workers outlive the state of the parent that started them, so each call first takes
    on the parent's working folder, environment and build path, which decide where the deck's cache folder is."""
    global BUILD
    os.chdir(folder)
    os.environ.clear()
    os.environ.update(environment)
    BUILD = build
    return run_or_error(deck, may_fail, errors)


def duration(seconds):
    if seconds < 120:
        return f"{seconds:.0f} s"
    if seconds < 7200:
        return f"{seconds / 60:.0f} min"
    return f"{seconds / 3600:.1f} h"


def run_all(decks, may_fail=False, stage="ngspice", errors=False):
    """Every deck on its own worker, one ngspice thread each. Results come back in the order of the decks. With
    errors, a deck that fails gives its SpiceError as its result, for a sweep that records the failure."""
    if not decks:
        return []
    cached = [(deck.folder / "done").exists() for deck in decks]
    workers = min(jobs(), len(decks))

    # Dispatch, and collect as the decks finish
    if workers == 1:
        return collect(decks, (run_or_error(deck, may_fail, errors) for deck in decks), cached, workers, stage)
    backend = _options["backend"]
    settings = {"client": cluster_client()} if backend == "dask" else {}
    context = (os.getcwd(), dict(os.environ), BUILD)
    with joblib.parallel_config(backend=backend, n_jobs=workers, **settings):
        arriving = joblib.Parallel(return_as="generator", batch_size=1)(
            joblib.delayed(run_as_parent)(deck, may_fail, errors, *context) for deck in decks)
        return collect(decks, arriving, cached, workers, stage)


def collect(decks, arriving, cached, workers, stage):
    """Results in the order of the decks, with progress lines every tenth of them and a ledger entry each."""
    results, spent = [], []
    step = math.ceil(len(decks) / 10)
    reported = 0
    for done, (deck, values) in enumerate(zip(decks, arriving), 1):
        results.append(values)
        spent.append(cpu_s(deck))
        if _options["quiet"] or (done % step and done < len(decks)):
            continue
        waiting = cached[done:].count(False)
        remaining = "done" if done == len(decks) else f"about {duration(sum(spent) / done * waiting / workers)} left"
        for line in progress(decks, done, reported):
            print(f"jiage: {stage}  {line}", file=sys.stderr, flush=True)
        print(f"jiage: {stage}  {work(decks)}  {done} of {len(decks)} decks  CPU {sum(spent):.0f} s  {remaining}",
              file=sys.stderr, flush=True)
        reported = done

    for deck, was_cached, deck_cpu_s in zip(decks, cached, spent):
        LEDGER.append({"deck": deck.name, "kit": deck.kit.name, "stage": stage, "cpu_s": deck_cpu_s,
                       "cached": was_cached, "transients": deck.text.count("\ntran "),
                       "instance_points": deck.instance_points,
                       "operating_points": deck.text.count("\nop\n")})
    return results


# Progress

GROUP_LINES = 3


def group_of(deck):
    return deck.kit.name, deck.cell, deck.corners


def work(decks):
    """The kits, cells and corners of the decks, each named where there is one and counted where there are more."""
    groups = list(dict.fromkeys(map(group_of, decks)))
    kits = list(dict.fromkeys(kit for kit, _, _ in groups))
    cells = list(dict.fromkeys(cell for _, cell, _ in groups if cell))
    corner_sets = list(dict.fromkeys(corners for _, _, corners in groups if corners))
    subject = []
    if len(cells) == 1:
        subject.append(cells[0])
    elif cells:
        subject.append(f"{len(cells)} cells")
    if len(corner_sets) == 1:
        subject.append("at " + "+".join(corner_sets[0]))
    elif corner_sets:
        subject.append(f"at {len({corner for corners in corner_sets for corner in corners})} corners")
    kit = ", ".join(kits)
    return f"{kit}  {' '.join(subject)}" if subject else kit


def progress(decks, done, reported):
    """One line per kit, cell and corner group that finished decks since the last report, with the group's own
    count. A batch of one group needs none, because its batch line names it. Where more groups moved than
    GROUP_LINES, those of one kit and corners share a line, failing that those of one kit, and failing that the
    batch line stands alone."""
    if len(set(map(group_of, decks))) == 1:
        return []
    moved = list(dict.fromkeys(map(group_of, decks[reported:done])))
    for key in (lambda group: group, lambda group: (group[0], group[2]), lambda group: group[0]):
        parts = list(dict.fromkeys(map(key, moved)))
        if len(parts) > GROUP_LINES:
            continue
        lines = []
        for part in parts:
            members = [deck for deck in decks if key(group_of(deck)) == part]
            finished = sum(1 for deck in decks[:done] if key(group_of(deck)) == part)
            lines.append(f"{work(members)}  {finished} of {len(members)} decks")
        return lines
    return []


def engineering(value):
    return f"{value:.6g}"
