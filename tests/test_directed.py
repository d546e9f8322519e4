"""Directed decks: the kit's model with each device's mismatch draw replaced by a given standardized shift."""

import numpy as np
import pytest

from oxsigma import cells, decks, directed, jobs, libread, mismatch, models, montecarlo

POINT = (2, 0)
COUNT = 12


@pytest.fixture(scope="module")
def setting(kit, corner, tmp_path_factory):
    build = tmp_path_factory.mktemp("directed")
    runner = jobs.Runner(build, kit.models, workers=1, progress=None)
    engine = montecarlo.Characteriser(kit, corner, runner, libread.read_header(kit.liberty("tt_025C_1v80")),
                                      samples=COUNT)
    cell, netlist, grids, _ = montecarlo.describe(kit, corner, "inv_1")
    arc = cells.arcs(cell)[0]
    bench = decks.bench_for(cell, arc, kit.full_name)
    grid = grids[montecarlo.grid_key(arc)]
    point = decks.Point(0, grid.slews[POINT[0]], grid.loads[POINT[1]], corner.temp, corner.vdd)
    return engine, cell, bench, netlist, point


SUBSET = """.lib tt_mm
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + deltox = sw_mm_tox * AGAUSS(0,1.0,1)/sqrt(l*w*mult)
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth}
.ends
.endl tt_mm
"""


def test_the_mismatch_draw_of_each_subcircuit_becomes_its_parameter():
    text = directed.models_text(SUBSET)
    assert ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1 mm_z=0" in text
    assert "MC_MM_SWITCH*mm_z/sqrt(l*w*mult)" in text
    # the draw in a comment line stays as the kit wrote it
    assert "* + deltox = sw_mm_tox * AGAUSS(0,1.0,1)" in text


def test_a_subcircuit_without_its_draw_or_with_two_is_refused():
    with pytest.raises(directed.DirectedError, match="nfet_01v8 \\(0\\)"):
        directed.models_text(SUBSET.replace("AGAUSS(0,1.0,1)/sqrt", "1/sqrt"))
    twice = SUBSET.replace("+ delvto = {swx_vth}", "+ delvto = {swx_vth+AGAUSS(0,1.0,1)}")
    with pytest.raises(directed.DirectedError, match="nfet_01v8 \\(2\\)"):
        directed.models_text(twice)
    with pytest.raises(directed.DirectedError, match="no subcircuit"):
        directed.models_text(".lib tt_mm\n.endl tt_mm\n")


def test_every_kit_model_of_the_sample_cells_takes_the_parameter(kit):
    for devices in (["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"],):
        text = directed.models_text(models.subset(kit.models, "tt_mm", devices))
        assert text.count("mm_z=0") == len(devices)


def test_the_netlist_passes_each_device_its_own_shift(setting):
    _, _, bench, netlist, _ = setting
    names = [name for name, _ in bench.devices]
    text = directed.netlist_text(netlist, names)
    assert text.splitlines()[0].endswith(" ".join(f"z_{name}=0" for name in names))
    for name in names:
        line = next(line for line in text.splitlines() if line.lower().startswith(name + " "))
        assert line.endswith(f"mm_z={{z_{name}}}")
    with pytest.raises(directed.DirectedError, match="no device x9"):
        directed.netlist_text(netlist, names + ["x9"])


def test_shifts_that_are_not_numbers_are_refused():
    with pytest.raises(directed.DirectedError, match="not a number"):
        directed.instance_words(["x0", "x1"], [0.5, float("nan")])
    with pytest.raises(directed.DirectedError, match="1 shifts given for 2 devices"):
        directed.instance_words(["x0", "x1"], [0.5])


def _directed(engine, bench, netlist, point, shifts, nominal, share=decks.STEP_SHARE_MONTECARLO):
    found, failed, probes = engine.watched(bench, [point], {bench.output: nominal}, netlist, [point.load],
                                           shifts=shifts, share=share)
    assert failed[0] == 0
    return found[bench.output][0], probes


def test_zero_shifts_give_the_nominal_crossings(setting, needs_ngspice):
    engine, _, bench, netlist, point = setting
    nominal = engine.nominal(bench, [point], netlist)
    # at the nominal run's own step, of the kit's section without mismatch
    found, _ = _directed(engine, bench, netlist, point, np.zeros((1, len(bench.devices))), nominal,
                         decks.STEP_SHARE_NOMINAL)
    for number in bench.numbers:
        transition = nominal[0][number]["transition"]
        for quantity in ("delay", "transition"):
            assert abs(found[number][0][quantity] - nominal[0][number][quantity]) <= 1e-4 * transition, \
                (number, quantity)


def test_a_shift_of_one_prints_the_nominal_shift_plus_its_sigma(kit, corner, setting, needs_ngspice):
    engine, cell, bench, netlist, point = setting
    nominal = engine.nominal(bench, [point], netlist)
    shifts = np.array([[1.0, 0.0], [0.0, -1.0]])
    _, probes = _directed(engine, bench, netlist, point, shifts, nominal)
    expected = [mismatch.device_shift(kit.models, corner.mismatch_section, device.model, device.params)
                for device in cell.devices]
    for index, row in enumerate(shifts):
        for column, (name, model) in enumerate(bench.devices):
            printed = probes[0][decks.probe_name(index, name, model)]
            shift = expected[column]
            # a factor of 2 or a swapped sign of sigma falls far outside this
            assert printed == pytest.approx(shift.nominal + row[column] * shift.sigma, rel=1e-5, abs=1e-9)


def test_monte_carlo_samples_given_their_printed_shifts_give_their_crossings_back(setting, needs_ngspice):
    engine, cell, bench, netlist, point = setting
    nominal = engine.nominal(bench, [point], netlist)
    drawn, failed, probes = engine.montecarlo(bench, [point], nominal, netlist, [point.load])
    assert failed[0] == 0
    shifts, unread = montecarlo.threshold_shifts(bench, engine.device_shifts(cell), probes,
                                                 montecarlo.subdeck_counts(COUNT, len(bench.devices)), engine.seed)
    assert not unread
    found, _ = _directed(engine, bench, netlist, point, shifts, nominal)
    for number in bench.numbers:
        transition = nominal[0][number]["transition"]
        for quantity in ("delay", "transition"):
            apart = max(abs(found[number][k][quantity] - drawn[0][number][k][quantity]) for k in range(COUNT))
            assert apart <= 1e-4 * transition, (number, quantity, apart)
