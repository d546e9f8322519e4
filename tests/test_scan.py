"""The scan that places each delay table's check inside a grid cell (oxsigma.scan)."""

import math

import numpy as np
import pytest

from oxsigma import scan


def test_the_lattice_splits_an_interval_into_quarters_with_its_ends_exact():
    assert scan.lattice(0.650743, 1.5) == [0.650743, round(0.650743 + 0.849257 / 4, 8),
                                           round(0.650743 + 0.849257 / 2, 8), round(0.650743 + 3 * 0.849257 / 4, 8),
                                           1.5]
    # the issue's point, a quarter of the slew interval of inv_1's last LVF cell
    assert scan.lattice(0.650743, 1.5)[1] == pytest.approx(0.86306, abs=1e-5)


@pytest.mark.parametrize("low, high, parts", [(0.0, 1.0, 4), (2.0, 1.0, 4), (1.0, 1.0, 4), (1.0, 2.0, 1),
                                              (1.0, 1.0 + 1e-12, 4)])
def test_a_lattice_of_no_interval_or_too_few_parts_fails(low, high, parts):
    with pytest.raises(scan.ScanError):
        scan.lattice(low, high, parts)


def test_the_rows_shift_each_device_up_and_down_once():
    found = scan.rows(2)
    assert found.tolist() == [[0, 0], [1, 0], [-1, 0], [0, 1], [0, -1]]
    with pytest.raises(scan.ScanError):
        scan.rows(0)


def test_the_first_order_sigma_by_hand():
    # slopes (1.2 - 0.8) / 2 = 0.2 and (1.1 - 0.9) / 2 = 0.1, so sqrt(0.04 + 0.01)
    assert scan.first_order([1.0, 1.2, 0.8, 1.1, 0.9]) == pytest.approx(math.sqrt(0.05), rel=1e-12)
    # a swapped sign of one device's step changes nothing, a factor of 2 in one slope does
    assert scan.first_order([1.0, 0.8, 1.2, 1.1, 0.9]) == pytest.approx(math.sqrt(0.05), rel=1e-12)
    assert scan.first_order([1.0, 1.4, 0.6, 1.1, 0.9]) == pytest.approx(math.sqrt(0.17), rel=1e-12)


@pytest.mark.parametrize("values", [[1.0, 1.2], [1.0, 1.2, 0.8, 1.1], [1.0, float("nan"), 0.8], [[1.0, 1.2, 0.8]]])
def test_a_garbled_or_short_scan_fails(values):
    with pytest.raises(scan.ScanError):
        scan.first_order(values)


SLEWS = scan.lattice(0.2, 1.0)
LOADS = scan.lattice(0.01, 0.05)


def corners_differ(s, l):
    """A plane through corners that all differ: 1, 2, 3 and 4 at the corners, bilinear in between."""
    u = (s - SLEWS[0]) / (SLEWS[-1] - SLEWS[0])
    v = (l - LOADS[0]) / (LOADS[-1] - LOADS[0])
    return (1 - u) * (1 - v) * 1.0 + u * (1 - v) * 3.0 + (1 - u) * v * 2.0 + u * v * 4.0


def test_a_bilinear_truth_has_no_error_anywhere_inside_the_cell():
    sigma = {(s, l): corners_differ(s, l) for s in SLEWS for l in LOADS}
    assert abs(scan.peak(SLEWS, LOADS, sigma)[2]) < 1e-12


def test_the_peak_off_the_grid_in_both_axes_against_a_hand_calculation():
    # at u = 1/4 and v = 3/4 the bilinear value is (3/4)(1/4) 1 + (1/4)(1/4) 3 + (3/4)(3/4) 2 + (1/4)(3/4) 4
    # = (3 + 3 + 18 + 12) / 16 = 2.25; the truth there is 2.25 / 1.2, so the bilinear value is 20% high
    sigma = {(s, l): corners_differ(s, l) for s in SLEWS for l in LOADS}
    sigma[(SLEWS[1], LOADS[3])] = 2.25 / 1.2
    s, l, error = scan.peak(SLEWS, LOADS, sigma)
    assert (s, l) == (SLEWS[1], LOADS[3]) and error == pytest.approx(0.2, rel=1e-9)


def test_the_peak_on_the_last_edge_of_the_cell():
    # on the edge of the largest slew, u = 1 and v = 1/2: the bilinear value is (3 + 4) / 2 = 3.5
    sigma = {(s, l): corners_differ(s, l) for s in SLEWS for l in LOADS}
    sigma[(SLEWS[4], LOADS[2])] = 3.5 / 0.9
    s, l, error = scan.peak(SLEWS, LOADS, sigma)
    assert (s, l) == (SLEWS[4], LOADS[2]) and error == pytest.approx(0.9 - 1, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_peak_is_the_largest_error_in_size_of_two_unequal_ones_in_either_order(order):
    sigma = {(s, l): corners_differ(s, l) for s in SLEWS for l in LOADS}
    # +11% at one point, -12% at another, their places swapped by the order
    first, second = (SLEWS[1], LOADS[2]), (SLEWS[3], LOADS[1])
    small, large = (first, second)[::order]
    sigma[small] = corners_differ(*small) / 1.11
    sigma[large] = corners_differ(*large) / 0.88
    s, l, error = scan.peak(SLEWS, LOADS, sigma)
    assert (s, l) == large and error == pytest.approx(-0.12, rel=1e-9)


def test_a_missing_or_non_positive_lattice_value_fails():
    sigma = {(s, l): corners_differ(s, l) for s in SLEWS for l in LOADS}
    del sigma[(SLEWS[2], LOADS[2])]
    with pytest.raises(scan.ScanError):
        scan.peak(SLEWS, LOADS, sigma)
    sigma[(SLEWS[2], LOADS[2])] = 0.0
    with pytest.raises(scan.ScanError):
        scan.peak(SLEWS, LOADS, sigma)
    sigma[(SLEWS[2], LOADS[2])] = np.nan
    with pytest.raises(scan.ScanError):
        scan.peak(SLEWS, LOADS, sigma)


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_split_along_the_axis_that_bends_is_chosen_in_either_order(axis):
    # sigma bends along one axis only: splitting that axis takes most of the error off, the other axis none
    def bend(s, l):
        x = (s - SLEWS[0]) / (SLEWS[-1] - SLEWS[0]) if axis == "slew" else (l - LOADS[0]) / (LOADS[-1] - LOADS[0])
        return 1.0 + math.sqrt(x)
    sigma = {(s, l): bend(s, l) for s in SLEWS for l in LOADS}
    chosen, predicted = scan.split(SLEWS, LOADS, sigma, 0.5)
    other = "load" if axis == "slew" else "slew"
    assert chosen == axis and predicted[axis] < predicted[other]
    assert predicted[other] == pytest.approx(scan.worst_error(SLEWS, LOADS, sigma), rel=1e-9)


def test_a_cell_that_no_single_split_brings_within_half_the_bound_is_split_both_ways():
    # a bump of 25% at the middle of the cell sits on both middles: a split of one axis leaves it on an edge of
    # its sub-cells, 25% off, and only the split of both puts it on a corner, whose neighbours then lie off
    sigma = {(s, l): corners_differ(s, l) for s in SLEWS for l in LOADS}
    sigma[(SLEWS[2], LOADS[2])] = corners_differ(SLEWS[2], LOADS[2]) / 1.25
    chosen, predicted = scan.split(SLEWS, LOADS, sigma, 0.1)
    assert chosen == "both" and predicted["both"] < 0.2
    assert predicted["slew"] == pytest.approx(0.25) and predicted["load"] == pytest.approx(0.25)
    # just past and just inside half the bound
    assert scan.split(SLEWS, LOADS, sigma, 2 * 0.2499)[0] == "both"
    assert scan.split(SLEWS, LOADS, sigma, 2 * 0.2501)[0] == "slew"
