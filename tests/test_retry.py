"""The Monte Carlo loop with a stand-in runner: a sample that does not cross is run once more with a
window four times longer, and a point that still has a failed sample is counted and gets no value."""

import re

import pytest

from oxsigma import cells, decks, libread, montecarlo

_EDGE = re.compile(r"^alter @vin\[pwl\] = \[ (.*) \]$", re.M)
_POINT = re.compile(r"^\* point (\d+):", re.M)


class StandIn:
    """Answers every deck from its own source lines: each output crosses 40% into its window."""

    def __init__(self, lost, lost_again):
        self.lost = lost
        self.lost_again = lost_again
        self.labels = []
        self.windows = {}
        # no deck runs here, so no model subset is written
        self.subsets = type("NoSubsets", (), {"get": staticmethod(lambda section, devices, directed=False: ("models.sp", ""))})()

    def run(self, jobs):
        entries = []
        for job in jobs:
            self.labels.append(job.label)
            retry = "longer window" in job.label
            values = {}
            blocks = _POINT.split(job.deck)[1:]
            for number, block in zip(blocks[0::2], blocks[1::2]):
                for edge, source in enumerate(_EDGE.findall(block), start=1):
                    times = [float(x) for x in source.split()[0::2]]
                    start, stop = times[1], times[3]
                    self.windows.setdefault((int(number), retry), []).append(stop - start)
                    for name in (item.name for item in job.measures):
                        if name.startswith(f"p{number}_c{edge}_"):
                            values[name] = start + 0.4 * (stop - start)
                        elif name.startswith(f"p{number}_t{edge}_"):
                            values[name] = 1e-11
            for name in (self.lost_again if retry else self.lost):
                values.pop(name, None)
            entries.append({"label": job.label, "values": values, "failed": [], "probes": {"m.x0[delvto]": 0.01}})
        return entries


@pytest.fixture(scope="module")
def setting(kit, corner):
    cell, netlist, _, _ = montecarlo.describe(kit, corner, "inv_1")
    bench = decks.bench_for(cell, cells.arcs(cell)[0], kit.full_name)
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    points = [decks.Point(k, slew, 0.005, 25.0, 1.8) for k, slew in enumerate((0.05, 0.5))]
    nominal = {p.index: {n: {"delay": 2e-11, "transition": 1e-11, "offset": 1e-11} for n in (1, 2)}
               for p in points}
    return kit, corner, header, bench, netlist, points, nominal


def characterise(setting, runner):
    kit, corner, header, bench, netlist, points, nominal = setting
    engine = montecarlo.Characteriser(kit, corner, runner, header, samples=4)
    return engine.montecarlo(bench, points, nominal, netlist, [0.005])


def test_a_sample_that_crosses_on_the_second_run_counts(setting):
    runner = StandIn(lost=["p1_c2_3"], lost_again=[])
    samples, failed, _ = characterise(setting, runner)
    assert failed == {0: 0, 1: 0}
    assert sorted(samples[1][2]) == [0, 1, 2, 3]
    assert sum("longer window" in label for label in runner.labels) == 1
    ramp = 0.5e-9 / 0.6
    first, second = runner.windows[(1, False)][1] - ramp, runner.windows[(1, True)][1] - ramp
    assert second == pytest.approx(montecarlo.RETRY_WINDOW * first)


def test_a_sample_that_fails_twice_fails_its_point_only(setting):
    runner = StandIn(lost=["p1_t1_0"], lost_again=["p1_t1_0"])
    samples, failed, _ = characterise(setting, runner)
    assert failed == {0: 0, 1: 1}
    assert 0 not in samples[1][1]
    assert sorted(samples[0][1]) == [0, 1, 2, 3]


def test_decks_of_one_seed_with_other_samples_are_refused(setting):
    """A sample runs again with a longer window in a deck of its own seed, which must draw the same samples."""
    class Drifting(StandIn):
        decks = 0

        def run(self, jobs):
            entries = super().run(jobs)
            for entry in entries:
                self.decks += 1
                entry["probes"] = {"m.x0[delvto]": 0.01 * self.decks}
            return entries

    kit, corner, header, bench, netlist, points, nominal = setting
    engine = montecarlo.Characteriser(kit, corner, Drifting(["p1_t1_0"], []), header, samples=4)
    with pytest.raises(montecarlo.CharacteriseError, match="different mismatch samples"):
        engine.montecarlo(bench, points, nominal, netlist, [0.005])
    # the same retry with the same samples passes
    engine = montecarlo.Characteriser(kit, corner, StandIn(["p1_t1_0"], []), header, samples=4)
    _, failed, _ = engine.montecarlo(bench, points, nominal, netlist, [0.005])
    assert failed == {0: 0, 1: 0}


def test_a_cell_that_misses_is_named_with_its_reason():
    import numpy as np

    arc = montecarlo.ArcData("c", "A", "Y", "negative_unate", {}, [0.1, 1.0], [0.01, 0.1])
    arc.failed = {"rise": np.zeros((2, 2), dtype=int), "fall": np.zeros((2, 2), dtype=int)}
    arc.refinement = [{"worst_share_of_bound": 0.99}]
    cell = montecarlo.CellData("c", 1.0, ["A"], ["Y"], {"Y": "(!A)"}, [arc])
    assert montecarlo.misses(cell) == []
    arc.refinement = [{"worst_share_of_bound": 1.01}]
    assert "miss between points (101% of the arc bound)" in montecarlo.misses(cell)[0]
    arc.refinement = [{"worst_share_of_bound": 0.5}]
    arc.failed["fall"][1, 0] = 2
    assert montecarlo.misses(cell) == ["A->Y fall: 1 points with failed samples"]
    arc.refinement = []
    assert "no refinement record" in montecarlo.misses(cell)[-1]
