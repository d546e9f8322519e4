import itertools
import math

import numpy as np
import pytest
from scipy.stats import norm

from oxsigma import stats


def shifts(count=200, devices=2, seed=3):
    return np.random.default_rng(seed).standard_normal((count, devices))


def test_a_lognormal_in_one_shift_is_recovered():
    z = shifts()
    m, s = math.log(0.05), 0.08
    point = stats.point_stats(np.exp(m + s * z[:, 0]), z, nominal=0.05)
    mean = math.exp(m + s * s / 2)
    assert point.fitted.mean == pytest.approx(mean, rel=0.01)
    assert point.fitted.std == pytest.approx(mean * math.sqrt(math.exp(s * s) - 1), rel=0.01)
    assert point.fitted.skewness == pytest.approx((math.exp(s * s) + 2) * math.sqrt(math.exp(s * s) - 1), rel=0.01)
    assert point.fitted.late == pytest.approx((math.exp(m + 3 * s) - mean) / 3, rel=0.01)
    assert point.fitted.early == pytest.approx((mean - math.exp(m - 3 * s)) / 3, rel=0.01)
    assert point.fit.residual < 1e-12
    assert point.fit.linear == pytest.approx([s, 0.0], abs=1e-12)
    assert point.fit.terms == stats.linear_terms(2)


def test_a_delay_quadratic_in_one_shift_is_recovered():
    z = shifts()
    a, b, c = 1.0, 0.1, 0.01
    point = stats.point_stats(a + b * z[:, 0] + c * z[:, 0] ** 2, z, nominal=a)
    variance = b * b + 2 * c * c
    skewness = (6 * b * b * c + 8 * c ** 3) / variance ** 1.5
    assert point.fitted.mean == pytest.approx(a + c, rel=0.01)
    assert point.fitted.std == pytest.approx(math.sqrt(variance), rel=0.01)
    assert point.fitted.skewness == pytest.approx(skewness, rel=0.01)


def test_the_offset_shifts_the_mean_only():
    z = shifts()
    t = np.exp(math.log(1.2) + 0.03 * z[:, 1])
    plain = stats.point_stats(t, z, nominal=1.2)
    shifted = stats.point_stats(t - 1.25, z, nominal=-0.05, offset=1.25)
    assert shifted.fitted.mean == pytest.approx(plain.fitted.mean - 1.25)
    assert shifted.fitted.std == pytest.approx(plain.fitted.std)
    assert shifted.fitted.early == pytest.approx(plain.fitted.early)
    assert shifted.fitted.late == pytest.approx(plain.fitted.late)
    assert shifted.mean_shift == pytest.approx(plain.mean_shift)


def test_late_exceeds_early_on_a_right_skew_and_early_on_a_left_skew():
    z = shifts()
    right = stats.point_stats(np.exp(0.3 * z[:, 0]), z, nominal=1.0)
    assert right.fitted.late > 1.5 * right.fitted.early
    left = stats.point_stats(3.0 - np.exp(0.3 * z[:, 0]), z, nominal=2.0)
    assert left.fitted.early > 1.5 * left.fitted.late
    assert left.fitted.skewness < 0 < right.fitted.skewness


STRENGTHS = (0.02, 0.004, 0.01, 0.015, 0.001, 0.008, 0.012, 0.006)


@pytest.mark.parametrize("order", [STRENGTHS, STRENGTHS[::-1]])
def test_higher_terms_go_to_the_strongest_devices_only_where_they_matter(order):
    z = shifts(devices=8)
    linear = sum(c * z[:, k] for k, c in enumerate(order))
    assert stats.choose_terms(z, linear) == stats.linear_terms(8)
    ranked = sorted(range(8), key=lambda k: -order[k])
    quadratic, cubic = sorted(ranked[:stats.TERM_DEVICES[2]]), sorted(ranked[:stats.TERM_DEVICES[3]])
    strongest = ranked[0]
    bent = linear + 0.001 * z[:, strongest] ** 2
    found = stats.choose_terms(z, bent)
    assert {term for term in found if len(term) == 2} == set(itertools.combinations_with_replacement(quadratic, 2))
    assert all(len(term) < 3 for term in found)
    curved = bent + 0.001 * z[:, strongest] ** 3
    found = stats.choose_terms(z, curved)
    assert {term for term in found if len(term) == 3} == set(itertools.combinations_with_replacement(cubic, 3))
    # the two weakest devices never enter a higher term
    assert all(device in quadratic for term in found if len(term) > 1 for device in term)
    assert not set(ranked[6:]) & {device for term in found if len(term) > 1 for device in term}


def test_a_weak_device_takes_its_square_when_the_stronger_ones_need_no_higher_term():
    z = shifts(devices=8)
    ranked = sorted(range(8), key=lambda k: -STRENGTHS[k])
    weak = ranked[7]
    logs = sum(c * z[:, k] for k, c in enumerate(STRENGTHS)) + 0.003 * z[:, weak] ** 2
    found = stats.choose_terms(z, logs)
    # the full quadratic of the six strongest adds nothing, the squares stage does, and the cubic is tried after
    assert {term for term in found if len(term) > 1} == {(d, d) for d in ranked[6:]}
    # a square that the data do not hold leaves the stage out
    assert stats.choose_terms(z, logs - 0.003 * z[:, weak] ** 2) == stats.linear_terms(8)


def test_a_term_stage_is_kept_only_past_the_significance_level():
    from scipy.stats import f

    count, added, columns = 200, 3, 6
    freedom = count - columns
    limit = f.ppf(1 - stats.TERM_SIGNIFICANCE, added, freedom)
    after = 1.0
    just_past = after * (1 + 1.001 * limit * added / freedom)
    just_short = after * (1 + 0.999 * limit * added / freedom)
    assert stats.significant((just_past, 3), (after, columns), added, count)
    assert not stats.significant((just_short, 3), (after, columns), added, count)


def test_a_residual_just_past_a_tenth_of_the_std_fails_and_just_inside_passes():
    z = shifts()
    point = stats.point_stats(np.exp(0.1 * z[:, 0]), z, nominal=1.0)
    point.fit.residual = 0.1001 * point.fitted.std
    assert point.poor_fit
    point.fit.residual = 0.0999 * point.fitted.std
    assert not point.poor_fit


def test_noise_that_the_shifts_do_not_explain_shows_in_the_residual():
    z = shifts()
    noise = np.random.default_rng(9).normal(0.0, 0.02, 200)
    point = stats.point_stats(np.exp(0.1 * z[:, 0]) + noise, z, nominal=1.0)
    assert point.residual_share == pytest.approx(0.2, rel=0.15)
    assert point.poor_fit


def test_the_residual_is_in_units_of_t():
    z = shifts()
    noise = np.random.default_rng(9).normal(0.0, 0.001, 200)
    point = stats.point_stats(1.0 + 0.1 * z[:, 0] + noise, z, nominal=1.0)
    assert point.fit.residual == pytest.approx(0.001, rel=0.15)


def test_the_draws_are_fixed():
    first = stats.standard_draws(3)
    assert first.shape == (stats.DRAWS, 3)
    assert np.array_equal(stats.standard_draws(3)[:5], first[:5])
    assert abs(first.mean()) < 0.01 and first.std() == pytest.approx(1.0, abs=0.01)
    # the 3-sigma quantiles of one column are those of a standard normal
    low, high = np.quantile(first[:, 0], stats.QUANTILES)
    assert high == pytest.approx(norm.ppf(stats.QUANTILES[1]), rel=0.01)
    assert low == pytest.approx(norm.ppf(stats.QUANTILES[0]), rel=0.01)


def test_bootstrap_is_repeatable_and_narrows_with_more_samples():
    few = shifts(200)
    many = shifts(2000)
    noise = np.random.default_rng(4)
    t_few = np.exp(0.1 * few[:, 0] + 0.02 * few[:, 1] + noise.normal(0, 0.003, 200))
    t_many = np.exp(0.1 * many[:, 0] + 0.02 * many[:, 1] + noise.normal(0, 0.003, 2000))
    first = stats.bootstrap(t_few, few, resamples=50)
    assert stats.bootstrap(t_few, few, resamples=50) == first
    assert stats.bootstrap(t_many, many, resamples=50)["std"] < first["std"]
    # the shifts are known, so the spread of the estimator is far below that of a raw 200-sample std (near 10%)
    assert first["std"] < 0.05


@pytest.mark.parametrize("bad", ["nan sample", "nan shift", "short shifts", "flat shifts"])
def test_missing_or_garbled_inputs_fail(bad):
    z = shifts()
    t = np.exp(0.1 * z[:, 0])
    if bad == "nan sample":
        t[5] = np.nan
    elif bad == "nan shift":
        z[7, 1] = np.nan
    elif bad == "short shifts":
        z = z[:150]
    else:
        z[:, 1] = 0.5
    with pytest.raises(stats.StatsError):
        stats.point_stats(t, z, nominal=1.0)


def test_a_sample_before_the_ramp_fails():
    z = shifts(3, 1)
    with pytest.raises(stats.StatsError):
        stats.fit([-0.3, 0.1, 0.2], z, offset=0.25)


def test_the_lognormal_of_the_first_release_is_kept_for_comparison():
    samples = np.exp(np.random.default_rng(1).normal(math.log(0.1), 0.3, 2_000_000))
    found = stats.lognormal_moments(*stats.lognormal_fit(samples))
    assert found["mean"] == pytest.approx(samples.mean(), rel=2e-3)
    assert found["std"] == pytest.approx(samples.std(), rel=5e-3)
    assert found["late"] * 3 + found["mean"] == pytest.approx(math.exp(math.log(0.1) + 0.9), rel=2e-3)


def test_the_statistics_memo_keys_on_every_input(tmp_path, monkeypatch):
    z = shifts()
    t = np.exp(0.1 * z[:, 0])
    monkeypatch.setattr(stats, "MEMO", stats.Memo(tmp_path))
    first = stats.point_stats(t, z, nominal=1.0)
    assert len(list(tmp_path.rglob("*.pickle"))) == 1
    again = stats.point_stats(t, z, nominal=1.0)
    assert again.fitted == first.fitted
    stats.point_stats(t, z, nominal=1.1)
    stats.point_stats(t * 1.01, z, nominal=1.0)
    assert len(list(tmp_path.rglob("*.pickle"))) == 3
    for path in tmp_path.rglob("*.pickle"):
        path.write_bytes(b"garbled")
    with pytest.raises(stats.StatsError):
        stats.point_stats(t, z, nominal=1.0)
