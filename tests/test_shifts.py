"""Threshold shifts read from a deck's output: every sample's inputs, or a clear failure."""

import numpy as np
import pytest

from oxsigma import cells, decks, jobs, libread, montecarlo, ngspice

SHIFTS = [(0.0, 0.032), (-0.014, 0.0142)]


@pytest.fixture(scope="module")
def inverter(kit, corner):
    cell, netlist, _, _ = montecarlo.describe(kit, corner, "inv_1")
    bench = decks.bench_for(cell, cells.arcs(cell)[0], kit.full_name)
    return cell, bench, netlist


def printed(bench, count, value=0.016):
    return {decks.probe_name(index, name, model): value for index in range(count) for name, model in bench.devices}


def test_every_sample_gets_the_standardized_shift_of_every_device(inverter):
    _, bench, _ = inverter
    probes = {0: printed(bench, 3), 1: printed(bench, 2, value=-0.014)}
    shifts, unread = montecarlo.threshold_shifts(bench, SHIFTS, probes, [3, 2], 11)
    assert unread == []
    assert shifts.shape == (5, 2)
    assert shifts[0] == pytest.approx([0.5, (0.016 + 0.014) / 0.0142])
    assert shifts[4] == pytest.approx([-0.014 / 0.032, 0.0])


def test_a_missing_shift_fails_its_sample(inverter):
    _, bench, _ = inverter
    probes = {0: printed(bench, 3)}
    name, model = bench.devices[1]
    del probes[0][decks.probe_name(2, name, model)]
    shifts, unread = montecarlo.threshold_shifts(bench, SHIFTS, probes, [3], 11)
    assert np.isnan(shifts[2, 1]) and not np.isnan(shifts[:2]).any()
    assert len(unread) == 1 and "missing" in unread[0] and "seed 11" in unread[0]


def test_a_garbled_shift_fails_its_sample(inverter):
    _, bench, _ = inverter
    name, model = bench.devices[0]
    text = "\n".join([f"@{decks.probe_name(0, name, model)} = 1.5e-02",
                      f"@{decks.probe_name(1, name, model)} = 1.5.3e-02",
                      f"@{decks.probe_name(2, name, model)} = nan"])
    probes = ngspice.parse_output(text).probes
    assert probes[decks.probe_name(0, name, model)] == pytest.approx(0.015)
    assert probes[decks.probe_name(1, name, model)] is None
    assert probes[decks.probe_name(2, name, model)] is None
    full = printed(bench, 3)
    full.update(probes)
    shifts, unread = montecarlo.threshold_shifts(bench, SHIFTS, {0: full}, [3], 11)
    assert np.isnan(shifts[1, 0]) and np.isnan(shifts[2, 0]) and not np.isnan(shifts[0]).any()
    assert len(unread) == 2 and all("unreadable" in line for line in unread)


def test_a_missing_shift_keeps_the_cell_out_of_the_liberty(inverter):
    _, bench, _ = inverter
    arc = montecarlo.ArcData("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", {}, [0.01], [0.001])
    arc.failed = {"rise": np.zeros((1, 1), dtype=int), "fall": np.zeros((1, 1), dtype=int)}
    arc.refinement = [{"worst_share_of_bound": 0.5}]
    arc.shift_failures = ["seed 11 m.x2.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] missing"]
    data = montecarlo.CellData("sky130_fd_sc_hd__inv_1", 3.75, ["A"], ["Y"], {"Y": "(!A)"}, [arc])
    reasons = montecarlo.misses(data)
    assert len(reasons) == 1 and "threshold shifts not read" in reasons[0] and "x2.x1" in reasons[0]


def test_shifts_of_devices_the_netlist_lacks_are_an_error(inverter):
    _, bench, _ = inverter
    probes = {0: printed(bench, 2)}
    probes[0]["m.x0.x2.msky130_fd_pr__nfet_01v8[delvto]"] = 0.01
    with pytest.raises(montecarlo.CharacteriseError, match="do not have"):
        montecarlo.threshold_shifts(bench, SHIFTS, probes, [2], 11)


def test_a_deck_whose_device_count_differs_from_the_netlist_is_refused(kit, corner, inverter, tmp_path):
    cell, bench, netlist = inverter
    thresholds = decks.Thresholds.from_header(libread.read_header(kit.liberty("tt_025C_1v80")))
    runner = jobs.Runner(tmp_path, kit.models, workers=1, progress=None)
    engine = montecarlo.Characteriser(kit, corner, runner, libread.read_header(kit.liberty("tt_025C_1v80")))
    point = decks.Point(0, 0.05, 0.005, 25.0, 1.8)
    edges = decks.planned(point, thresholds, {1: 2e-11, 2: 3e-11}, {1: 2e-11, 2: 3e-11}, 10)
    deck = decks.render_montecarlo(bench, [point], {0: edges}, thresholds, str(kit.models), "tt_mm", "cell.sp",
                                   11, 4)
    assert engine._job(bench, "inv_1", deck, 4, [point], netlist, {0: edges}, "tt_mm").devices == 8
    # the netlist gains a transistor that the bench does not know
    grown = netlist.replace(".ends", "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends")
    with pytest.raises(decks.DeckError, match="12 devices"):
        engine._job(bench, "inv_1", deck, 4, [point], grown, {0: edges}, "tt_mm")
