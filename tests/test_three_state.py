"""ebufn_8's three-state benches: the enable bench's hold switch, the disable bench's pull resistor and its hand
calculation, Z's capacitance with the driver off, and the writer's refusal of a three-state output without one."""

import math
import re

import numpy as np
import pytest

from oxsigma import cells, decks, jobs, libread, liberty, measure, montecarlo, ngspice

VDD = 1.8


@pytest.fixture(scope="module")
def ebufn(kit, corner):
    cell, netlist, grids, functions = montecarlo.describe(kit, corner, "ebufn_8")
    return cell, netlist, grids, functions


@pytest.fixture(scope="module")
def thresholds(kit):
    return decks.Thresholds.from_header(libread.read_header(kit.liberty("tt_025C_1v80")))


def engine_for(kit, corner, folder, samples=montecarlo.SAMPLES):
    runner = jobs.Runner(folder, kit.models, workers=1, progress=None)
    return montecarlo.Characteriser(kit, corner, runner, libread.read_header(kit.liberty("tt_025C_1v80")),
                                    samples=samples)


def arc_of(cell, kind):
    return next(a for a in cells.arcs(cell) if a.kind == kind)


def test_ebufn_8_has_a_combinational_arc_and_both_three_state_arcs(ebufn):
    cell, _, grids, functions = ebufn
    found = {(a.key, a.sense, a.kind): [(s.side, s.edges) for s in a.states] for a in cells.arcs(cell)}
    assert found == {
        ("A->Z", "positive_unate", "combinational"): [({"TE_B": 0}, {"rise": "rise", "fall": "fall"})],
        ("TE_B->Z:enable", "negative_unate", "three_state_enable"): [({"A": 0}, {"fall": "fall"}),
                                                                     ({"A": 1}, {"fall": "rise"})],
        # 'rise' is 0 to Z and 'fall' 1 to Z, as Liberty names a disable arc's tables
        ("TE_B->Z:disable", "positive_unate", "three_state_disable"): [({"A": 0}, {"rise": "rise"}),
                                                                       ({"A": 1}, {"rise": "fall"})]}
    assert functions == {"Z": "(A)"}
    assert cells.three_state_string(cell, "Z") == "(TE_B)"
    assert ("TE_B", "Z", "three_state_disable") in grids and ("A", "Z") in grids


def test_a_three_state_condition_that_disagrees_with_the_netlist_fails(ebufn):
    cell = ebufn[0]
    with pytest.raises(cells.CellError, match="three_state '.*' disagrees"):
        cells.check_three_state(cell, "Z", "(!TE_B)")


def _pwl(text, name):
    found = re.findall(rf"alter @{name}\[pwl\] = \[ ([^\]]*) \]", text)
    return [[float(x) for x in item.split()] for item in found]


def test_the_enable_bench_opens_its_hold_switch_before_the_edge_starts(kit, ebufn, thresholds):
    cell, _, grids, _ = ebufn
    arc = arc_of(cell, "three_state_enable")
    for k, rail in ((0, "vpwr"), (1, "0")):
        # A=0 drives Z low, so Z is held high before the edge; A=1 the other way round
        bench = decks.bench_for(cell, arc, kit.full_name, k, grids)
        point = decks.Point(0, 0.0531329, 0.0143160, 25.0, VDD)
        edges = decks.planned(point, thresholds, {2: 1e-10}, {2: 5e-11}, decks.STEP_SHARE_NOMINAL)
        deck = decks.render_nominal(bench, [point], {0: edges}, thresholds, decks.MODELS, "tt", "cell.sp")
        assert f"s0 y0 {rail} hold 0 hold_switch" in deck
        holds, sources = _pwl(deck, "vhold"), _pwl(deck, "vin")
        assert len(holds) == len(sources) == 1
        hold, source = holds[0], sources[0]
        released = min(t for t, v in zip(hold[0::2], hold[1::2]) if v == 0)
        closed_until = max(t for t, v in zip(hold[0::2], hold[1::2]) if v == 1)
        ramp_start = source[2]
        assert source[1] == source[3] == VDD, "the enable edge of TE_B falls from the supply"
        assert closed_until < released < ramp_start
        assert released == pytest.approx(edges[2].start / 2)


def test_a_z_that_never_leaves_the_rail_it_was_held_at_fails_its_point(kit, corner, ebufn, tmp_path, needs_ngspice):
    cell, netlist, grids, _ = ebufn
    arc = arc_of(cell, "three_state_enable")
    engine = engine_for(kit, corner, tmp_path, samples=2)
    point = decks.Point(0, 0.0531329, 0.0143160, 25.0, VDD)
    nominal = {0: {2: {"delay": 1.3e-10, "transition": 3e-11, "offset": 0.0}}}
    right = decks.bench_for(cell, arc, kit.full_name, 1, grids)
    found, failed, _ = engine.montecarlo(right, [point], nominal, netlist, [point.load], numbers=(2,))
    assert failed[0] == 0 and sorted(found[0][2]) == [0, 1]
    # the same bench, but saying that Z rises where A=0 drives it low: Z is held low and driven low
    wrong = decks.Bench(right.cell, right.ports, right.related, right.output, (("A", 0),), (("fall", "rise"),),
                        right.devices, right.inputs, "enable", (), right.loads, right.companions)
    found, failed, _ = engine.montecarlo(wrong, [point], nominal, netlist, [point.load], numbers=(2,))
    assert failed[0] == 2
    assert found[0][2] == {}
    engine.runner.close()


def _disable_runs(kit, corner, ebufn, folder, load, resistors):
    """The 1-to-Z delay and Z's driven level of the disable bench at the kit's fastest slew, with each pull
    resistor, from the deck that the product plans (its own 10 kOhm run sizes the window, ten times longer)."""
    cell, netlist, grids, _ = ebufn
    arc = arc_of(cell, "three_state_disable")
    bench = decks.bench_for(cell, arc, kit.full_name, 1, grids)
    engine = engine_for(kit, corner, folder)
    point = decks.Point(0, 0.01, load, 25.0, VDD)
    first = engine.nominal(bench, [point], netlist)[0]
    edges = {n: e.scaled(10) for n, e in engine._plan(point, first, decks.STEP_SHARE_NOMINAL).items()}
    deck = decks.render_nominal(bench, [point], {0: edges}, engine.thresholds, decks.MODELS, "tt", "cell.sp")
    assert deck.count(".param pull_ohms = 10k") == 1
    path, _ = engine.runner.subsets.get("tt", sorted({m for _, m in bench.devices}))
    offset = engine.thresholds.input_crossing("rise", edges[1].ramp)
    found = []
    for ohms in resistors:
        run = folder / f"r{ohms:g}"
        run.mkdir()
        (run / "cell.sp").write_text(netlist)
        (run / "models.sp").write_text(path.read_text())
        ngspice.run(deck.replace(".param pull_ohms = 10k", f".param pull_ohms = {ohms:g}"), run)
        wave = measure.read_raw(run / decks.raw_name(point, 1))
        driven = float(np.interp(edges[1].start, wave["time"], wave["v(y0)"]))
        values, failed = measure.measure(run, decks.measurements(bench, point, 1, edges[1], engine.thresholds, 1))
        assert not failed
        found.append((values["p0_c1_0"] - edges[1].start - offset, driven))
    engine.runner.close()
    return found, first[1]["delay"]


def test_the_disable_delay_follows_the_pull_resistor_and_the_load(kit, corner, ebufn, tmp_path, needs_ngspice):
    """Hand calculation: once the driver is off, Z falls from its driven level V0 as V0 e^(-t / RC) through the
    pull resistor R into the load and Z's own capacitance C, so a change of a tenth of the supply takes
    RC ln(V0 / (V0 - 0.1 VDD)), after the driver's own turn-off time. C is the 0.3906 pF load and about
    0.012 pF of Z with the driver off (the charge measurement of this file)."""
    load = 0.390619
    capacitance = load * 1e-12 + 0.012e-12
    runs, product = _disable_runs(kit, corner, ebufn, tmp_path, load, (10e3, 100e3))
    (delay, driven), (longer, driven_longer) = runs

    def by_hand(ohms, level):
        return ohms * capacitance * math.log(level / (level - 0.1 * VDD))

    # the product's own run gives the same delay as this copy of its deck
    assert delay == pytest.approx(product, rel=1e-3)
    # about 11% below the supply against 10 kOhm, and closer against 100 kOhm
    assert 0.8 * VDD < driven < driven_longer < VDD
    # the turn-off time of the fastest input adds tens of picoseconds to 0.48 ns; a factor of 2 is far outside
    assert delay == pytest.approx(by_hand(10e3, driven), rel=0.20)
    # ten times the resistor: the turn-off time cancels. Near its driven level Z still sees the driver's inner
    # node through the devices that stay on, so its capacitance there is some 30 fF above the full-swing
    # average taken here, and the run came out 8% above this calculation when the test was written
    assert longer - delay == pytest.approx(by_hand(100e3, driven_longer) - by_hand(10e3, driven), rel=0.12)


Z_DECK = """* Z of ebufn_8 with its driver off, charged through {ohms:g} ohms from a step: a second deck form
.lib "models.sp" tt
.include "cell.sp"
.option temp=25
vdd vpwr 0 {vdd}
vstep s 0 pwl(0 0 1e-10 0 1.01e-10 {vdd})
rcharge s z {ohms:g}
x0 {a} vpwr 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_8
.control
tran 1e-12 6e-9
meas tran charge integ i(vstep) from=0 to=6e-9
meas tran t63 when v(z)={level:.6g} rise=1
.endc
.end
"""


def test_z_capacitance_by_charge_agrees_with_an_rc_charge(kit, corner, ebufn, tmp_path, needs_ngspice):
    """Second simulation: Z charged through a resistor from a step, its charge from the resistor's current.
    Its 63% time is printed beside it for a first-order check (the junctions make it nonlinear)."""
    cell, netlist, grids, _ = ebufn
    engine = engine_for(kit, corner, tmp_path / "charge")
    found = {}
    for level, a in ((1, "vpwr"), (0, "0")):
        side = {"A": level, "TE_B": 1}
        charge = engine.charge(montecarlo.charge_bench(cell, "Z", side, kit.full_name), (0.1224745, 0.0235494),
                               netlist)
        by_charge = montecarlo.charge_capacitance(charge[1], charge[2], VDD, VDD)["rise"]
        path, _ = engine.runner.subsets.get("tt", sorted({d.model for d in cell.devices}))
        ohms = 20e3
        run = tmp_path / f"rc{level}"
        run.mkdir()
        (run / "cell.sp").write_text(netlist)
        (run / "models.sp").write_text(path.read_text())
        deck = Z_DECK.format(ohms=ohms, vdd=VDD, a=a, level=VDD * (1 - math.exp(-1)))
        values = ngspice.run(deck, run, expected=["charge", "t63"]).values
        # the step's source delivers minus its current's integral
        by_step = -values["charge"] / VDD * 1e12
        found[level] = (by_charge, by_step, (values["t63"] - 1e-10) / ohms * 1e12)
        # a factor of 2, or the other input level, is far outside 5%
        assert by_step == pytest.approx(by_charge, rel=0.05), found
    engine.runner.close()
    assert 0.005 < found[0][0] < found[1][0] < 0.03


def test_a_three_state_output_without_a_measured_capacitance_is_refused(kit, tmp_path):
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    corner = type("C", (), {"name": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0})()
    data = montecarlo.CellData("sky130_fd_sc_hd__ebufn_8", 26.2752, ["A", "TE_B"], ["Z"], {"Z": "(A)"}, [],
                               capacitance={"A": {"rise": 0.004, "fall": 0.004},
                                            "TE_B": {"rise": 0.01, "fall": 0.01}},
                               three_states={"Z": "(TE_B)"})
    with pytest.raises(liberty.WriterError, match="three-state, but no capacitance"):
        liberty.write(tmp_path / "x.lib", corner, header, [(data, {})], "test")
    data.output_capacitance = {"Z": {"rise": 0.012, "fall": 0.012}}
    liberty.write(tmp_path / "x.lib", corner, header, [(data, {})], "test")
    text = (tmp_path / "x.lib").read_text()
    assert 'three_state : "(TE_B)";' in text and "capacitance : 0.01200000;" in text


def test_a_departure_is_measured_from_the_level_at_its_start():
    time = np.linspace(0.0, 1e-9, 1001)
    values = np.where(time < 2e-10, 1.7, 1.7 * np.exp(-(time - 2e-10) / 1e-9))
    found = measure.departure_time(time, values, 0.18, "fall", 1e-10)
    # from 1.7 V, a fall of 0.18 V takes 1 ns ln(1.7 / 1.52) after 0.2 ns
    assert found == pytest.approx(2e-10 + 1e-9 * math.log(1.7 / 1.52), rel=1e-3)
    # just past the swing it ever makes, there is no departure
    assert measure.departure_time(time, values, 1.7 * (1 - math.exp(-0.8)) + 0.01, "fall", 1e-10) is None
    # a rising departure of a falling node is never found
    assert measure.departure_time(time, values, 0.18, "rise", 1e-10) is None
    assert measure.departure_time(time, values, 0.18, "fall", 2e-9) is None


def test_a_disable_arc_is_written_with_zero_scalar_transitions(kit, tmp_path):
    from test_writer_proof import synthetic_cell
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    corner = type("C", (), {"name": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0})()
    data = synthetic_cell()
    arc = data.arcs[0]
    arc.kind = "three_state_disable"
    for edge in ("rise", "fall"):
        arc.nldm_transition.pop(edge)
    liberty.write(tmp_path / "x.lib", corner, header, [(data, {arc.key: liberty.arc_statistics(arc)})], "test")
    text = (tmp_path / "x.lib").read_text()
    group = text[text.index("timing_type : three_state_disable"):]
    assert 'rise_transition ("scalar") {\n          values ("0");' in group
    assert 'fall_transition ("scalar") {\n          values ("0");' in group
    assert "ocv_sigma_rise_transition" not in group and "cell_rise" in group
