"""Output crossings and transitions, measured from the waveforms that a deck writes.

Each `tran` writes its saved vectors to a binary raw file in the run folder, and
the crossing times are found here by a cubic through the four time points
around each crossing. ngspice's own `meas` interpolates linearly, and at a time
step of a tenth of the transition that error was as large as the mismatch
spread of the fastest transitions. The raw files are deleted once read.
"""

from dataclasses import dataclass

import numpy as np

# part of every cache key, so that a change of method simulates again
METHOD = ("first crossing after td, cubic through the four samples around it; a departure from the level "
          "at td, by linear interpolation there")


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    """Time of the first crossing of `level` in `direction` after `after` (seconds)."""
    name: str
    raw: str
    node: str
    level: float
    direction: str
    after: float


@dataclass(frozen=True)
class Transition:
    """Time from the crossing of `first` to the later crossing of `second`, both in `direction`."""
    name: str
    raw: str
    node: str
    first: float
    second: float
    direction: str
    after: float


@dataclass(frozen=True)
class Departure:
    """Time of the first crossing after `after` of the level `change` (V) away from the node's level at
    `after`, in `direction`. With `far` (V), the time from that crossing to the later crossing of the
    level `far` away from the same start instead."""
    name: str
    raw: str
    node: str
    change: float
    direction: str
    after: float
    far: float = None


def departure_time(time, values, change, direction, after):
    """First crossing of the level `change` away from the value at `after`, or None."""
    if not time[0] <= after <= time[-1]:
        return None
    start = float(np.interp(after, time, values))
    level = start + change if direction == "rise" else start - change
    return crossing_time(time, values, level, direction, after)


def read_raw(path):
    """Vectors of an ngspice binary raw file with real values, keyed by lower-case name."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for line in header:
        if line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3:
                raise MeasureError(f"{path}: garbled variable line '{line}'")
            names.append(parts[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in its header") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise MeasureError(f"{path}: expected {count} real variables, found {len(names)} ({fields.get('Flags')})")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes hold fewer than {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def _cubic_root(coefficients, span, linear):
    """The real root of the cubic in [0, span] nearest the linear estimate."""
    roots = np.roots(coefficients)
    inside = [r.real for r in roots if abs(r.imag) <= 1e-9 * span and -1e-12 * span <= r.real <= span * (1 + 1e-12)]
    if not inside:
        return None
    return min(inside, key=lambda r: abs(r - linear))


def crossing_time(time, values, level, direction, after):
    """First crossing of `level` rising or falling after time `after`, or None.

    The bracketing interval comes from the samples. Inside it, the cubic through the
    two samples on each side gives the time; where that cubic does not change sign
    within the interval, or fewer points exist, the line between the two samples does.
    """
    sign = 1.0 if direction == "rise" else -1.0
    shifted = sign * (values - level)
    start = max(int(np.searchsorted(time, after, side="left")), 1)
    candidates = np.nonzero((shifted[start - 1:-1] < 0) & (shifted[start:] >= 0))[0]
    if candidates.size == 0:
        return None
    i = int(candidates[0]) + start
    lower, upper = time[i - 1], time[i]
    linear = lower + (upper - lower) * (-shifted[i - 1]) / (shifted[i] - shifted[i - 1])
    if i < 2 or i + 1 >= len(time):
        return float(linear)
    window = slice(i - 2, i + 2)
    times, points = time[window], values[window]
    if np.any(np.diff(times) <= 0):
        return float(linear)
    coefficients = np.polyfit(times - lower, points - level, 3)
    at_lower, at_upper = np.polyval(coefficients, 0.0), np.polyval(coefficients, upper - lower)
    if (at_lower > 0) == (at_upper > 0):
        return float(linear)
    root = _cubic_root(coefficients, upper - lower, linear - lower)
    return float(linear if root is None else lower + root)


def measure(folder, measures):
    """Values of every measure that a deck's raw files give; a crossing not found is left out (failed)."""
    waves = {}
    values = {}
    failed = []
    for item in measures:
        if item.raw not in waves:
            waves[item.raw] = read_raw(folder / item.raw)
        wave = waves[item.raw]
        node = item.node.lower()
        if node not in wave or "time" not in wave:
            raise MeasureError(f"{item.raw} holds no vector {item.node}")
        time, trace = wave["time"], wave[node]
        if isinstance(item, Crossing):
            found = crossing_time(time, trace, item.level, item.direction, item.after)
        elif isinstance(item, Departure):
            found = departure_time(time, trace, item.change, item.direction, item.after)
            if found is not None and item.far is not None:
                far = departure_time(time, trace, item.far, item.direction, item.after)
                found = None if far is None else far - found
        else:
            first = crossing_time(time, trace, item.first, item.direction, item.after)
            second = crossing_time(time, trace, item.second, item.direction, item.after)
            found = None if first is None or second is None else second - first
        if found is None:
            failed.append(item.name)
        else:
            values[item.name] = found
    for raw in waves:
        (folder / raw).unlink()
    return values, failed
