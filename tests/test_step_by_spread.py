"""The step of a table set by its measured spread: tail samples rerun at a quarter step decide a rerun."""

from types import SimpleNamespace

import numpy as np
import pytest

from oxsigma import decks, montecarlo, stats

TABLE = ("rise", "transition")


def _arc(spreads):
    """An arc with one table whose points have the given fitted std over nominal (nominal 10 ns)."""
    arc = montecarlo.ArcData("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", {}, [0.01, 0.02], [0.001])
    arc.statistics = {TABLE: {(i, 0): None if spread is None else
                              SimpleNamespace(nominal=10.0, fitted=SimpleNamespace(std=10.0 * spread))
                              for i, spread in enumerate(spreads)}}
    return arc


class Scripted(montecarlo.Characteriser):
    """A characteriser whose tail moves are given per place, round by round, and whose reruns only count."""

    def __init__(self, moves, settled=None):
        self.moves = {place: list(found) for place, found in moves.items()}
        self.refined = []
        self.settled = settled

    def tail_move(self, plans, member, arc_data, table, place, share, netlist):
        return self.moves[place].pop(0), 2 * montecarlo.TAIL_SAMPLES, 0.0

    def refine_table(self, plans, member, arc_data, unread, table, places, columns, probes, netlist):
        arc_data.table_share[table] = montecarlo.next_share(arc_data, table)
        self.refined.append(arc_data.table_share[table])

    @staticmethod
    def restatistics(arc_data):
        pass


def _check(arc, moves, settled=None):
    engine = Scripted(moves, settled)
    plan = SimpleNamespace(tables=(TABLE,))
    engine.step_check([plan], [(arc, 0)], {}, "", 1, [(0, 0), (1, 0)])
    return engine, arc.step_checks[TABLE]


def test_a_tail_move_just_past_a_tenth_reruns_the_table():
    engine, record = _check(_arc([0.02, 0.01]), {(1, 0): [0.1001, 0.05], (0, 0): [0.02, 0.03]})
    assert engine.refined == [decks.STEP_SHARE_MONTECARLO * montecarlo.FINER_STEP]
    assert record["outcome"] == "refined" and record["place"] == [1, 0]
    assert [r["share"] for r in record["rounds"]] == [10, 40]
    assert record["rounds"][0]["at"] == [1, 0] and record["rounds"][0]["points"] == 2


def test_a_tail_move_just_inside_a_tenth_does_not():
    engine, record = _check(_arc([0.02, 0.01]), {(1, 0): [0.0999], (0, 0): [0.0999]})
    assert engine.refined == [] and record["outcome"] == "passed"


@pytest.mark.parametrize("spreads", [[0.02, 0.01], [0.01, 0.02]])
def test_a_move_away_from_the_point_of_least_spread_reruns_the_table(spreads):
    # inv_1's rise transition moved at [2, 0] and not at its point of least spread, [3, 1]
    least = (0, 0) if spreads[0] < spreads[1] else (1, 0)
    other = (1, 0) if least == (0, 0) else (0, 0)
    engine, record = _check(_arc(spreads), {least: [0.06, 0.01], other: [0.45, 0.02]})
    assert engine.refined == [40]
    assert record["rounds"][0]["at"] == list(other) and record["rounds"][0]["move"] == 0.45


def test_a_table_that_still_moves_after_two_refinements_fails():
    engine, record = _check(_arc([0.01]), {(0, 0): [0.5, 0.4, 0.3]})
    assert engine.refined == [40, 160]
    assert record["outcome"] == "failed" and "after 2 refinements" in record["reason"]


def test_a_third_refinement_is_refused_by_count():
    arc = _arc([0.01])
    arc.table_share[TABLE] = decks.STEP_SHARE_MONTECARLO * montecarlo.FINER_STEP ** 2
    with pytest.raises(montecarlo.CharacteriseError, match="refined 2 times already"):
        montecarlo.next_share(arc, TABLE)
    arc.table_share[TABLE] = decks.STEP_SHARE_MONTECARLO * montecarlo.FINER_STEP
    assert montecarlo.next_share(arc, TABLE) == 160


def test_a_spread_at_three_percent_is_not_checked_and_just_below_it_is():
    _, record = _check(_arc([0.03, 0.05]), {})
    assert record["outcome"] == "not checked" and record["spread"] == pytest.approx(0.03)
    _, record = _check(_arc([0.0299, 0.05]), {(0, 0): [0.01]})
    assert record["outcome"] == "passed" and record["checked"] == [[0, 0]]


def test_a_table_left_out_already_is_not_checked():
    engine, record = _check(_arc([0.01]), {}, settled=lambda arc, table: "a transition reference missed")
    assert engine.refined == [] and record["outcome"] == "not checked"
    assert "left out already: a transition reference missed" in record["reason"]


def test_points_are_ranked_by_spread_in_both_orders():
    assert [place for _, place in montecarlo.spreads_of(_arc([0.02, 0.01]).statistics[TABLE])] == [(1, 0), (0, 0)]
    assert [place for _, place in montecarlo.spreads_of(_arc([0.01, 0.02]).statistics[TABLE])] == [(0, 0), (1, 0)]


def test_a_table_with_no_statistics_fails_for_want_of_tail_samples():
    _, record = _check(_arc([None, None]), {})
    assert record["outcome"] == "failed" and "no tail samples" in record["reason"]


def test_too_few_measured_samples_for_the_tails_fail():
    z = np.random.default_rng(3).standard_normal((30, 2))
    values = 1.0 + 0.01 * z[:, 0]
    fitted = stats.fit(values, z, 0.0, stats.linear_terms(2))
    chosen = montecarlo.tail_samples(fitted, z, values)
    assert list(np.sort(values[chosen[:10]])) == list(np.sort(values)[:10])
    assert list(np.sort(values[chosen[10:]])) == list(np.sort(values)[-10:])
    values[:11] = np.nan
    with pytest.raises(montecarlo.CharacteriseError, match="19 measured samples"):
        montecarlo.tail_samples(fitted, z, values)


def test_the_tail_move_is_taken_against_the_mean_move_in_both_orders():
    coarse = np.zeros(4)
    # a common move of 1 is the step's shift, not a change of spread
    assert montecarlo.relative_tail_move(coarse, np.ones(4), 1.0) == pytest.approx(0.0)
    first = montecarlo.relative_tail_move(coarse, np.array([0.2, 0.0, 0.0, 0.0]), 1.0)
    last = montecarlo.relative_tail_move(coarse, np.array([0.0, 0.0, 0.0, 0.2]), 1.0)
    assert first == pytest.approx(0.15) and last == pytest.approx(0.15)


def test_a_missing_tail_value_or_std_fails():
    with pytest.raises(montecarlo.CharacteriseError, match="not a number"):
        montecarlo.relative_tail_move(np.zeros(3), np.array([0.0, np.nan, 0.0]), 1.0)
    with pytest.raises(montecarlo.CharacteriseError, match="do not pair up"):
        montecarlo.relative_tail_move(np.zeros(3), np.zeros(2), 1.0)
    with pytest.raises(montecarlo.CharacteriseError, match="cannot scale"):
        montecarlo.relative_tail_move(np.zeros(3), np.zeros(3), 0.0)


def test_tables_left_out_by_a_reference_are_settled_and_no_others():
    from oxsigma import cli

    arc = SimpleNamespace(cell="sky130_fd_sc_hd__nor2_2", key="A->Y")
    other = SimpleNamespace(cell="sky130_fd_sc_hd__inv_1", key="A->Y")
    settled = cli.settled_tables({("sky130_fd_sc_hd__nor2_2", "A->Y"): "late +12% off"},
                                 {"NOR/AOI": ["early of the rise transition undecided"]})
    assert "missed its raw reference: late +12% off" in settled(arc, ("rise", "delay"))
    assert settled(other, ("rise", "delay")) is None
    assert settled(other, ("rise", "transition")) is None
    kept = SimpleNamespace(cell="sky130_fd_sc_hd__a21oi_2", key="A1->Y")
    assert "transition reference" in settled(kept, ("fall", "transition"))
    assert settled(kept, ("fall", "delay")) is None
