"""The directed-run reference's quadrature: statistics of a quantity known on a grid of two shifts."""

import numpy as np
import pytest
from scipy.stats import skewnorm

from oxsigma import quadrature


def test_a_linear_term_plus_a_fold_matches_its_closed_form():
    # z1 + |z2| is a skew-normal of shape 1 and scale sqrt(2)
    shift = quadrature.axis(33)
    values = shift[:, None] + np.abs(shift[None, :])
    found = quadrature.moments(shift, shift, values)
    exact = skewnorm(1, 0, np.sqrt(2))
    low, high = exact.ppf(0.00135), exact.ppf(0.99865)
    mean, std = exact.mean(), exact.std()
    assert found.mean == pytest.approx(mean, rel=0.005)
    assert found.std == pytest.approx(std, rel=0.005)
    assert found.early == pytest.approx((mean - low) / 3, rel=0.005)
    assert found.late == pytest.approx((high - mean) / 3, rel=0.005)
    # late sigma is the longer tail here; exchanged, both would miss by about a tenth
    assert found.late > 1.05 * found.early


def test_a_grid_short_of_four_and_a_half_sigma_is_refused():
    short = quadrature.axis(33, reach=4.4)
    full = quadrature.axis(33)
    values = np.zeros((33, 33)) + full[None, :]
    with pytest.raises(quadrature.QuadratureError, match="must reach 4.5 sigma"):
        quadrature.moments(short, full, values)
    with pytest.raises(quadrature.QuadratureError, match="must reach 4.5 sigma"):
        quadrature.moments(full, short, values)


def test_a_missing_or_misshapen_grid_value_fails():
    shift = quadrature.axis(33)
    values = shift[:, None] + shift[None, :]
    holed = values.copy()
    holed[3, 4] = np.nan
    with pytest.raises(quadrature.QuadratureError, match="1 grid values are missing"):
        quadrature.moments(shift, shift, holed)
    with pytest.raises(quadrature.QuadratureError, match="do not fill"):
        quadrature.moments(shift, shift, values[:, :32])
    with pytest.raises(quadrature.QuadratureError, match="no spread"):
        quadrature.moments(shift, shift, np.ones((33, 33)))


def test_bilinear_values_off_the_grid_in_both_axes_and_in_the_last_interval():
    first = np.array([-1.0, 0.0, 2.0])
    second = np.array([0.0, 1.0, 3.0])
    # every corner differs
    table = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 13.0]])
    # the last interval of both axes, a quarter and three quarters of the way in: by hand,
    # 5*(1-u)(1-v) + 9*u(1-v) + 8*(1-u)v + 13*uv with u = 0.25, v = 0.75
    found = quadrature.interpolate(first, second, table, np.array([0.5]), np.array([2.5]))
    assert found[0] == pytest.approx(5 * 0.75 * 0.25 + 9 * 0.25 * 0.25 + 8 * 0.75 * 0.75 + 13 * 0.25 * 0.75)
    # the first interval, off the grid in both axes
    found = quadrature.interpolate(first, second, table, np.array([-0.5]), np.array([0.5]))
    assert found[0] == pytest.approx((1 + 2 + 3 + 5) / 4)


def test_moves_are_signed_fine_over_coarse_in_both_orders():
    shift = quadrature.axis(33)
    narrow = quadrature.moments(shift, shift, shift[:, None] + 0.5 * shift[None, :])
    wide = quadrature.moments(shift, shift, 1.1 * (shift[:, None] + 0.5 * shift[None, :]))
    up = quadrature.moved(narrow, wide)
    down = quadrature.moved(wide, narrow)
    assert up["std"] == pytest.approx(0.1, abs=1e-6) and up["late"] == pytest.approx(0.1, abs=1e-6)
    assert down["early"] == pytest.approx(1 / 1.1 - 1, abs=1e-6)
