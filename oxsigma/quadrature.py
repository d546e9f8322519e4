"""Statistics of a quantity known on a grid of two standardized threshold shifts.

The grid's values are interpolated bilinearly, which follows a crease (a transition that folds over in a
shift) without the overshoot of a cubic, and integrated under the kit's standard normal inputs on a fine
mesh. The mesh's normal weights give the mean, standard deviation, skewness and the 0.135% and 99.865%
quantiles, so early and late sigma as the Liberty defines them.
"""

import math

import numpy as np
from scipy.stats import norm

from . import stats as statsmod

REACH = 4.5
MESH = 1025


class QuadratureError(ValueError):
    pass


def axis(count=33, reach=REACH):
    return np.linspace(-reach, reach, count)


def _check_axis(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise QuadratureError(f"axis {name} needs at least 3 points, not {values.size}")
    if not np.all(np.diff(values) > 0):
        raise QuadratureError(f"axis {name} is not increasing")
    if values[0] > -REACH + 1e-9 or values[-1] < REACH - 1e-9:
        raise QuadratureError(f"axis {name} spans {values[0]:g} to {values[-1]:g} sigma, where the grid must "
                              f"reach {REACH:g} sigma on both sides")
    return values


def interpolate(first, second, values, x, y):
    """Bilinear value of the grid at points (x, y), each inside the grid."""
    i = np.clip(np.searchsorted(first, x, side="right") - 1, 0, first.size - 2)
    j = np.clip(np.searchsorted(second, y, side="right") - 1, 0, second.size - 2)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def moments(first, second, values, mesh=MESH):
    """Moments and 3-sigma quantiles (stats.Moments) of the grid's quantity under independent standard
    normal shifts. `values[i, j]` is the quantity at first[i], second[j]."""
    first = _check_axis(first, "first")
    second = _check_axis(second, "second")
    values = np.asarray(values, dtype=float)
    if values.shape != (first.size, second.size):
        raise QuadratureError(f"values of shape {values.shape} do not fill a {first.size} by {second.size} grid")
    if not np.all(np.isfinite(values)):
        raise QuadratureError(f"{int(np.sum(~np.isfinite(values)))} grid values are missing")
    low = max(first[0], second[0])
    high = min(first[-1], second[-1])
    points = np.linspace(low, high, mesh)
    weight = norm.pdf(points)
    weight[[0, -1]] /= 2
    x, y = np.meshgrid(points, points, indexing="ij")
    found = interpolate(first, second, values, x.ravel(), y.ravel())
    weights = np.outer(weight, weight).ravel()
    weights /= weights.sum()
    mean = float(np.dot(weights, found))
    centred = found - mean
    variance = float(np.dot(weights, centred ** 2))
    # rounding leaves a constant grid a variance of about 1e-32 of its square
    if not variance > (1e-12 * abs(mean)) ** 2 or variance == 0:
        raise QuadratureError("the grid's quantity has no spread")
    std = math.sqrt(variance)
    skewness = float(np.dot(weights, centred ** 3)) / std ** 3
    kurtosis = float(np.dot(weights, centred ** 4)) / variance ** 2
    order = np.argsort(found, kind="stable")
    cumulative = np.cumsum(weights[order]) - weights[order] / 2
    quantiles = np.interp(statsmod.QUANTILES, cumulative, found[order])
    return statsmod.Moments(mean, std, skewness, kurtosis, float(quantiles[0]), float(quantiles[1]))


def moved(coarse, fine):
    """Relative move of std, early and late sigma from one set of moments to another."""
    return {name: getattr(fine, name) / getattr(coarse, name) - 1 for name in ("std", "early", "late")}
