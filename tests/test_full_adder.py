"""fa_1: two outputs, sub-decks of at most MAX_DEVICES devices, and arcs of one pin that share their runs."""

import re

import pytest

from oxsigma import cells, decks, jobs, libread, montecarlo, ngspice


@pytest.fixture(scope="module")
def adder(kit, corner):
    return montecarlo.describe(kit, corner, "fa_1")


@pytest.fixture(scope="module")
def thresholds(kit):
    return decks.Thresholds.from_header(libread.read_header(kit.liberty("tt_025C_1v80")))


def nominal_of(point, numbers=(1, 2)):
    return {point.index: {n: {"delay": 1e-10, "transition": 5e-11, "offset": 1e-11} for n in numbers}}


class Recorder:
    """A runner that keeps the jobs it is given, in batches, and answers with values of no use."""

    def __init__(self):
        self.batches = []
        self.subsets = type("S", (), {"get": staticmethod(lambda section, devices, directed=False: ("models.sp", "digest"))})()

    def run(self, jobs_):
        self.batches.append(jobs_)
        return [{"label": job.label, "values": {m.name: 1e-9 for m in job.measures}, "failed": [], "probes": {},
                 "seconds": 0.0} for job in jobs_]


def test_fa_1_arcs_senses_and_functions(adder):
    cell, _, _, functions = adder
    found = {a.key: a.sense for a in cells.arcs(cell)}
    assert found == {"A->COUT": "positive_unate", "B->COUT": "positive_unate", "CIN->COUT": "positive_unate",
                     "A->SUM": "non_unate", "B->SUM": "non_unate", "CIN->SUM": "non_unate"}
    assert cells.evaluate_function(functions["SUM"], {"A": 1, "B": 1, "CIN": 0}) == 0
    assert cells.evaluate_function(functions["COUT"], {"A": 1, "B": 0, "CIN": 1}) == 1


def test_every_rendered_fa_1_deck_is_within_the_device_cap_and_its_sub_decks_differ_in_seed(kit, corner, adder,
                                                                                            thresholds):
    cell, netlist, grids, _ = adder
    recorder = Recorder()
    engine = montecarlo.Characteriser(kit, corner, recorder, libread.read_header(kit.liberty("tt_025C_1v80")))
    counts = montecarlo.subdeck_counts(montecarlo.SAMPLES, len(cell.devices))
    assert counts == [71, 71, 58]
    for arc in cells.arcs(cell):
        grid = grids[montecarlo.grid_key(arc)]
        for k in range(len(arc.states)):
            bench = decks.bench_for(cell, arc, kit.full_name, k, grids)
            if arc.output == "COUT":
                # the COUT states switch SUM too, which the shared runs watch in the same decks
                sum_arc = next(a for a in cells.arcs(cell) if a.key == f"{arc.related}->SUM")
                other = next(s for s in sum_arc.states if s.side == arc.states[k].side)
                bench = bench.with_others([("SUM", tuple(sorted(other.edges.items())))])
            points = [decks.Point(i * 7 + j, s, l, 25.0, 1.8) for i, s in enumerate(grid.slews)
                      for j, l in enumerate(grid.loads)]
            before = len(recorder.batches)
            outputs = [output for output, _ in bench.watched]
            engine.watched(bench, points, {o: {p.index: nominal_of(p)[p.index] for p in points} for o in outputs},
                           netlist, sorted(grid.loads))
            # the first batch holds every sub-deck, each with every point; later ones run samples again
            made = recorder.batches[before]
            assert len(made) == len(counts)
            seeds = set()
            for job in made:
                assert decks.count_devices(job.deck, netlist) <= decks.MAX_DEVICES
                assert job.devices <= decks.MAX_DEVICES
                seeds.add(int(re.search(r"^\.option seed=(\d+)$", job.deck, re.M).group(1)))
            assert seeds == {montecarlo.BASE_SEED + k for k in range(len(counts))}


def _subdeck_probes(kit, cell, netlist, grids, folder, vdd, thresholds):
    """The threshold shifts that the second sub-deck (seed 12, 71 instances) of CIN->COUT prints at a supply."""
    arc = next(a for a in cells.arcs(cell) if a.key == "CIN->COUT")
    bench = decks.bench_for(cell, arc, kit.full_name, 0, grids)
    point = decks.Point(0, 0.01, 0.0005, 25.0, vdd)
    edges = decks.planned(point, thresholds, {1: 2e-11}, {1: 2e-11}, 2)
    runner = jobs.Runner(folder, kit.models, workers=1, progress=None)
    path, _ = runner.subsets.get("tt_mm", sorted({d.model for d in cell.devices}))
    deck = decks.render_montecarlo(bench, [point], {0: edges}, thresholds, decks.MODELS, "tt_mm", "cell.sp",
                                   montecarlo.BASE_SEED + 1, 71)
    run = folder / "run"
    run.mkdir(parents=True)
    (run / "cell.sp").write_text(netlist)
    (run / "models.sp").write_text(path.read_text())
    return ngspice.run(deck, run).probes


def test_a_sub_deck_at_two_supplies_draws_the_same_threshold_shifts(kit, adder, thresholds, tmp_path, needs_ngspice):
    cell, netlist, grids, _ = adder
    high = _subdeck_probes(kit, cell, netlist, grids, tmp_path / "high", 1.8, thresholds)
    low = _subdeck_probes(kit, cell, netlist, grids, tmp_path / "low", 1.2, thresholds)
    assert len(high) == 71 * len(cell.devices)
    # every device draws its own shift (printed to 7 digits, two of 1988 may print alike)
    assert len(set(high.values())) > 0.99 * len(high)
    assert low == high


def test_the_arcs_of_one_pin_share_their_runs(kit, corner, adder):
    """CIN->COUT and CIN->SUM: the two states that switch both outputs run once, watching both."""
    cell, netlist, grids, _ = adder
    engine = montecarlo.Characteriser(kit, corner, None, libread.read_header(kit.liberty("tt_025C_1v80")), samples=2)
    calls = []

    def fake(bench, points, nominals, netlist, loads, samples=None, seed=None, numbers=(1, 2), share=None):
        calls.append((bench.vector, tuple(o for o, _ in bench.watched), tuple(p.index for p in points), numbers))
        found = {o: {p.index: {n: {0: {"delay": 1e-11, "transition": 1e-11, "offset": 0.0}} for n in numbers}
                     for p in points} for o in nominals}
        return found, {p.index: 0 for p in points}, {0: {"x": 1.0}}

    engine.watched = fake
    engine.montecarlo = lambda bench, points, nominal, *a, **k: (
        lambda found: (found[0][bench.output], found[1], found[2]))(fake(bench, points, {bench.output: nominal},
                                                                         *a, **k))
    plans = []
    for key in ("CIN->COUT", "CIN->SUM"):
        arc = next(a for a in cells.arcs(cell) if a.key == key)
        benches = [decks.bench_for(cell, arc, kit.full_name, k, grids) for k in range(len(arc.states))]
        points = [decks.Point(0, 0.01, grids[(arc.related, arc.output)].loads[0], 25.0, 1.8)]
        # every table at the point takes the last state's rising input
        choice = {table: {(0, 0): (len(benches) - 1, 1)} for table in montecarlo.TABLES}
        plans.append(montecarlo.Plan(arc, benches, None, None, [], [], [], [0.01], [points[0].load], points,
                                     [{0: {}} for _ in benches], choice))
    found, _, ids = engine._shared(plans, netlist, [(0, 0)], 1, decks.STEP_SHARE_MONTECARLO)
    # COUT's last state is A=1 B=0, which SUM has too; SUM's last state, A=1 B=1, switches SUM only
    assert calls == [("CIN_A1_B0", ("COUT", "SUM"), (0,), (1,)), ("CIN_A1_B1", ("SUM",), (0,), (1,))]
    assert ids == [[0, 1], [2, 0, 1, 3]]
    assert set(found) == {(1, 1, 0), (1, 1, 1), (3, 1, 1)}


def test_an_other_output_carries_the_load_at_the_same_place_of_its_own_index(kit, adder):
    cell, _, grids, _ = adder
    arc = next(a for a in cells.arcs(cell) if a.key == "CIN->COUT")
    cout = decks.bench_for(cell, arc, kit.full_name, 0, grids)
    own, other = grids[("CIN", "COUT")].loads, grids[("CIN", "SUM")].loads
    assert own != other
    assert cout.load_of("COUT", own[2]) == own[2]
    assert cout.load_of("SUM", own[3]) == pytest.approx(other[3])
    # a third of the way into the fourth interval, and into the last one
    for k in (3, 5):
        load = own[k] + (own[k + 1] - own[k]) / 3
        assert cout.load_of("SUM", load) == pytest.approx(other[k] + (other[k + 1] - other[k]) / 3)
    assert cout.load_of("SUM", own[-1]) == pytest.approx(other[-1])
    for outside in (own[0] * 0.99, own[-1] * 1.01):
        with pytest.raises(decks.DeckError, match="outside COUT's index"):
            cout.load_of("SUM", outside)
    # the deck of a COUT bench loads SUM that way
    text = decks.instances(cout, 1, own[3])
    assert f"c0_sum y0_sum 0 {other[3] * 1e-12:.6e}" in text and f"c0 y0 0 {own[3] * 1e-12:.6e}" in text
