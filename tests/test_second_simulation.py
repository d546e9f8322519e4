"""The reported sigma figures at one grid point against a second, independent simulation.

The product's own decks and statistics give the fitted mean, standard deviation
and early and late sigma of inv_1 at one point. A deck written here in another
form (a pulse source with both edges in one run, delays measured input to output
with trig and targ, a fixed step) draws the same 200 samples from the same seed,
and its raw sample moments must agree. The point is chosen where the rise and
fall figures differ by far more than the tolerance, so a swapped edge shows, as
would a factor of 2.
"""

import numpy as np
import pytest

from oxsigma import cells, decks, jobs, libread, models, montecarlo, ngspice, stats

SLEW, LOAD = 0.122474, 0.00133517
TOLERANCE = 0.10


class Direct:
    """Runs every job without the cache, in folders of its own."""

    def __init__(self, folder, library):
        self.folder = folder
        self.count = 0
        self.subsets = models.Store(library, folder / "models")

    def run(self, jobs_):
        entries = []
        for job in jobs_:
            self.count += 1
            entries.append(jobs._simulate(job, f"{self.count:016d}", str(self.folder)))
        return entries


def second_deck(kit, netlist, section, count):
    ramp = SLEW * 1e-9 / 0.6
    lines = ["* second simulation of inv_1: both edges in one run, delays by trig and targ",
             f'.lib "{kit.models}" {section}', ".include cell.sp", ".option seed=11", ".option temp=25",
             "vdd vpwr 0 1.8", f"vin a 0 pulse(0 1.8 0.1n {ramp:.6e} {ramp:.6e} 3n 10n)"]
    for i in range(count):
        lines += [f"xd{i} a 0 0 vpwr vpwr out{i} sky130_fd_sc_hd__inv_1", f"cd{i} out{i} 0 {LOAD * 1e-12:.6e}"]
    lines += [".control", "tran 0.5p 6.3n 0 0.5p"]
    for i in range(count):
        lines += [f"meas tran fall{i} trig v(a) val=0.9 rise=1 targ v(out{i}) val=0.9 fall=1",
                  f"meas tran rise{i} trig v(a) val=0.9 fall=1 targ v(out{i}) val=0.9 rise=1"]
    lines += ["print @m.xd0.x0.msky130_fd_pr__nfet_01v8[delvto]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def both(kit, corner, tmp_path_factory, needs_ngspice):
    folder = tmp_path_factory.mktemp("second")
    cell, netlist, _, _ = montecarlo.describe(kit, corner, "inv_1")
    bench = decks.bench_for(cell, cells.arcs(cell)[0], kit.full_name)
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    engine = montecarlo.Characteriser(kit, corner, Direct(folder, kit.models), header)
    point = decks.Point(0, SLEW, LOAD, 25.0, 1.8)
    nominal = engine.nominal(bench, [point], netlist)
    samples, failed, probes = engine.montecarlo(bench, [point], nominal, netlist, [LOAD])
    assert failed == {0: 0}
    shifts, unread = montecarlo.threshold_shifts(bench, engine.device_shifts(cell), probes,
                                                 montecarlo.subdeck_counts(200, len(bench.devices)), engine.seed)
    assert unread == []
    product = {}
    for number, edge in ((1, "fall"), (2, "rise")):
        delays = np.array([samples[0][number][k]["delay"] for k in range(200)])
        product[edge] = stats.point_stats(delays * 1e9, shifts, nominal[0][number]["delay"] * 1e9,
                                          nominal[0][number]["offset"] * 1e9)
    second = {}
    second_probes = {}
    for section in ("tt_mm", "tt"):
        count = 200 if section == "tt_mm" else 1
        run = folder / f"second_{section}"
        run.mkdir()
        (run / "cell.sp").write_text(netlist)
        result = ngspice.run(second_deck(kit, netlist, section, count), run)
        values = result.values
        second_probes[section] = result.probes
        second[section] = {edge: np.array([values[f"{edge}{i}"] for i in range(count)]) * 1e9
                           for edge in ("fall", "rise")}
    return product, second, probes, second_probes


def test_the_same_samples_were_drawn(both):
    _, _, probes, second_probes = both
    drawn = probes[0]["m.x0.x0.msky130_fd_pr__nfet_01v8[delvto]"]
    assert drawn != 0
    assert second_probes["tt_mm"]["m.xd0.x0.msky130_fd_pr__nfet_01v8[delvto]"] == drawn


def test_the_edges_differ_by_more_than_the_tolerance(both):
    _, second, _, _ = both
    fall, rise = (np.std(second["tt_mm"][e], ddof=1) for e in ("fall", "rise"))
    assert max(fall, rise) / min(fall, rise) > 1 + 3 * TOLERANCE


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_mean_and_sigma_agree_with_the_second_simulation(both, edge):
    product, second, _, _ = both
    raw = second["tt_mm"][edge]
    assert product[edge].nominal == pytest.approx(second["tt"][edge][0], rel=0.01)
    assert product[edge].fitted.mean == pytest.approx(np.mean(raw), rel=0.01)
    assert product[edge].fitted.std == pytest.approx(np.std(raw, ddof=1), rel=TOLERANCE)
    # the 3-sigma sigmas straddle the raw standard deviation, late above early
    early, late = product[edge].fitted.early, product[edge].fitted.late
    assert late > early
    assert (early + late) / 2 == pytest.approx(np.std(raw, ddof=1), rel=TOLERANCE)


@pytest.mark.parametrize("number, edge", [(1, "fall"), (2, "rise")])
def test_the_scan_s_first_order_sigma_agrees_with_the_monte_carlo_standard_deviation(both, kit, corner,
                                                                                      tmp_path, number, edge):
    # the scan places the check between grid points from first-order sigma of directed decks; at this point its
    # value and the 200-sample fitted std of the same arc must agree, which a lost factor of 2 in the central
    # differences or a swapped edge would not (the edges differ by more than three tolerances)
    from types import SimpleNamespace
    from oxsigma import between
    product, _, _, _ = both
    cell, netlist, _, _ = montecarlo.describe(kit, corner, "inv_1")
    bench = decks.bench_for(cell, cells.arcs(cell)[0], kit.full_name)
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    engine = montecarlo.Characteriser(kit, corner, Direct(tmp_path, kit.models), header)
    checker = between.Checker(engine, SimpleNamespace(benches=[bench], knowns=[None]), None, netlist, None, "inv_1")
    found = checker.scan([((SLEW, LOAD), (0, number))])[((SLEW, LOAD), (0, number))]
    assert found == pytest.approx(product[edge].fitted.std, rel=TOLERANCE)
