"""Statistics of one grid point, from the drawn threshold shifts of its samples.

Each sample's inputs are known: the deck prints the threshold shift of every
device, and z is that shift less the kit's nominal shift, over the kit's
standard deviation. ln(t + offset) is fitted by least squares as a polynomial in
z (linear in every device, with the higher terms that TERM_RULE adds), and the
statistics are those of the fitted polynomial under standard normal z, taken
on a fixed set of 2^20 quasi-random draws. The offset is the time from the
start of the input ramp to its threshold, so t + offset is positive even where
a slow ramp makes the delay negative. Transitions have no offset.

The terms are chosen once for each table (table_terms): the devices are ranked
once over the table's points, the F-test rule runs at each point with that
ranking, and every point of the table is fitted with every term that any of its
points keeps, so that the estimator does not jump between grid points where the
F-test would keep another term (design review DR28).
"""

import functools
import hashlib
import itertools
import math
import os
import threading
import pickle
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.stats import f as f_distribution
from scipy.stats import norm, qmc

DRAWS = 2 ** 20
DRAW_SEED = 20261220
BOOTSTRAP_RESAMPLES = 200
BOOTSTRAP_DRAWS = 2 ** 16
BOOTSTRAP_SEED = 20261219
# a point fails where the rms residual of the fit exceeds this share of its fitted standard deviation
RESIDUAL_SHARE = 0.1
QUANTILES = (0.00135, 0.99865)

# higher terms: the full quadratic of the six devices of largest linear coefficient, the squares of every
# other device, then the full cubic of the four largest, each stage kept only where an F-test against the
# terms kept before it finds it significant at this level
TERM_DEVICES = {2: 6, 3: 4}
TERM_SIGNIFICANCE = 0.001
TERM_RULE = ("full quadratic of the six devices of largest linear coefficient, the squares of every other device "
             "and the full cubic of the four largest, each stage kept where an F-test against the terms kept "
             f"before it finds it significant at {TERM_SIGNIFICANCE:g}")


# hinge terms of a transition table, after the polynomial stages: max(0, z - k) and max(0, k - z) in the shifts
# of the HINGE_DEVICES devices of largest linear coefficient, knots k in HINGE_KNOTS, added one at a time while
# the Bayesian information criterion falls, at most HINGE_MOST at a point and at most HINGE_MOST in a table's set:
# those that most of its points chose (design review DR33)
HINGE_DEVICES = 4
HINGE_KNOTS = (-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5)
HINGE_MOST = 6
# a hinge is a candidate only where each side of its knot holds at least this many of a point's samples: a hinge
# that bends the fit through a handful of tail samples follows them, not a fold, and a bootstrap resample that
# draws none of them leaves the fit singular
HINGE_SIDE_LEAST = 20
HINGE_RULE = (f"hinge terms max(0, z - k) and max(0, k - z) in the {HINGE_DEVICES} devices of largest linear "
              f"coefficient, knots from {HINGE_KNOTS[0]:g} to {HINGE_KNOTS[-1]:g} in steps of 0.5, added one at a "
              f"time while the Bayesian information criterion falls, at most {HINGE_MOST} a point, each with at least "
              f"{HINGE_SIDE_LEAST} samples on either side of its knot, and in a table the {HINGE_MOST} that most of its "
              "points chose")


class StatsError(ValueError):
    pass


class Hinge(NamedTuple):
    """max(0, z - knot) of one device's standardized shift where side is +1, max(0, knot - z) where it is -1."""
    device: int
    knot: float
    side: int

    def column(self, z):
        return np.maximum(0.0, self.side * (z[..., self.device] - self.knot))

    @property
    def mirror(self):
        return Hinge(self.device, self.knot, -self.side)


def is_hinge(term):
    return isinstance(term, Hinge)


@dataclass
class Moments:
    mean: float
    std: float
    skewness: float
    kurtosis: float
    low: float
    high: float

    @property
    def early(self):
        return (self.mean - self.low) / 3

    @property
    def late(self):
        return (self.high - self.mean) / 3


@dataclass
class Fit:
    # every term after the constant, as the devices whose standardized shifts multiply in it: (0, 0, 1) is z0^2 z1
    terms: tuple
    coefficients: np.ndarray
    offset: float
    # rms residual of t itself (n - k degrees of freedom)
    residual: float
    count: int

    @property
    def linear(self):
        """Linear coefficient of every device, in the order of z's columns."""
        return [float(c) for term, c in sorted((term, c) for term, c in zip(self.terms, self.coefficients[1:])
                                               if not is_hinge(term) and len(term) == 1)]


def _clean(samples, shifts, offset):
    values = np.asarray(samples, dtype=float)
    z = np.asarray(shifts, dtype=float)
    if values.ndim != 1 or z.ndim != 2 or z.shape[0] != values.size:
        raise StatsError(f"samples {values.shape} and threshold shifts {z.shape} do not pair up")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(z)):
        raise StatsError("a sample or a threshold shift is missing or not a number")
    if np.any(values + offset <= 0):
        raise StatsError(f"{int(np.sum(values + offset <= 0))} samples are not after the start of the ramp")
    return values, z


def design(z, terms):
    columns = [np.ones(z.shape[0])]
    for term in terms:
        if is_hinge(term):
            columns.append(term.column(z))
            continue
        column = np.ones(z.shape[0])
        for device in term:
            column = column * z[:, device]
        columns.append(column)
    return np.column_stack(columns)


def linear_terms(devices):
    return tuple((device,) for device in range(devices))


def _residual_square_sum(z, logs, terms):
    matrix = design(z, terms)
    coefficients = _solve(matrix, logs)
    return float(np.sum((logs - matrix @ coefficients) ** 2)), matrix.shape[1]


def significant(before, after, added, count):
    """F-test: do `added` more terms, which take the residual sum of squares from `before` to `after`, matter?"""
    freedom = count - after[1]
    if after[0] <= 0:
        return before[0] > 0
    statistic = (before[0] - after[0]) / added / (after[0] / freedom)
    return statistic > f_distribution.ppf(1 - TERM_SIGNIFICANCE, added, freedom)


def rank_devices(z, tables_logs):
    """The devices in order of their linear coefficient's size, averaged over the given points' fits.

    `tables_logs` holds ln(t + offset) of every point of one table, on the same samples. A device's linear
    coefficient can change sign from one point of a table to another (a transition's sensitivity does), so
    the sizes are averaged, not the signed coefficients. Ties go to the lower device number.
    """
    if not len(tables_logs):
        raise StatsError("a table with no point has no devices to rank")
    terms = linear_terms(z.shape[1])
    matrix = design(z, terms)
    size = np.zeros(z.shape[1])
    for logs in tables_logs:
        size += np.abs(_solve(matrix, logs)[1:])
    size /= len(tables_logs)
    return sorted(range(z.shape[1]), key=lambda device: (-size[device], device))


def stages(order):
    """The higher stages of TERM_RULE for devices ranked in `order`, each a tuple of terms."""
    return (tuple(itertools.combinations_with_replacement(sorted(order[:TERM_DEVICES[2]]), 2)),
            tuple((device, device) for device in sorted(order[TERM_DEVICES[2]:])),
            tuple(itertools.combinations_with_replacement(sorted(order[:TERM_DEVICES[3]]), 3)))


def choose_terms(z, logs, order=None):
    """Linear in every device, then the stages of TERM_RULE that are significant at this point.

    `order` ranks the devices for the higher stages; without it, this point's own linear coefficients rank them.
    """
    terms = linear_terms(z.shape[1])
    if order is None:
        order = rank_devices(z, [logs])
    if sorted(order) != list(range(z.shape[1])):
        raise StatsError(f"the device order {order} does not rank each of {z.shape[1]} devices once")
    before = _residual_square_sum(z, logs, terms)
    # a fit already exact to rounding has nothing left for higher terms to explain
    spread = float(np.sum((logs - np.mean(logs)) ** 2))
    for stage in stages(order):
        if before[0] <= 1e-20 * spread:
            break
        trial = terms + stage
        # a stage that the samples cannot carry beside the terms kept is not tried
        if not stage or len(trial) + 1 >= z.shape[0]:
            continue
        after = _residual_square_sum(z, logs, trial)
        if significant(before, after, len(stage), z.shape[0]):
            terms, before = trial, after
    return terms


def _information(square_sum, terms, count):
    """Bayesian information criterion of a least-squares fit with `terms` columns on `count` samples."""
    return count * math.log(max(square_sum, 1e-300) / count) + terms * math.log(count)


def hinge_terms(z, logs, terms, order):
    """The hinges that the stage adds to `terms` at one point, in the order it adds them.

    The candidates are both sides of every knot of the first HINGE_DEVICES devices of `order` that has at least
    HINGE_SIDE_LEAST samples on either side. A hinge whose mirror is already a term is not a candidate, since with
    the linear term and the constant it adds nothing.
    """
    devices = sorted(order[:HINGE_DEVICES])
    candidates = [Hinge(d, knot, side) for d in devices for knot in HINGE_KNOTS for side in (1, -1)
                  if HINGE_SIDE_LEAST <= np.count_nonzero(z[:, d] > knot) <= z.shape[0] - HINGE_SIDE_LEAST]
    kept = list(terms)
    square_sum, columns = _residual_square_sum(z, logs, tuple(kept))
    best = _information(square_sum, columns, z.shape[0])
    added = []
    while len(added) < HINGE_MOST:
        trials = []
        for candidate in candidates:
            if candidate in kept or candidate.mirror in kept or len(kept) + 2 >= z.shape[0]:
                continue
            try:
                found, size = _residual_square_sum(z, logs, tuple(kept) + (candidate,))
            except StatsError:
                continue
            trials.append((_information(found, size, z.shape[0]), candidate))
        if not trials:
            break
        score, chosen = min(trials)
        if not score < best:
            break
        best = score
        kept.append(chosen)
        added.append(chosen)
    return tuple(added)


def table_terms(shifts, points, hinges=False):
    """The terms of one table (an arc's output edge and quantity at a corner), chosen once for all its points.

    `points` holds (samples, offset) of every point of the table's own index, all on the same samples' shifts.
    The devices are ranked once, by rank_devices over those points, the F-test rule runs at every point with
    that ranking, and the table's set is every term that any point keeps, kept whole: linear in every device,
    then the kept terms in the order of the stages. It holds no more terms than the full rule names for the
    devices, and every point, centre and added index point of the table is fitted with it (the architecture,
    section "Statistics per grid point"; design review DR28).
    """
    if not points:
        raise StatsError("a table with no point has no terms")
    z = None
    found = []
    for samples, offset in points:
        values, z = _clean(samples, shifts, offset)
        found.append(np.log(values + offset))
    order = rank_devices(z, found)
    kept = set()
    chosen = []
    for logs in found:
        point = choose_terms(z, logs, order)
        kept.update(point)
        chosen.append(point)
    terms = linear_terms(z.shape[1])
    for stage in stages(order):
        terms += tuple(term for term in stage if term in kept)
    if not hinges:
        return terms
    return terms + table_hinges([hinge_terms(z, logs, point, order) for logs, point in zip(found, chosen)])


def table_hinges(chosen):
    """A table's hinges from those that each of its points chose: at most HINGE_MOST, those chosen at the most
    points (a hinge and its mirror count as one, since with the linear term and the constant they span the same),
    ties broken by device, knot and side. A union of every point's hinges can hold most of the knots of four
    devices, and its fit on 200 samples is then singular in a bootstrap resample."""
    counts = {}
    for hinges in chosen:
        for hinge in set(hinges):
            key = hinge.mirror if hinge.mirror in counts else hinge
            counts[key] = counts.get(key, 0) + 1
    ranked = sorted(counts, key=lambda hinge: (-counts[hinge], hinge))
    return tuple(sorted(ranked[:HINGE_MOST]))


def full_rule_size(devices):
    """How many terms the full rule names for this many devices: linear, every higher stage, no constant."""
    return len(linear_terms(devices)) + sum(len(stage) for stage in stages(list(range(devices))))


def _solve(matrix, logs):
    if matrix.shape[0] <= matrix.shape[1]:
        raise StatsError(f"{matrix.shape[0]} samples cannot fit {matrix.shape[1]} terms")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, logs, rcond=None)
    if rank < matrix.shape[1]:
        raise StatsError(f"the threshold shifts leave the fit singular (rank {rank} of {matrix.shape[1]})")
    return coefficients


def fit(samples, shifts, offset=0.0, terms=None):
    values, z = _clean(samples, shifts, offset)
    logs = np.log(values + offset)
    if terms is None:
        terms = choose_terms(z, logs)
    matrix = design(z, terms)
    coefficients = _solve(matrix, logs)
    predicted = np.exp(matrix @ coefficients) - offset
    residual = math.sqrt(float(np.sum((values - predicted) ** 2)) / (values.size - len(coefficients)))
    return Fit(tuple(terms), coefficients, offset, residual, values.size)


def predict(fitted, shifts):
    """The fit's t at each row of standardized shifts."""
    z = np.asarray(shifts, dtype=float)
    return np.exp(design(z, fitted.terms) @ fitted.coefficients) - fitted.offset


@functools.lru_cache(maxsize=8)
def standard_draws(dimensions, count=DRAWS, seed=DRAW_SEED):
    """Standard normal draws from a scrambled Sobol sequence with a fixed seed.

    Its moments and 3-sigma quantiles are within about 1e-4 of the normal's, where plain
    pseudo-random draws of the same count gave a skewness 1% off.
    """
    exponent = int(round(math.log2(count)))
    if 2 ** exponent != count:
        raise StatsError(f"a Sobol set holds a power of 2 draws, not {count}")
    uniform = qmc.Sobol(dimensions, scramble=True, seed=seed).random_base2(exponent)
    # column-major, so that one device's draws lie together
    draws = np.asfortranarray(norm.ppf(uniform))
    draws.flags.writeable = False
    return draws


def distribution_moments(values):
    values = np.asarray(values, dtype=float)
    mean = float(np.mean(values))
    centred = values - mean
    square = centred * centred
    variance = float(np.mean(square))
    if not variance > 0:
        raise StatsError("the distribution has no spread")
    std = math.sqrt(variance)
    skewness = float(np.dot(square, centred)) / values.size / std ** 3
    kurtosis = float(np.dot(square, square)) / values.size / variance ** 2
    low, high = np.quantile(values, QUANTILES)
    return Moments(mean, std, skewness, kurtosis, float(low), float(high))


# draws are evaluated in blocks of this many rows, so that the products of every device pair that the
# terms hold (up to 741 pairs of 38 devices) never stand for all draws at once
BLOCK = 2 ** 16


def evaluate(fitted, draws):
    """The fitted polynomial's t on standard normal draws of every device.

    In each block of draws, the products of the device pairs that the quadratic terms and the
    last two factors of the cubic terms need are formed once, the quadratic terms are one product
    with them, and the cubic terms one per first factor.
    """
    linear = np.zeros(draws.shape[1])
    higher = []
    hinged = []
    for term, coefficient in zip(fitted.terms, fitted.coefficients[1:]):
        if is_hinge(term):
            hinged.append((term, coefficient))
        elif len(term) == 1:
            linear[term[0]] = coefficient
        elif len(term) in (2, 3):
            higher.append((term, coefficient))
        else:
            raise StatsError(f"term {term} is above the third degree")
    pairs = sorted({term if len(term) == 2 else term[1:] for term, _ in higher})
    column = {pair: n for n, pair in enumerate(pairs)}
    firsts = sorted({term[0] for term, _ in higher if len(term) == 3})
    weights = np.zeros((len(pairs), 1 + len(firsts)))
    for term, coefficient in higher:
        if len(term) == 2:
            weights[column[term], 0] += coefficient
        else:
            weights[column[term[1:]], 1 + firsts.index(term[0])] += coefficient
    found = np.empty(draws.shape[0])
    for start in range(0, draws.shape[0], BLOCK):
        block = draws[start:start + BLOCK]
        logs = block @ linear
        logs += fitted.coefficients[0]
        if pairs:
            products = np.empty((block.shape[0], len(pairs)), order="F")
            for n, (j, k) in enumerate(pairs):
                np.multiply(block[:, j], block[:, k], out=products[:, n])
            parts = products @ weights
            logs += parts[:, 0]
            for n, first in enumerate(firsts):
                logs += parts[:, 1 + n] * block[:, first]
        if hinged:
            part = np.empty(block.shape[0])
            for term, coefficient in hinged:
                # in place, since a point's fit can hold several hinges and this runs on every block of draws
                np.subtract(block[:, term.device], term.knot, out=part)
                np.multiply(part, term.side, out=part)
                np.maximum(part, 0.0, out=part)
                part *= coefficient
                logs += part
        np.exp(logs, out=logs)
        logs -= fitted.offset
        found[start:start + block.shape[0]] = logs
    return found


def fitted_moments(fitted, dimensions, count=DRAWS):
    return distribution_moments(evaluate(fitted, standard_draws(dimensions, count)))


def sample_moments(samples):
    values = np.asarray(samples, dtype=float)
    mean = float(np.mean(values))
    std = float(np.std(values, ddof=1))
    centred = values - mean
    skew = float(np.mean(centred ** 3) / np.mean(centred ** 2) ** 1.5) if std > 0 else 0.0
    return mean, std, skew


def bootstrap_moments(samples, shifts, offset=0.0, resamples=BOOTSTRAP_RESAMPLES, seed=BOOTSTRAP_SEED,
                      count=BOOTSTRAP_DRAWS, terms=None):
    """The fitted moments of the point and of every resample of its (shift, t) pairs.

    Each resample is refitted with the given terms (those of the point's table), or with terms chosen again
    where none are given, and evaluated on the same fixed draws.
    """
    values, z = _clean(samples, shifts, offset)
    draws = standard_draws(z.shape[1], count)
    rng = np.random.default_rng(seed)
    found = []
    for _ in range(resamples):
        pick = rng.integers(0, values.size, size=values.size)
        found.append(distribution_moments(evaluate(fit(values[pick], z[pick], offset, terms), draws)))
    return distribution_moments(evaluate(fit(values, z, offset, terms), draws)), found


def half_widths(centre, resampled):
    """Relative 95% half-width of the std, early and late estimators over bootstrap resamples."""
    widths = {}
    for name in ("std", "early", "late"):
        low, high = np.percentile([getattr(moments, name) for moments in resampled], [2.5, 97.5])
        widths[name] = float((high - low) / 2 / getattr(centre, name))
    return widths


def bootstrap(samples, shifts, offset=0.0, resamples=BOOTSTRAP_RESAMPLES, seed=BOOTSTRAP_SEED,
              count=BOOTSTRAP_DRAWS, terms=None):
    """Relative 95% half-width of the std, early and late estimators over resampled (shift, t) pairs."""
    return half_widths(*bootstrap_moments(samples, shifts, offset, resamples, seed, count, terms))


@dataclass
class PointStats:
    count: int
    offset: float
    nominal: float
    fit: Fit
    fitted: Moments
    sample_mean: float
    sample_std: float
    sample_skewness: float
    half_width: dict

    @property
    def mean_shift(self):
        return self.fitted.mean - self.nominal

    @property
    def sigma_over_mean(self):
        return self.fitted.std / self.fitted.mean if self.fitted.mean > 0 else math.nan

    @property
    def residual_share(self):
        return self.fit.residual / self.fitted.std

    @property
    def poor_fit(self):
        """The fit leaves more than RESIDUAL_SHARE of the fitted standard deviation unexplained."""
        return self.residual_share > RESIDUAL_SHARE


class Memo:
    """Statistics kept on disk, keyed by the samples, the shifts and the text of this module.

    A characterisation, the writer proof and a planted fault's rebuild all take the
    statistics of the same samples, and each point costs a tenth of a second or more.
    A change to this module's code changes every key.
    """

    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, samples, shifts, nominal, offset, with_bootstrap, terms=None):
        digest = hashlib.sha256(_SOURCE)
        for array in (samples, shifts):
            digest.update(np.ascontiguousarray(array, dtype=float).tobytes())
        digest.update(repr((np.shape(shifts), float(nominal), float(offset), bool(with_bootstrap),
                            None if terms is None else tuple(_term_key(t) for t in terms))).encode())
        return digest.hexdigest()

    def get(self, key):
        path = self.folder / key[:2] / f"{key}.pickle"
        if not path.is_file():
            return None
        try:
            return pickle.loads(path.read_bytes())
        except (OSError, pickle.UnpicklingError, EOFError, AttributeError) as error:
            raise StatsError(f"statistics cache entry {path} is garbled: {error}") from None

    def put(self, key, value):
        path = self.folder / key[:2] / f"{key}.pickle"
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_bytes(pickle.dumps(value))
        temporary.replace(path)


def _term_key(term):
    if is_hinge(term):
        return ("hinge", int(term.device), float(term.knot), int(term.side))
    return tuple(int(d) for d in term)


# set by the command line to a Memo in the build folder; tests run without one
MEMO = None
_SOURCE = Path(__file__).read_bytes()


def point_stats(samples, shifts, nominal, offset=0.0, with_bootstrap=False, terms=None):
    """The statistics of one point, fitted with `terms` (its table's, table_terms), or with terms chosen at
    this point alone where none are given (a point of no table, such as a reference at a condition whose
    table is not built)."""
    if MEMO is None:
        return _point_stats(samples, shifts, nominal, offset, with_bootstrap, terms)
    key = MEMO.key(samples, shifts, nominal, offset, with_bootstrap, terms)
    found = MEMO.get(key)
    if found is None:
        found = _point_stats(samples, shifts, nominal, offset, with_bootstrap, terms)
        MEMO.put(key, found)
    return found


def _point_stats(samples, shifts, nominal, offset, with_bootstrap, terms=None):
    fitted = fit(samples, shifts, offset, terms)
    dimensions = np.asarray(shifts).shape[1]
    moments = fitted_moments(fitted, dimensions)
    mean, std, skew = sample_moments(samples)
    widths = bootstrap(samples, shifts, offset, terms=terms) if with_bootstrap else {}
    return PointStats(len(samples), offset, nominal, fitted, moments, mean, std, skew, widths)


# the first release's estimator, kept for the comparison at the reference points

def lognormal_fit(samples, offset=0.0):
    values = np.asarray(samples, dtype=float) + offset
    if values.ndim != 1 or values.size < 3:
        raise StatsError(f"need at least 3 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise StatsError("a sample is missing or not a number")
    if np.any(values <= 0):
        raise StatsError(f"{int(np.sum(values <= 0))} samples are not after the start of the ramp")
    logs = np.log(values)
    return float(np.mean(logs)), float(np.std(logs, ddof=1))


def lognormal_moments(m, s, offset=0.0):
    """Mean, std and the 3-sigma early and late sigma of an offset-shifted log-normal."""
    mean_shifted = math.exp(m + s * s / 2)
    std = mean_shifted * math.sqrt(math.exp(s * s) - 1)
    late = (math.exp(m + 3 * s) - mean_shifted) / 3
    early = (mean_shifted - math.exp(m - 3 * s)) / 3
    return {"mean": mean_shifted - offset, "std": std, "early": early, "late": late}
