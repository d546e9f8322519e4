"""Short ngspice runs: the same mismatch samples in every deck, and the pin capacitance measurement."""

import pytest

from oxsigma import cells, decks, libread, montecarlo, ngspice

COUNT = 3


@pytest.fixture(scope="module")
def inv(kit, corner):
    cell, netlist, grids, _ = montecarlo.describe(kit, corner, "inv_1")
    arc = cells.arcs(cell)[0]
    thresholds = decks.Thresholds.from_header(libread.read_header(kit.liberty("tt_025C_1v80")))
    return decks.bench_for(cell, arc, kit.full_name), netlist, thresholds


def run_probes(kit, inv, folder, slew=0.05, load=0.005, temp=25.0, vdd=1.8):
    bench, netlist, thresholds = inv
    point = decks.Point(0, slew, load, temp, vdd)
    edges = decks.planned(point, thresholds, {1: 2e-11, 2: 3e-11}, {1: 2e-11, 2: 3e-11}, 5)
    deck = decks.render_montecarlo(bench, [point], {0: edges}, thresholds, str(kit.models), "tt_mm",
                                   "cell.sp", 11, COUNT)
    folder.mkdir()
    (folder / "cell.sp").write_text(netlist)
    return ngspice.run(deck, folder).probes


def test_decks_that_differ_in_supply_temperature_slew_or_load_draw_the_same_samples(kit, inv, tmp_path,
                                                                                      needs_ngspice):
    base = run_probes(kit, inv, tmp_path / "base")
    assert len(base) == COUNT * 2
    assert len(set(base.values())) == COUNT * 2
    for name, change in (("supply", {"vdd": 1.6}), ("temperature", {"temp": 85.0}), ("slew", {"slew": 0.5}),
                         ("load", {"load": 0.05})):
        assert run_probes(kit, inv, tmp_path / name, **change) == base, name


def test_another_seed_draws_other_samples(kit, inv, tmp_path, needs_ngspice):
    bench, netlist, thresholds = inv
    point = decks.Point(0, 0.05, 0.005, 25.0, 1.8)
    edges = decks.planned(point, thresholds, {1: 2e-11, 2: 3e-11}, {1: 2e-11, 2: 3e-11}, 5)
    probes = []
    for seed in (11, 12):
        deck = decks.render_montecarlo(bench, [point], {0: edges}, thresholds, str(kit.models), "tt_mm",
                                       "cell.sp", seed, COUNT)
        folder = tmp_path / str(seed)
        folder.mkdir()
        (folder / "cell.sp").write_text(netlist)
        probes.append(ngspice.run(deck, folder).probes)
    assert probes[0].keys() == probes[1].keys()
    assert all(probes[0][k] != probes[1][k] for k in probes[0])


KNOWN = 3e-15

FAKE_CELL = f"""* a 3 fF input capacitor and an ideal inverting output
.subckt fakecap A VGND VNB VPB VPWR Y
C1 A VGND {KNOWN:g}
E1 Y VGND VPWR A 1
.ends
"""


def test_pin_capacitance_of_a_known_capacitor(kit, tmp_path, needs_ngspice, inv):
    _, _, thresholds = inv
    bench = decks.Bench("fakecap", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "A", "Y", (),
                        (("fall", "rise"), ("rise", "fall")), (("c1", "capacitor"),))
    point = decks.Point(0, 0.1, 0.005, 25.0, 1.8)
    edges = decks.planned(point, thresholds, {1: 1e-11, 2: 1e-11}, {1: 1e-10, 2: 1e-10}, 40)
    deck = decks.render_nominal(bench, [point], {0: edges}, thresholds, str(kit.models), "tt", "cell.sp", charge={0})
    (tmp_path / "cell.sp").write_text(FAKE_CELL)
    values = ngspice.run(deck, tmp_path).values
    swings = montecarlo.input_swings(thresholds, point.vdd)
    found = montecarlo.charge_capacitance(values["p0_q1"], values["p0_q2"], swings[1], swings[2])
    # a factor of 2, or a swapped sign of the charge, falls far outside 1%
    assert found["rise"] == pytest.approx(KNOWN * 1e12, rel=0.01)
    assert found["fall"] == pytest.approx(KNOWN * 1e12, rel=0.01)


def test_a_charge_of_the_wrong_sign_fails():
    with pytest.raises(montecarlo.CharacteriseError):
        montecarlo.charge_capacitance(5e-15, -5e-15, 0.9, 0.9)


def test_the_charge_window_of_an_input_ends_at_its_delay_threshold():
    # thresholds of 40% rising and 60% falling: a rising ramp of 1 ns reaches 40% after 0.4 ns, and a falling one
    # reaches 60% (a change of 40%) after 0.4 ns too, each over 0.72 V of a 1.8 V swing
    thresholds = decks.Thresholds({"rise": 40.0, "fall": 60.0}, {"rise": 50.0, "fall": 50.0},
                                  {"rise": 20.0, "fall": 20.0}, {"rise": 80.0, "fall": 80.0}, 1.0)
    edge = decks.Edge(1e-10, 1e-9, 2e-9, 1e-12)
    bench = decks.Bench("fakecap", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "A", "Y", (),
                        (("fall", "rise"), ("rise", "fall")), (("c1", "capacitor"),))
    for number in (1, 2):
        start, stop = decks.charge_window(bench, number, edge, thresholds)
        assert (start, stop) == pytest.approx((1e-10, 5e-10))
        assert decks.input_swing(number, thresholds, 1.8) == pytest.approx(0.72)
    assert montecarlo.input_swings(thresholds, 1.8) == pytest.approx({1: 0.72, 2: 0.72})


def test_a_source_on_an_output_integrates_the_whole_edge():
    thresholds = decks.Thresholds({"rise": 50.0, "fall": 50.0}, {"rise": 50.0, "fall": 50.0},
                                  {"rise": 20.0, "fall": 20.0}, {"rise": 80.0, "fall": 80.0}, 1.0)
    edge = decks.Edge(1e-10, 1e-9, 2e-9, 1e-12)
    bench = decks.Bench("fakez", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), "Z", "Z", (),
                        (("fall", "fall"), ("rise", "rise")), (("c1", "capacitor"),), kind="charge")
    assert decks.charge_window(bench, 1, edge, thresholds) == pytest.approx((1e-10, 3.1e-9))
