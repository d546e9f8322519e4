"""Where a delay sigma table's bilinear value is furthest off inside each grid cell.

A directed deck at each point of a lattice inside the cell gives the first-order standard deviation of the
delay: every device's threshold shifted by +1 and -1 sigma in turn, the others at zero, and the central
differences summed in quadrature. That costs 2n + 1 instances a point for n devices, against the 200 of a
Monte Carlo point. The lattice point whose value the bilinear value of the cell's corners misses by most is
where the check between grid points runs its Monte Carlo. Where it misses, the same lattice tells whether
splitting the cell at the middle of its slew interval, of its load interval, or of both, brings the first-order
error down, and the cell is split the cheapest way that does.
"""

import math

import numpy as np

from . import liberty
from . import tables as tablemod

# the lattice splits each interval of a cell into this many equal parts, in linear units
PARTS = 4


class ScanError(ValueError):
    pass


def lattice(low, high, parts=PARTS):
    """The lattice of one interval, its ends included, rounded as the writer prints an index."""
    if not (low > 0 and high > low) or not (isinstance(parts, int) and parts >= 2):
        raise ScanError(f"no lattice of {parts} parts between {low} and {high}")
    inner = [round(low + k * (high - low) / parts, liberty.DIGITS) for k in range(1, parts)]
    if not all(a < b for a, b in zip([low] + inner, inner + [high])):
        raise ScanError(f"the lattice between {low} and {high} does not increase at the printed precision")
    return [low] + inner + [high]


def rows(devices):
    """Threshold shifts of the scan's instances: all at zero, then each device at +1 and at -1 sigma."""
    if devices < 1:
        raise ScanError("a scan needs at least one device")
    found = np.zeros((2 * devices + 1, devices))
    for d in range(devices):
        found[1 + 2 * d, d] = 1.0
        found[2 + 2 * d, d] = -1.0
    return found


def first_order(values):
    """The first-order standard deviation from the scan's delays, in the order of rows()."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or values.size % 2 != 1 or not np.all(np.isfinite(values)):
        raise ScanError(f"cannot take a first-order sigma of {values.tolist()}")
    slopes = (values[1::2] - values[2::2]) / 2
    return float(math.sqrt(np.sum(slopes ** 2)))


def worst_error(slews, loads, sigma):
    """The largest error in size of the bilinear value of a cell's corners over its lattice points."""
    return abs(peak(slews, loads, sigma)[2])


def split(slews, loads, sigma, bound):
    """How to split a cell that misses: "slew" or "load" (the middle of that interval alone) where that split's
    sub-cells hold within half of `bound` on the lattice, the one of smaller error where both do, else "both".
    Returns the split and the predicted worst error of each way."""
    middle = PARTS // 2
    predicted = {
        "slew": max(worst_error(slews[:middle + 1], loads, sigma), worst_error(slews[middle:], loads, sigma)),
        "load": max(worst_error(slews, loads[:middle + 1], sigma), worst_error(slews, loads[middle:], sigma)),
        "both": max(worst_error(s, l, sigma) for s in (slews[:middle + 1], slews[middle:])
                    for l in (loads[:middle + 1], loads[middle:]))}
    single = [way for way in ("slew", "load") if predicted[way] <= bound / 2]
    chosen = min(single, key=lambda way: predicted[way]) if single else "both"
    return chosen, predicted


def peak(slews, loads, sigma):
    """The (slew, load, error) of the lattice point of one cell where the bilinear value of its corners is
    furthest off, relative to its own value. `slews` and `loads` are the cell's lattice axes and `sigma` holds
    a value at every lattice point; the first point in lattice order wins a tie."""
    missing = [(s, l) for s in slews for l in loads if (s, l) not in sigma]
    if missing:
        raise ScanError(f"the scan has no value at {len(missing)} lattice points, first {missing[0]}")
    corners = [[sigma[(s, l)] for l in (loads[0], loads[-1])] for s in (slews[0], slews[-1])]
    best = None
    for s in slews:
        for l in loads:
            if s in (slews[0], slews[-1]) and l in (loads[0], loads[-1]):
                continue
            value = sigma[(s, l)]
            if not value > 0:
                raise ScanError(f"the first-order sigma at slew {s:g}, load {l:g} is {value}, not positive")
            error = tablemod.bilinear([slews[0], slews[-1]], [loads[0], loads[-1]], corners, s, l) / value - 1
            if best is None or abs(error) > abs(best[2]):
                best = (s, l, error)
    if best is None:
        raise ScanError("a cell's lattice holds no point besides its corners")
    return best
