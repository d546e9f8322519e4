"""The side-state search: the slowest way per point and output edge, and benches that tie every side pin."""

import pytest

from oxsigma import cells, decks, kit as kitmod, montecarlo


def _values(delay, transition=1e-11):
    return {"delay": delay, "transition": transition, "offset": 1e-12 * round(delay * 1e11)}


def test_the_slowest_way_is_picked_wherever_it_stands():
    slow_first = [((0, 1), 3e-11), ((1, 1), 2e-11), ((2, 1), 1e-11)]
    slow_last = [((0, 1), 1e-11), ((1, 1), 2e-11), ((2, 1), 3e-11)]
    assert montecarlo.slowest(slow_first) == (0, 1)
    assert montecarlo.slowest(slow_last) == (2, 1)
    # negative delays (slow ramps) compare as numbers: -1 ps is slower than -5 ps
    assert montecarlo.slowest([((0, 2), -5e-12), ((1, 2), -1e-12)]) == (1, 2)
    assert montecarlo.slowest([((1, 2), -1e-12), ((0, 2), -5e-12)]) == (1, 2)


def test_a_way_without_a_delay_or_no_way_at_all_fails():
    with pytest.raises(montecarlo.CharacteriseError, match="no nominal value"):
        montecarlo.slowest([((0, 1), 1e-11), ((1, 1), float("nan"))])
    with pytest.raises(montecarlo.CharacteriseError, match="no sensitising way"):
        montecarlo.slowest([])


def test_a_non_unate_arc_takes_each_output_edge_from_its_slowest_input_edge(kit):
    cell = cells.from_netlist(kitmod.cell_subckt(kit, "mux2i_1"))
    select = next(a for a in cells.arcs(cell) if a.related == "S")
    benches = [decks.bench_for(cell, select, kit.full_name, k) for k in range(2)]
    ways = montecarlo.ways_of(benches)
    # state 0 (A0=0, A1=1) falls on a rising S; state 1 (A0=1, A1=0) rises on it
    assert ways == {"rise": [(0, 2), (1, 1)], "fall": [(0, 1), (1, 2)]}
    pair = (0.1, 0.01)
    knowns = [{pair: {1: _values(4e-11), 2: _values(7e-11)}}, {pair: {1: _values(6e-11), 2: _values(5e-11)}}]
    found = montecarlo.combine(ways, knowns, pair)
    assert found["rise"]["ways"]["delay"] == (0, 2) and found["rise"]["delay"] == 7e-11
    assert found["fall"]["ways"]["delay"] == (1, 2) and found["fall"]["delay"] == 5e-11
    knowns = [{pair: {1: _values(6e-11), 2: _values(5e-11)}}, {pair: {1: _values(8e-11), 2: _values(4e-11)}}]
    found = montecarlo.combine(ways, knowns, pair)
    assert found["rise"]["ways"]["delay"] == (1, 1) and found["fall"]["ways"]["delay"] == (0, 1)


def test_each_table_takes_its_own_slowest_way():
    """A way of smaller delay but larger transition gives the transition table, and the delay keeps its offset."""
    ways = {"rise": [(0, 2), (1, 1)], "fall": [(0, 1), (1, 2)]}
    pair = (0.1, 0.01)
    knowns = [{pair: {1: _values(4e-11, 9e-11), 2: _values(7e-11, 2e-11)}},
              {pair: {1: _values(6e-11, 3e-11), 2: _values(5e-11, 1e-11)}}]
    found = montecarlo.combine(ways, knowns, pair)
    assert found["rise"] == {"delay": 7e-11, "offset": 7e-12, "transition": 3e-11,
                             "ways": {"delay": (0, 2), "transition": (1, 1)}}
    assert found["fall"] == {"delay": 5e-11, "offset": 5e-12, "transition": 9e-11,
                             "ways": {"delay": (1, 2), "transition": (0, 1)}}


def test_a_deck_with_a_side_pin_left_open_is_refused(kit):
    cell = cells.from_netlist(kitmod.cell_subckt(kit, "a21oi_2"))
    arc = next(a for a in cells.arcs(cell) if a.related == "B1")
    bench = decks.bench_for(cell, arc, kit.full_name, 1)
    assert "x0 in 0 vpwr" not in decks.instances(bench, 1)
    assert decks.instances(bench, 1).startswith("x0 0 vpwr in")
    # A2 dropped from the side state: the pin would be left open
    open_pin = decks.Bench(bench.cell, bench.ports, bench.related, bench.output, (("A1", 0),), bench.edges,
                           bench.devices, bench.inputs)
    with pytest.raises(decks.DeckError, match="input A2 is neither the switching pin nor tied"):
        decks.instances(open_pin, 1)


def test_the_largest_input_charge_is_taken_on_each_edge():
    # a rising input draws charge out of the source (negative), a falling one gives it back
    charges = [{1: -4e-15, 2: 3e-15}, {1: -3e-15, 2: 5e-15}]
    assert montecarlo.largest_charge(charges) == {1: -4e-15, 2: 5e-15}
    assert montecarlo.largest_charge(charges[::-1]) == {1: -4e-15, 2: 5e-15}


def test_a_way_that_runs_in_several_groups_keeps_every_point(kit, corner):
    """At one point both output edges take state 0; at another only the rise does, and the fall takes state 1.

    State 0's rising input then runs in two groups, and its samples must hold both points."""
    from oxsigma import libread

    cell = cells.from_netlist(kitmod.cell_subckt(kit, "mux2i_1"))
    select = next(a for a in cells.arcs(cell) if a.related == "S")
    benches = [decks.bench_for(cell, select, kit.full_name, k) for k in range(2)]
    engine = montecarlo.Characteriser(kit, corner, None, libread.read_header(kit.liberty("tt_025C_1v80")), samples=2)
    calls = []

    def fake(bench, points, nominal, netlist, loads, numbers=(1, 2), share=None, **_):
        calls.append((bench.vector, tuple(p.index for p in points), numbers))
        samples = {p.index: {n: {0: {"delay": 1e-11 * (p.index + 1), "transition": 1e-11, "offset": 0.0}}
                             for n in numbers} for p in points}
        return samples, {p.index: 0 for p in points}, {0: {"x": 1.0}}

    engine.montecarlo = fake
    points = [decks.Point(k, 0.1, 0.01, 25.0, 1.8) for k in range(2)]
    # state 0 falls on a rising S and rises on a falling one
    rise = {(0, 0): (0, 2), (0, 1): (0, 2)}
    fall = {(0, 0): (0, 1), (0, 1): (1, 2)}
    choice = {("rise", "delay"): rise, ("rise", "transition"): rise, ("fall", "delay"): fall,
              ("fall", "transition"): fall}
    runs, _ = engine._runs(benches, choice, points, [{}, {}], "", [(0, 0), (0, 1)], 2)
    assert sorted(runs[(0, 2)][0]) == [0, 1]
    assert sorted(runs[(0, 1)][0]) == [0]
    assert sorted(runs[(1, 2)][0]) == [1]
    assert runs[(0, 2)][0][1][2][0]["delay"] == 2e-11
    assert len(calls) == 3
