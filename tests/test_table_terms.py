"""Terms chosen once per table (design review DR28): every point, centre and added index point of a table is
fitted with one set, the devices ranked once for the table."""

import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from oxsigma import between
from oxsigma import liberty
from oxsigma import montecarlo
from oxsigma import stats

STRENGTHS = (0.02, 0.004, 0.01, 0.015, 0.001, 0.008, 0.012, 0.006)


def shifts(count=200, devices=8, seed=3):
    return np.random.default_rng(seed).standard_normal((count, devices))


def linear(z, strengths=STRENGTHS):
    return sum(c * z[:, k] for k, c in enumerate(strengths))


def times(logs):
    """Samples (ns) whose ln is `logs`: the table's points are fitted on ln(t + offset) with offset 0."""
    return np.exp(np.log(0.05) + logs)


def test_a_table_whose_points_keep_different_terms_fits_every_point_with_one_set():
    z = shifts()
    plain = linear(z)
    strongest = int(np.argmax(STRENGTHS))
    # one point is linear, the other bends in the strongest device: alone they keep different terms
    bent = plain + 0.002 * z[:, strongest] ** 2
    assert stats.choose_terms(z, plain) == stats.linear_terms(8)
    assert stats.choose_terms(z, bent) != stats.linear_terms(8)
    terms = stats.table_terms(z, [(times(plain), 0.0), (times(bent), 0.0)])
    assert set(stats.choose_terms(z, bent)) <= set(terms)
    for samples in (plain, bent):
        assert stats.point_stats(times(samples), z, 0.05, 0.0, terms=terms).fit.terms == terms


def arc_of(z, points):
    """A one-edge arc of a 1 x 2 index whose rise delay samples are `points` and whose other tables copy them."""
    arc = montecarlo.ArcData("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", {}, [0.01], [0.001, 0.01])
    arc.shifts = z
    arc.devices = [f"x{k}" for k in range(z.shape[1])]
    for edge in ("rise", "fall"):
        samples = np.stack([times(p) for p in points])[None, ...]
        arc.delay[edge] = samples.copy()
        arc.transition[edge] = samples.copy()
        arc.nominal_delay[edge] = np.full((1, 2), 0.05)
        arc.nominal_transition[edge] = np.full((1, 2), 0.05)
        arc.offset[edge] = np.zeros((1, 2))
        arc.failed[edge] = np.zeros((1, 2), dtype=int)
    arc.choice = {table: {(0, 0): (0, 1), (0, 1): (0, 1)} for table in arc.tables}
    return arc


def test_every_grid_point_and_every_centre_of_a_table_share_its_terms():
    z = shifts()
    plain = linear(z)
    bent = plain + 0.002 * z[:, int(np.argmax(STRENGTHS))] ** 2
    arc = arc_of(z, [plain, bent])
    statistics = liberty.arc_statistics(arc)
    for table, points in statistics.items():
        assert {point.fit.terms for point in points.values()} == {arc.terms[table]}
    # a centre between the two points, run by the checker of the arc: its place is fitted with the table's terms
    checker = between.Checker(SimpleNamespace(samples=200), SimpleNamespace(benches=[None]), arc, None, None,
                              "inv_1 A->Y")
    pair = (0.01, between.centre(0.001, 0.01))
    centre = {k: {"delay": float(t) * 1e-9, "transition": float(t) * 1e-9} for k, t in enumerate(times(plain))}
    checker.samples = lambda wanted, share=None: {key: (centre, 0) for key in wanted}
    checker.nominals = [{pair: {1: {"delay": 0.05e-9, "transition": 0.05e-9, "offset": 0.0}}}]
    wanted = [(pair, (0, 1), table) for table in arc.tables]
    for (_, _, table), place in checker.places(wanted, 0.1).items():
        assert place.statistics(z).fit.terms == arc.terms[table]
    # alone, the centre's samples would keep the linear terms only
    assert stats.choose_terms(z, np.log(times(plain))) == stats.linear_terms(8)


def test_devices_that_rank_differently_at_two_points_are_ranked_once_for_the_table_in_both_orders():
    z = shifts()
    # the second point's strengths are a permutation of the first's, so the two rank the devices differently; the
    # averages of the sizes of devices 0 to 7 are 0.012, 0.012, 0.0125, 0.0105, 0.0065, 0.0045, 0.011 and 0.007,
    # all different but those of devices 0 and 1, whose order the fitted coefficients' last digits decide
    other = (0.004, 0.02, 0.015, 0.006, 0.012, 0.001, 0.01, 0.008)
    first, second = linear(z, STRENGTHS), linear(z, other)
    assert stats.rank_devices(z, [first]) != stats.rank_devices(z, [second])
    together = stats.rank_devices(z, [first, second])
    assert together == stats.rank_devices(z, [second, first])
    # the ranking is by the size of the linear coefficient averaged over the points, hand computed
    assert together[0] == 2 and set(together[1:3]) == {0, 1} and together[3:] == [6, 3, 7, 4, 5]
    # a quadratic of device 0 at the first point takes the table's quadratic stage, over the table's six devices
    bent = first + 0.003 * z[:, 2] ** 2
    one = stats.table_terms(z, [(times(bent), 0.0), (times(second), 0.0)])
    assert one == stats.table_terms(z, [(times(second), 0.0), (times(bent), 0.0)])
    six = sorted(together[:stats.TERM_DEVICES[2]])
    assert {term for term in one if len(term) == 2} == set(itertools.combinations_with_replacement(six, 2))


def test_a_sign_change_of_one_device_does_not_hide_it_from_the_ranking():
    # a transition's sensitivity to a device can change sign across a table: the sizes are averaged
    z = shifts()
    up = linear(z) + 0.05 * z[:, 4]
    down = linear(z) - 0.05 * z[:, 4]
    assert stats.rank_devices(z, [up, down])[0] == 4


def full_bend(z, order, scale):
    """ln t that needs every stage of the rule for devices ranked in `order`."""
    top6, top4 = order[:6], order[:4]
    logs = sum(10 * c * z[:, order[k]] for k, c in enumerate(sorted(STRENGTHS, reverse=True)))
    logs = logs + scale * sum(z[:, a] * z[:, b] for a, b in itertools.combinations_with_replacement(sorted(top6), 2))
    logs = logs + 5 * scale * sum(z[:, d] ** 2 for d in order[6:])
    logs = logs + scale * sum(z[:, a] * z[:, b] * z[:, c] for a, b, c in
                              itertools.combinations_with_replacement(sorted(top4), 3))
    return logs


def test_the_table_set_is_never_more_than_the_full_rule_and_never_cut():
    z = shifts()
    order = list(range(8))
    points = [full_bend(z, order, scale) for scale in (0.001, 0.002, 0.0)]
    terms = stats.table_terms(z, [(times(p), 0.0) for p in points])
    assert len(terms) == stats.full_rule_size(8) == 8 + 21 + 2 + 20
    ranked = stats.rank_devices(z, points)
    for logs in points:
        assert set(stats.choose_terms(z, logs, ranked)) <= set(terms)


def test_the_full_rule_of_ebufn_8s_devices_names_111_terms_and_a_table_keeps_them_all():
    # design review DR28, case 1: no cap below the 111 terms that the per-point rule fitted for 38 devices
    assert stats.full_rule_size(38) == 111
    z = shifts(devices=38, seed=5)
    strengths = [0.02 / (1 + k) for k in range(38)]
    base = sum(c * z[:, k] for k, c in enumerate(strengths))
    order = list(range(38))
    logs = base + 0.003 * sum(z[:, a] * z[:, b] for a, b in itertools.combinations_with_replacement(order[:6], 2))
    logs = logs + 0.003 * sum(z[:, d] ** 2 for d in order[6:])
    logs = logs + 0.003 * sum(z[:, a] * z[:, b] * z[:, c] for a, b, c in
                              itertools.combinations_with_replacement(order[:4], 3))
    terms = stats.table_terms(z, [(times(logs), 0.0), (times(base), 0.0)])
    assert len(terms) == 111
    assert stats.point_stats(times(base), z, 0.05, 0.0, terms=terms).fit.terms == terms


def test_terms_per_table_follow_a_smooth_table_where_terms_per_point_jump():
    # design review DR28: a curvature that grows smoothly along a table crosses the F-test's level at one point;
    # chosen per point, the terms change there and the statistics jump, chosen per table they do not
    z = shifts()
    strongest = int(np.argmax(STRENGTHS))
    noise = np.random.default_rng(1).normal(0.0, 0.002, 200)
    points = [linear(z) + a * z[:, strongest] ** 2 + noise for a in np.linspace(0.0, 0.004, 9)]
    # alone, the first two points keep the linear terms and the others the quadratic stage
    assert [len(stats.choose_terms(z, p)) for p in points] == [8, 8] + [29] * 7
    terms = stats.table_terms(z, [(times(p), 0.0) for p in points])
    per_point = [stats.point_stats(times(p), z, 0.05).fitted.late for p in points]
    per_table = [stats.point_stats(times(p), z, 0.05, terms=terms).fitted.late for p in points]
    # second differences: the table's estimator bends as little as its samples, the per-point one jumps
    bend = lambda values: np.max(np.abs(np.diff(values, 2))) / np.mean(values)
    assert bend(per_table) < bend(per_point) / 3
    assert len(terms) == 29


def test_a_table_with_no_point_has_no_terms_and_a_garbled_point_fails():
    z = shifts()
    with pytest.raises(stats.StatsError):
        stats.table_terms(z, [])
    broken = times(linear(z))
    broken[3] = np.nan
    with pytest.raises(stats.StatsError):
        stats.table_terms(z, [(broken, 0.0)])
    with pytest.raises(stats.StatsError):
        stats.choose_terms(z, linear(z), order=[0, 1, 2])


def test_a_point_of_a_table_whose_terms_were_not_chosen_fails():
    z = shifts()
    arc = arc_of(z, [linear(z), linear(z)])
    with pytest.raises(stats.StatsError):
        liberty.point_stats(arc, "rise", "delay", 0, 0)
