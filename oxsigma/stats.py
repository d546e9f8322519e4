"""Log-normal statistics of one grid point.

A delay is fitted as a known offset plus a log-normal part. The offset is the
time from the start of the input ramp to the input threshold, so the fitted
variable is the time from the start of the ramp to the output crossing, which
is positive for every sample even where a slow ramp makes the delay itself
negative. Transitions have no offset. m and s are the mean and the standard
deviation (n - 1) of the logarithm; no third sample moment is used.
"""

import math
from dataclasses import dataclass

import numpy as np

BOOTSTRAP_RESAMPLES = 1000
BOOTSTRAP_SEED = 20261219


class StatsError(ValueError):
    pass


@dataclass
class Moments:
    mean: float
    std: float
    skewness: float
    early: float
    late: float
    median: float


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


def moments(m, s, offset=0.0):
    """Mean, standard deviation, skewness and the 3-sigma early and late sigmas of offset-shifted log-normal."""
    variance_factor = math.exp(s * s)
    mean_shifted = math.exp(m + s * s / 2)
    std = mean_shifted * math.sqrt(variance_factor - 1)
    skewness = (variance_factor + 2) * math.sqrt(variance_factor - 1)
    late = (math.exp(m + 3 * s) - mean_shifted) / 3
    early = (mean_shifted - math.exp(m - 3 * s)) / 3
    return Moments(mean_shifted - offset, std, skewness, early, late, math.exp(m) - offset)


def sample_moments(samples):
    values = np.asarray(samples, dtype=float)
    mean = float(np.mean(values))
    std = float(np.std(values, ddof=1))
    centred = values - mean
    skew = float(np.mean(centred ** 3) / np.mean(centred ** 2) ** 1.5) if std > 0 else 0.0
    return mean, std, skew


def bootstrap(samples, offset=0.0, resamples=BOOTSTRAP_RESAMPLES, seed=BOOTSTRAP_SEED):
    """Relative 95% half-width of the std, early and late estimators over resamples."""
    values = np.log(np.asarray(samples, dtype=float) + offset)
    rng = np.random.default_rng(seed)
    picks = values[rng.integers(0, values.size, size=(resamples, values.size))]
    m = picks.mean(axis=1)
    s = picks.std(axis=1, ddof=1)
    mean_shifted = np.exp(m + s * s / 2)
    estimates = {
        "std": mean_shifted * np.sqrt(np.exp(s * s) - 1),
        "late": (np.exp(m + 3 * s) - mean_shifted) / 3,
        "early": (mean_shifted - np.exp(m - 3 * s)) / 3,
    }
    fitted = moments(*lognormal_fit(samples, offset), offset)
    widths = {}
    for name, values_of in estimates.items():
        low, high = np.percentile(values_of, [2.5, 97.5])
        centre = getattr(fitted, name)
        widths[name] = float((high - low) / 2 / centre) if centre > 0 else math.inf
    return widths


@dataclass
class PointStats:
    count: int
    offset: float
    nominal: float
    m: float
    s: float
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
    def poor_fit(self):
        """Sample and fitted standard deviations differ by more than the bootstrap half-width."""
        return abs(self.sample_std - self.fitted.std) > self.half_width["std"] * self.fitted.std


def point_stats(samples, nominal, offset=0.0, with_bootstrap=True):
    m, s = lognormal_fit(samples, offset)
    fitted = moments(m, s, offset)
    mean, std, skew = sample_moments(samples)
    widths = bootstrap(samples, offset) if with_bootstrap else {}
    return PointStats(len(samples), offset, nominal, m, s, fitted, mean, std, skew, widths)
