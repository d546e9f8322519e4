import pytest

from oxsigma import tables

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
# every corner of every cell differs: a bilinear function plus a product term
VALUES = [[1.0 + 2 * s + 30 * l + 70 * s * l for l in LOADS] for s in SLEWS]


def exact(s, l):
    return 1.0 + 2 * s + 30 * l + 70 * s * l


@pytest.mark.parametrize("slew, load", [(0.05, 0.004), (0.5, 0.004), (0.05, 0.05), (0.7, 0.08), (0.1, 0.05),
                                        (0.05, 0.01)])
def test_off_the_grid_in_both_axes_and_in_the_last_interval(slew, load):
    assert tables.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(exact(slew, load))


def test_on_the_grid_and_at_the_last_corner():
    for i, s in enumerate(SLEWS):
        for j, l in enumerate(LOADS):
            assert tables.bilinear(SLEWS, LOADS, VALUES, s, l) == pytest.approx(VALUES[i][j])


def test_a_curved_table_misses_between_points():
    curved = [[s * s + l for l in LOADS] for s in SLEWS]
    # the chord of s^2 between 0.1 and 1.0 lies above the curve at 0.55
    assert tables.bilinear(SLEWS, LOADS, curved, 0.55, 0.01) > 0.55 ** 2 + 0.01


def test_the_two_axes_are_not_exchanged():
    table = [[10 * i + j for j in range(3)] for i in range(3)]
    assert tables.bilinear(SLEWS, LOADS, table, 1.0, 0.001) == pytest.approx(20)
    assert tables.bilinear(SLEWS, LOADS, table, 0.01, 0.1) == pytest.approx(2)


@pytest.mark.parametrize("slews, loads, values", [([0.1], LOADS, [VALUES[0]]), ([0.1, 0.01, 1.0], LOADS, VALUES),
                                                   (SLEWS, LOADS, VALUES[:2])])
def test_a_garbled_table_fails(slews, loads, values):
    with pytest.raises(tables.TableError):
        tables.bilinear(slews, loads, values, 0.05, 0.005)


def scores_for(probes, high=None, value=0.5):
    found = {pair: value for pair in probes}
    for pair, score in (high or {}).items():
        found[pair] = score
    return found


def test_a_missed_middle_splits_its_interval():
    from oxsigma import montecarlo

    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0]
    probes = montecarlo.between_probes(slews, loads)
    assert len(probes) == 2 * 2 + 3 * 1 + 2 * 1
    assert montecarlo.choose_splits(slews, loads, probes, scores_for(probes)) == ([], [])
    assert montecarlo.choose_splits(slews, loads, probes, scores_for(probes, {(3.0, 20.0): 1.01})) == ([1], [])
    assert montecarlo.choose_splits(slews, loads, probes, scores_for(probes, {(3.0, 20.0): 1.0})) == ([], [])
    assert montecarlo.choose_splits(slews, loads, probes, scores_for(probes, {(4.0, 15.0): 1.2})) == ([], [0])


def test_a_missed_centre_splits_the_axis_whose_edges_miss_more_in_either_order():
    from oxsigma import montecarlo

    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0]
    probes = montecarlo.between_probes(slews, loads)
    centre = (1.5, 15.0)
    slew_edge, load_edge = (1.5, 10.0), (1.0, 15.0)
    more_slew = scores_for(probes, {centre: 1.5, slew_edge: 0.9, load_edge: 0.4})
    assert montecarlo.choose_splits(slews, loads, probes, more_slew) == ([0], [])
    more_load = scores_for(probes, {centre: 1.5, slew_edge: 0.4, load_edge: 0.9})
    assert montecarlo.choose_splits(slews, loads, probes, more_load) == ([], [0])
    even = scores_for(probes, {centre: 1.5, slew_edge: 0.7, load_edge: 0.7})
    assert montecarlo.choose_splits(slews, loads, probes, even) == ([0], [0])
