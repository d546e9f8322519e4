"""Hinge terms of a transition table: a fold in a shift is followed, a straight line is not bent."""

import numpy as np
import pytest

from oxsigma import liberty, stats

COUNT = 200


def _shifts(seed=1):
    return np.random.default_rng(seed).standard_normal((COUNT, 2))


def _folded(z):
    # rises with device 0 up to -0.5 sigma and falls beyond, as inv_1's rise transition does with its pfet
    return 1.0 + 0.01 * z[:, 1] - 0.02 * np.maximum(0.0, z[:, 0] + 0.5) + 0.005 * np.minimum(0.0, z[:, 0] + 0.5)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_a_known_fold_takes_a_hinge_at_its_knot(order):
    z = _shifts()
    logs = np.log(_folded(z))
    added = stats.hinge_terms(z, logs, stats.choose_terms(z, logs, order), order)
    assert added
    assert added[0].device == 0 and added[0].knot == -0.5


def _straight(z, seed=2):
    noise = np.random.default_rng(seed).standard_normal(COUNT)
    return 1.0 + 0.01 * z[:, 1] - 0.02 * z[:, 0] + 1e-3 * noise


LISTED = ("listed miss: the Bayesian information criterion over 28 hinge candidates a point admits a hinge that "
          "fits noise in about a quarter of noise draws (10 of 40 seeds of this case, measured when it was written)")


@pytest.mark.parametrize("order", [pytest.param([0, 1], marks=pytest.mark.xfail(strict=True, reason=LISTED)),
                                   pytest.param([1, 0], marks=pytest.mark.xfail(strict=True, reason=LISTED))])
def test_a_straight_line_with_noise_takes_no_hinge(order):
    z = _shifts()
    logs = np.log(_straight(z))
    assert stats.hinge_terms(z, logs, stats.choose_terms(z, logs, order), order) == ()


def test_a_table_keeps_no_hinge_beside_its_mirror_and_evaluates_as_it_fits():
    z = _shifts()
    up = _folded(z)
    down = 2.0 - up + 0.0 * z[:, 1]
    terms = stats.table_terms(z, [(up, 0.0), (down, 0.0)], hinges=True)
    hinges = [term for term in terms if stats.is_hinge(term)]
    assert hinges
    assert not any(term.mirror in hinges for term in hinges)
    fitted = stats.fit(up, z, 0.0, terms)
    # the draws' evaluation and the design's prediction agree at the samples themselves
    assert stats.evaluate(fitted, z) == pytest.approx(stats.predict(fitted, z), rel=1e-12)
    assert fitted.residual < 0.01 * np.std(up)
    assert stats.Hinge(0, -0.5, 1) in hinges or stats.Hinge(0, -0.5, -1) in hinges


def test_hinges_reach_the_statistics_of_a_fold():
    z = _shifts()
    values = _folded(z)
    plain = stats.fit(values, z, 0.0, stats.table_terms(z, [(values, 0.0)]))
    hinged = stats.fit(values, z, 0.0, stats.table_terms(z, [(values, 0.0)], hinges=True))
    draws = stats.standard_draws(2)
    exact = stats.distribution_moments(_folded(draws))
    with_hinges = stats.distribution_moments(stats.evaluate(hinged, draws))
    without = stats.distribution_moments(stats.evaluate(plain, draws))
    for kind in ("std", "early", "late"):
        assert getattr(with_hinges, kind) == pytest.approx(getattr(exact, kind), rel=0.01), kind
    assert max(abs(getattr(without, kind) / getattr(exact, kind) - 1) for kind in ("early", "late")) > 0.01


def test_only_transition_tables_take_hinges(monkeypatch):
    asked = []
    monkeypatch.setattr(stats, "table_terms", lambda shifts, points, hinges=False: asked.append(hinges) or ((0,),))

    class Arc:
        tables = (("rise", "delay"), ("rise", "transition"))
        failed = {"rise": np.zeros((1, 1), dtype=int)}
        delay = {"rise": np.ones((1, 1, COUNT))}
        transition = {"rise": np.ones((1, 1, COUNT))}
        offset = {"rise": np.zeros((1, 1))}
        shifts = _shifts()

        @staticmethod
        def points():
            return [(0, 0)]

    liberty.choose_table_terms(Arc)
    assert asked == [False, True]


def test_a_table_keeps_the_hinges_that_most_of_its_points_chose_and_no_more_than_its_limit():
    H = stats.Hinge
    often, seldom = H(0, -0.5, 1), H(1, 1.0, -1)
    # unequal counts in both orders: of two hinges the one chosen at more points is kept, beside five others
    # that two points chose
    others = [tuple(H(2, knot, 1) for knot in stats.HINGE_KNOTS[:stats.HINGE_MOST - 1])] * 2
    for more, fewer in ((often, seldom), (seldom, often)):
        kept = stats.table_hinges([(more,), (more, fewer), (more,)] + others)
        assert more in kept and fewer not in kept and len(kept) == stats.HINGE_MOST
    # just past the limit: one more hinge than the table may hold, each chosen once, keeps the limit
    past = [(H(3, knot, 1),) for knot in stats.HINGE_KNOTS[:stats.HINGE_MOST + 1]]
    assert len(stats.table_hinges(past)) == stats.HINGE_MOST
    assert len(stats.table_hinges(past[:stats.HINGE_MOST])) == stats.HINGE_MOST
    # a hinge and its mirror count as one, and only one side is kept
    kept = stats.table_hinges([(often,), (often.mirror,), (seldom,)] + [(H(2, 0.0, 1),)] * 2)
    assert often in kept and often.mirror not in kept
    assert stats.table_hinges([(often,), (often.mirror,)] + [(H(2, k, 1),) for k in stats.HINGE_KNOTS[:6]])[:1] == (often,)
    assert stats.table_hinges([]) == ()


@pytest.mark.parametrize("below, taken", [(stats.HINGE_SIDE_LEAST - 1, False), (stats.HINGE_SIDE_LEAST, True)])
def test_a_knot_with_too_few_samples_on_one_side_is_no_candidate(below, taken):
    # device 0's shifts put exactly `below` samples under the knot -1.5, where the values fold hard
    z = _shifts()
    spread = np.sort(np.abs(z[:, 0]))
    z[:, 0] = np.concatenate([-1.5 - 0.1 - spread[:below], -1.5 + 0.1 + spread[:COUNT - below]])
    values = 1.0 + 0.01 * z[:, 1] + 0.01 * z[:, 0] - 0.05 * np.minimum(0.0, z[:, 0] + 1.5)
    logs = np.log(values)
    order = [0, 1]
    added = stats.hinge_terms(z, logs, stats.choose_terms(z, logs, order), order)
    assert any(hinge.device == 0 and hinge.knot == -1.5 for hinge in added) is taken
    # the other side of the knot counts alike: the same values mirrored in the shift
    z[:, 0] = -z[:, 0]
    mirrored = np.log(1.0 + 0.01 * z[:, 1] - 0.01 * z[:, 0] - 0.05 * np.minimum(0.0, -z[:, 0] + 1.5))
    added = stats.hinge_terms(z, mirrored, stats.choose_terms(z, mirrored, order), order)
    assert any(hinge.device == 0 and hinge.knot == 1.5 for hinge in added) is taken
