# ----------------------------------------------------------------------
#  waveform.py   crossings from the time points ngspice writes
# ----------------------------------------------------------------------

import dataclasses
import math

import numpy as np


class WaveformError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    """First crossing of a level by one written vector in one sense. An ideal PWL source is read linearly, which
    is exact between its breakpoints; a circuit node through the cubic of the four time points around it."""
    vector: str
    level: float
    rising: bool
    cubic: bool = True


@dataclasses.dataclass(frozen=True)
class Interval:
    """Time from the start crossing to the end crossing, each taken from the start of the transient, as
    ngspice's meas trig and targ take them. Where the deck measures the same interval with meas too, its name is
    linear, and the two must lie within_s apart, or they took different crossings."""
    name: str
    wave: str
    start: Crossing
    end: Crossing
    linear: str = ""
    within_s: float = 0.0


# Reading

def read(path):
    """{vector: values} with the time points under 'time', from a wrdata file written with wr_singlescale and
    wr_vecnames. Repeated time points are dropped, keeping the first."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise WaveformError(f"{path}: no time points")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path}: a line that is not a row of numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: rows do not match the header {' '.join(names)}")
    keep = np.concatenate(([True], np.diff(rows[:, 0]) > 0))
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {"time": rows[keep, 0], **{name.lower(): rows[keep, index] for index, name in enumerate(names)
                                      if index}}


# Crossings

def crossing_s(time, values, crossing):
    """Time of the first crossing, or None where the level is never crossed in that sense."""
    sign = 1.0 if crossing.rising else -1.0
    before = sign * (values[:-1] - crossing.level) < 0
    after = sign * (values[1:] - crossing.level) >= 0
    found = np.flatnonzero(before & after)
    if not len(found):
        return None
    index = int(found[0])
    low, high = time[index], time[index + 1]
    if not crossing.cubic:
        return low + (crossing.level - values[index]) * (high - low) / (values[index + 1] - values[index])
    if len(time) < 4:
        raise WaveformError(f"{crossing.vector} has {len(time)} time points, too few for a cubic")

    # Cubic through the bracketing points and one either side, in the interval's own coordinate
    first = min(max(index - 1, 0), len(time) - 4)
    nodes = (time[first:first + 4] - low) / (high - low)
    curve = np.polyfit(nodes, values[first:first + 4] - crossing.level, 3)
    return low + first_root(curve, crossing.vector) * (high - low)


def first_root(curve, vector):
    """Smallest root in [0, 1] of a polynomial whose values at 0 and 1 bracket zero. Leading terms that are
    rounding noise are dropped first, because they put spurious roots far away and cost the near one digits."""
    scale = np.max(np.abs(curve))
    while len(curve) > 2 and abs(curve[0]) < 1e-12 * scale:
        curve = curve[1:]
    candidates = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-6 and -1e-6 <= root.real <= 1 + 1e-6]
    if not candidates:
        raise WaveformError(f"{vector}: the cubic has no root in the interval that brackets the crossing")
    root = min(max(min(candidates), 0.0), 1.0)
    slope = np.polyder(curve)
    for _ in range(2):
        gradient = np.polyval(slope, root)
        if gradient:
            root = min(max(root - np.polyval(curve, root) / gradient, 0.0), 1.0)
    return root


def measure(folder, intervals):
    """{name: seconds} of every interval, nan where a crossing was not found."""
    waves, found = {}, {}
    for interval in intervals:
        if interval.wave not in waves:
            waves[interval.wave] = read(folder / interval.wave)
        wave = waves[interval.wave]
        times = []
        for crossing in (interval.start, interval.end):
            if crossing.vector not in wave:
                raise WaveformError(f"{folder / interval.wave} holds no vector {crossing.vector}")
            times.append(crossing_s(wave["time"], wave[crossing.vector], crossing))
        found[interval.name] = math.nan if None in times else float(times[1] - times[0])
    return found
