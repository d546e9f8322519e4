import math

import numpy as np
import pytest

from oxsigma import stats


def lognormal(m, s, count=200, seed=3):
    return np.exp(np.random.default_rng(seed).normal(m, s, count))


def test_known_parameters_are_recovered():
    samples = lognormal(math.log(0.05), 0.08, count=20000)
    m, s = stats.lognormal_fit(samples)
    assert m == pytest.approx(math.log(0.05), abs=0.002)
    assert s == pytest.approx(0.08, rel=0.02)


def test_moments_match_a_numeric_integral():
    m, s = math.log(0.1), 0.3
    fitted = stats.moments(m, s)
    draws = np.exp(np.random.default_rng(1).normal(m, s, 2_000_000))
    assert fitted.mean == pytest.approx(draws.mean(), rel=2e-3)
    assert fitted.std == pytest.approx(draws.std(), rel=5e-3)
    centred = draws - draws.mean()
    assert fitted.skewness == pytest.approx(np.mean(centred ** 3) / draws.std() ** 3, rel=0.05)
    # the 3-sigma quantiles of the fitted law
    assert fitted.late * 3 + fitted.mean == pytest.approx(math.exp(m + 3 * s))
    assert fitted.mean - fitted.early * 3 == pytest.approx(math.exp(m - 3 * s))


def test_late_exceeds_early_and_a_factor_two_shows():
    fitted = stats.moments(math.log(1.0), 0.2)
    assert fitted.late > fitted.early * 1.1
    doubled = stats.moments(math.log(2.0), 0.2)
    assert doubled.std == pytest.approx(2 * fitted.std)


def test_offset_shifts_the_mean_only():
    samples = lognormal(math.log(1.2), 0.03)
    plain = stats.moments(*stats.lognormal_fit(samples))
    shifted = stats.moments(*stats.lognormal_fit(samples - 1.25, offset=1.25), offset=1.25)
    assert shifted.mean == pytest.approx(plain.mean - 1.25)
    assert shifted.std == pytest.approx(plain.std)
    assert shifted.early == pytest.approx(plain.early)
    assert shifted.late == pytest.approx(plain.late)


def with_skewness(target, count=200):
    """Samples whose sample skewness is the target, from normal quantiles with a bent tail."""
    from scipy.stats import norm

    z = norm.ppf((np.arange(count) + 0.5) / count)

    def samples(bend):
        return 1.0 + 0.05 * (z + bend * (z * z - 1))

    low, high = -0.5, 0.5
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if stats.sample_moments(samples(middle))[2] < target else (low, middle)
    return samples((low + high) / 2)


@pytest.mark.parametrize("target", [-0.1, 0.0, 1e-6])
def test_zero_and_negative_skewness_are_handled(target):
    samples = with_skewness(target)
    assert stats.sample_moments(samples)[2] == pytest.approx(target, abs=1e-6)
    point = stats.point_stats(samples, nominal=1.0)
    for value in (point.fitted.mean, point.fitted.std, point.fitted.early, point.fitted.late):
        assert math.isfinite(value) and value > 0
    # the fit keeps the log-normal's right skew and never swaps the tails
    assert point.fitted.skewness > 0
    assert point.fitted.late > point.fitted.early
    assert point.fitted.std == pytest.approx(point.sample_std, rel=0.02)


def test_bootstrap_is_repeatable_and_narrows_with_more_samples():
    few = lognormal(0.0, 0.1, count=200)
    many = lognormal(0.0, 0.1, count=2000)
    first = stats.bootstrap(few)
    assert stats.bootstrap(few) == first
    assert stats.bootstrap(many)["std"] < first["std"]
    # a 200-sample sigma has a standard error near 5%, so its 95% half-width is near 10%
    assert 0.06 < first["std"] < 0.14


@pytest.mark.parametrize("bad", [[1.0, float("nan"), 1.1, 1.2], [1.0, 1.1], [[1.0, 1.1], [1.2, 1.3]]])
def test_missing_or_garbled_samples_fail(bad):
    with pytest.raises(stats.StatsError):
        stats.lognormal_fit(bad)


def test_a_sample_before_the_ramp_fails():
    with pytest.raises(stats.StatsError):
        stats.lognormal_fit([-0.3, 0.1, 0.2], offset=0.25)


def test_poor_fit_flag_both_ways():
    samples = lognormal(0.0, 0.1)
    point = stats.point_stats(samples, nominal=1.0)
    assert not point.poor_fit
    width = point.half_width["std"] * point.fitted.std
    point.sample_std = point.fitted.std + 1.01 * width
    assert point.poor_fit
    point.sample_std = point.fitted.std - 1.01 * width
    assert point.poor_fit
    point.sample_std = point.fitted.std + 0.99 * width
    assert not point.poor_fit
