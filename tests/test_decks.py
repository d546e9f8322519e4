import pytest

from oxsigma import cells, decks, kit as kitmod, libread, montecarlo, ngspice


@pytest.fixture(scope="module")
def thresholds(kit):
    return decks.Thresholds.from_header(libread.read_header(kit.liberty("tt_025C_1v80")))


def benches(kit, corner):
    found = []
    for name in ("inv_1", "nor2_2"):
        cell, netlist, grids, _ = montecarlo.describe(kit, corner, name)
        for arc in cells.arcs(cell):
            found.append((decks.bench_for(cell, arc, kit.full_name), netlist, grids[(arc.related, arc.output)]))
    return found


def nominal_edges(point, thresholds):
    # a plausible nominal result; only the deck's shape is under test here
    return decks.planned(point, thresholds, {1: 2e-11, 2: 3e-11}, {1: 1e-11, 2: 2e-11},
                         decks.STEP_SHARE_MONTECARLO)


def test_every_deck_of_a_run_stays_within_the_device_cap(kit, corner, thresholds):
    for bench, netlist, grid in benches(kit, corner):
        points = montecarlo._points(grid, corner)
        per_deck = min(montecarlo.SAMPLES, decks.MAX_DEVICES // len(bench.devices))
        for load in grid.loads:
            row = [p for p in points if p.load == load]
            deck = decks.render_montecarlo(bench, row, {p.index: nominal_edges(p, thresholds) for p in row},
                                           thresholds, str(kit.models), "tt_mm", "cell.sp", 11, per_deck)
            assert decks.count_devices(deck, netlist) <= decks.MAX_DEVICES
        deck = decks.render_nominal(bench, points, {p.index: decks.first_guess(p, thresholds) for p in points},
                                    thresholds, str(kit.models), "tt", "cell.sp")
        assert decks.count_devices(deck, netlist) == len(bench.devices)


def test_a_deck_over_the_cap_is_refused(kit, corner, thresholds):
    bench, _, grid = benches(kit, corner)[1]
    point = montecarlo._points(grid, corner)[0]
    with pytest.raises(decks.DeckError, match="over the cap"):
        decks.render_montecarlo(bench, [point], {0: nominal_edges(point, thresholds)}, thresholds,
                                str(kit.models), "tt_mm", "cell.sp", 11, decks.MAX_DEVICES // 8 + 1)


def test_the_ramp_meets_the_slew_thresholds(thresholds):
    ramp = thresholds.ramp(1.5)
    assert ramp == pytest.approx(2.5e-9)
    assert thresholds.input_crossing("rise", ramp) == pytest.approx(1.25e-9)


def test_every_run_gets_the_startup_file(tmp_path, needs_ngspice):
    deck = "* startup check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    ngspice.run(deck, tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.STARTUP
    log = (tmp_path / "ngspice.log").read_text()
    # ngspice says so when it reads ngbehavior=hsa
    assert "Compatibility modes selected: hs a" in log


def test_every_edge_saves_its_outputs_again_after_delete_all(kit, corner, thresholds):
    bench, netlist, grid = benches(kit, corner)[1]
    points = [p for p in montecarlo._points(grid, corner) if p.load == grid.loads[0]][:2]
    deck = decks.render_montecarlo(bench, points, {p.index: nominal_edges(p, thresholds) for p in points},
                                   thresholds, str(kit.models), "tt_mm", "cell.sp", 11, 120)
    control = deck.split(".control")[1]
    blocks = control.split("delete all")[1:]
    assert len(blocks) == 4
    for block in blocks:
        saved = " ".join(line[5:] for line in block.splitlines() if line.startswith("save "))
        assert saved.split() == decks.saved(bench, 120)
        assert all(len(line.split()) <= decks.SAVE_ARGUMENTS + 1 for line in block.splitlines()
                   if line.startswith("save "))
    prints = [line for line in control.splitlines() if line.startswith("print ")]
    assert sum(len(line.split()) - 1 for line in prints) == 120 * len(bench.devices)
    assert all(len(line.split()) <= decks.PRINT_ARGUMENTS + 1 for line in prints)
