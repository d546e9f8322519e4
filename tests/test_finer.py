"""A point whose fit leaves too much unexplained runs again with a finer step, and fails only if it still does."""

import dataclasses

import numpy as np

from oxsigma import cli, decks, libread, montecarlo

NOISY = (2, 3)


class Fake:
    """Stands in for the simulations of one inv_1 arc: noise at NOISY while the step is coarse."""

    def __init__(self, engine, stays_noisy):
        self.engine = engine
        self.stays_noisy = stays_noisy
        self.shares = []

    def refine(self, benches, grid, netlist, tables=montecarlo.TABLES):
        known = {}
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                delay = 2e-11 + 1e-10 * slew + 5e-9 * load
                known[(slew, load)] = {n: {"delay": delay, "transition": 0.8 * delay, "offset": 1e-12}
                                       for n in (1, 2)}
        return list(grid.slews), list(grid.loads), [known] * len(benches), [{"worst_share_of_bound": 0.5}]

    def at(self, bench, pairs, netlist, known=None, charge=()):
        return {pair: {"charge": {1: -4e-15, 2: 4e-15}} for pair in pairs}

    def montecarlo(self, bench, points, nominal, netlist, loads, share=decks.STEP_SHARE_MONTECARLO, **_):
        self.shares.append(share)
        z = np.random.default_rng(1).standard_normal((200, 2))
        noise = np.random.default_rng(2).normal(0.0, 1.0, 200)
        probes = {0: {decks.probe_name(k, name, model): 0.0142 * z[k, column] - (0.014 if "pfet" in model else 0)
                      for k in range(200) for column, (name, model) in enumerate(bench.devices)}}
        found = {}
        coarse = share == decks.STEP_SHARE_MONTECARLO
        for point in points:
            found[point.index] = {}
            place = divmod(point.index, 4)
            loud = place == NOISY and (coarse or self.stays_noisy)
            for n in (1, 2):
                base = nominal[point.index][n]["delay"]
                spread = np.exp(0.03 * z[:, n - 1] + 0.005 * z[:, 2 - n]) + (0.01 * noise if loud else 0.0)
                found[point.index][n] = {k: {"delay": base * spread[k], "transition": 0.8 * base * spread[k],
                                             "offset": 1e-12} for k in range(200)}
        return found, {p.index: 0 for p in points}, probes


def characterise(kit, corner, stays_noisy, monkeypatch):
    describe = montecarlo.describe

    def small(*arguments):
        # a 4 x 4 corner of the kit's grid keeps the statistics quick
        cell, netlist, grids, functions = describe(*arguments)
        return cell, netlist, {key: dataclasses.replace(grid, slews=grid.slews[:4], loads=grid.loads[:4])
                               for key, grid in grids.items()}, \
            functions

    monkeypatch.setattr(montecarlo, "describe", small)
    engine = montecarlo.Characteriser(kit, corner, None, libread.read_header(kit.liberty("tt_025C_1v80")))
    fake = Fake(engine, stays_noisy)
    monkeypatch.setattr(engine, "refine", fake.refine)
    monkeypatch.setattr(engine, "_at", fake.at)
    monkeypatch.setattr(engine, "montecarlo", fake.montecarlo)
    monkeypatch.setattr(engine, "device_shifts", lambda cell: [(0.0, 0.0142), (-0.014, 0.0142)])
    return engine.cell("inv_1"), fake


def test_a_noisy_point_runs_again_with_a_finer_step(kit, corner, monkeypatch):
    data, fake = characterise(kit, corner, False, monkeypatch)
    arc = data.arcs[0]
    assert fake.shares == [decks.STEP_SHARE_MONTECARLO, decks.STEP_SHARE_MONTECARLO * montecarlo.FINER_STEP]
    assert arc.finer == [NOISY]
    assert not any(p.poor_fit for table in arc.statistics.values() for p in table.values())
    assert cli.poor_fits(data, {arc.key: arc.statistics}) == []


def test_a_point_still_noisy_after_the_finer_run_fails_with_both_figures(kit, corner, monkeypatch):
    data, _ = characterise(kit, corner, True, monkeypatch)
    arc = data.arcs[0]
    reasons = cli.poor_fits(data, {arc.key: arc.statistics})
    assert reasons and all(f"at [{NOISY[0]}, {NOISY[1]}]" in line for line in reasons)
    assert all("fit residual" in line and "fitted standard deviation" in line for line in reasons)


def test_an_arc_still_noisy_is_left_out_by_name(kit, corner, monkeypatch):
    data, _ = characterise(kit, corner, True, monkeypatch)
    arc = data.arcs[0]
    omitted = cli.arc_omissions(data, {arc.key: arc.statistics})
    assert list(omitted) == ["sky130_fd_sc_hd__inv_1 A->Y"]
    assert "fit residual" in omitted["sky130_fd_sc_hd__inv_1 A->Y"]
    clean, _ = characterise(kit, corner, False, monkeypatch)
    assert cli.arc_omissions(clean, {clean.arcs[0].key: clean.arcs[0].statistics}) == {}
