"""mux2i_1's non_unate select at one grid point against a second, independent simulation.

The product runs both side states of S->Y nominally, takes for each output edge
the slowest way (side state and input edge), and fits the Monte Carlo samples of
that way. A deck written here in another form (a pulse on S with both edges in
one run, delays by trig and targ, a fixed step) runs each side state with the
same seed and instance count, so it draws the same samples. Its own nominal runs
pick the slowest way again. On the same draws, the product's samples must agree
with its raw samples within SAME (mean and standard deviation), the product's
fitted mean within MEAN and its fitted standard deviation within FIT: the fit
is the distribution under the kit's Gaussian, and the raw figure that of COUNT
draws, whose standard deviation alone spreads by about 1 / sqrt(2 COUNT), 9% at
60. The rise and fall means differ by 25% here, and taking another way for an
edge, or exchanging the edges, moves the standard deviation by more than SAME;
a factor of 2 in the fit passes FIT by far.
"""

import numpy as np
import pytest

from oxsigma import cells, decks, libread, montecarlo, ngspice, stats

from test_second_simulation import Direct

SLEW, LOAD = 0.122474, 0.00356533
SAME = 0.02
MEAN = 0.02
FIT = 0.25
COUNT = 60
VDD = 1.8


def second_deck(kit, netlist, section, count, side):
    ramp = SLEW * 1e-9 / 0.6
    levels = {pin: ("vpwr" if level else "0") for pin, level in side.items()}
    lines = ["* second simulation of mux2i_1 S->Y: both edges in one run, delays by trig and targ",
             f'.lib "{kit.models}" {section}', ".include cell.sp", ".option seed=11", ".option temp=25",
             f"vdd vpwr 0 {VDD}", f"vin s 0 pulse(0 {VDD} 0.1n {ramp:.6e} {ramp:.6e} 3n 10n)"]
    for i in range(count):
        # ports: A0 A1 S VGND VNB VPB VPWR Y
        lines += [f"xd{i} {levels['A0']} {levels['A1']} s 0 0 vpwr vpwr out{i} sky130_fd_sc_hd__mux2i_1",
                  f"cd{i} out{i} 0 {LOAD * 1e-12:.6e}"]
    lines += [".control", "tran 0.5p 6.3n 0 0.5p"]
    half = VDD / 2
    for i in range(count):
        # the output edge that follows each input edge is measured whichever way it goes
        lines += [f"meas tran srise{i} trig v(s) val={half} rise=1 targ v(out{i}) val={half} cross=1",
                  f"meas tran sfall{i} trig v(s) val={half} fall=1 targ v(out{i}) val={half} cross=2"]
    lines += ["print @m.xd0.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def both(kit, corner, tmp_path_factory, needs_ngspice):
    folder = tmp_path_factory.mktemp("second_mux")
    cell, netlist, _, _ = montecarlo.describe(kit, corner, "mux2i_1")
    arc = next(a for a in cells.arcs(cell) if a.related == "S")
    benches = [decks.bench_for(cell, arc, kit.full_name, k) for k in range(len(arc.states))]
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    engine = montecarlo.Characteriser(kit, corner, Direct(folder, kit.models), header, samples=COUNT)
    point = decks.Point(0, SLEW, LOAD, 25.0, VDD)
    nominals = [engine.nominal(bench, [point], netlist) for bench in benches]
    pair = (SLEW, LOAD)
    combined = montecarlo.combine(montecarlo.ways_of(benches), [{pair: n[0]} for n in nominals], pair)
    device_shifts = engine.device_shifts(cell)
    product, ways = {}, {}
    for edge in ("rise", "fall"):
        state, number = combined[edge]["ways"]["delay"]
        ways[edge] = (arc.states[state].side, "rise" if number == 1 else "fall")
        samples, failed, probes = engine.montecarlo(benches[state], [point], nominals[state], netlist, [LOAD],
                                                    numbers=(number,))
        assert failed == {0: 0}
        shifts, unread = montecarlo.threshold_shifts(benches[state], device_shifts, probes,
                                                     montecarlo.subdeck_counts(COUNT, len(cell.devices)), engine.seed)
        assert unread == []
        delays = np.array([samples[0][number][k]["delay"] for k in range(COUNT)])
        product[edge] = stats.point_stats(delays * 1e9, shifts, nominals[state][0][number]["delay"] * 1e9,
                                          nominals[state][0][number]["offset"] * 1e9)
    second = {}
    for k, state in enumerate(arc.states):
        for section in ("tt_mm", "tt"):
            count = COUNT if section == "tt_mm" else 1
            run = folder / f"second_{k}_{section}"
            run.mkdir()
            (run / "cell.sp").write_text(netlist)
            values = ngspice.run(second_deck(kit, netlist, section, count, state.side), run).values
            for input_edge in ("rise", "fall"):
                output = state.edges[input_edge]
                second[(k, input_edge, section)] = (output, np.array(
                    [values[f"s{input_edge}{i}"] for i in range(count)]) * 1e9)
    return arc, product, ways, second


def _slowest_second(arc, second, edge):
    """The way to `edge` of greatest nominal delay in the second simulation."""
    options = [(second[(k, i, "tt")][1][0], k, i) for k in range(len(arc.states)) for i in ("rise", "fall")
               if second[(k, i, "tt")][0] == edge]
    delay, k, input_edge = max(options)
    return k, input_edge


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_second_simulation_picks_the_same_way(both, edge):
    arc, _, ways, second = both
    k, input_edge = _slowest_second(arc, second, edge)
    assert ways[edge] == (arc.states[k].side, input_edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_mean_and_sigma_agree_with_the_second_simulation(both, edge):
    arc, product, _, second = both
    k, input_edge = _slowest_second(arc, second, edge)
    raw = second[(k, input_edge, "tt_mm")][1]
    assert product[edge].nominal == pytest.approx(second[(k, input_edge, "tt")][1][0], rel=0.01)
    assert product[edge].sample_mean == pytest.approx(np.mean(raw), rel=SAME)
    assert product[edge].sample_std == pytest.approx(np.std(raw, ddof=1), rel=SAME)
    assert product[edge].fitted.mean == pytest.approx(np.mean(raw), rel=MEAN)
    assert product[edge].fitted.std == pytest.approx(np.std(raw, ddof=1), rel=FIT)


# Cases as first written, kept as listed misses. The first two took the inv_1 test's bounds for 200 draws
# and did not allow for the spread of the raw figures of COUNT draws; the third took the mean's gap for
# sampling, where the two deck forms differ by about 1% in delay on the same draws (rise +0.76%).
def _miss(edge, reason):
    return pytest.param(edge, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}"))


@pytest.mark.parametrize("edge", [_miss("rise", "fitted std 0.002454 ns against 0.002053 ns raw (+19.5%) over "
                                                "60 draws, past 10%"), "fall"])
def test_fitted_std_within_ten_percent_of_sixty_draws(both, edge):
    arc, product, _, second = both
    k, input_edge = _slowest_second(arc, second, edge)
    raw = second[(k, input_edge, "tt_mm")][1]
    assert product[edge].fitted.std == pytest.approx(np.std(raw, ddof=1), rel=0.10)


@pytest.mark.parametrize("edge", ["rise", _miss("fall", "fitted mean 0.12998 ns against 0.12860 ns raw (+1.07%), "
                                                        "past 1%")])
def test_fitted_mean_within_one_percent(both, edge):
    arc, product, _, second = both
    k, input_edge = _slowest_second(arc, second, edge)
    raw = second[(k, input_edge, "tt_mm")][1]
    assert product[edge].fitted.mean == pytest.approx(np.mean(raw), rel=0.01)


@pytest.mark.parametrize("edge", [_miss("rise", "fitted mean 1.30 ps from the raw mean, past three standard errors "
                                                "(0.80 ps)"),
                                  _miss("fall", "fitted mean 1.38 ps from the raw mean, past three standard errors "
                                                "(1.00 ps)")])
def test_fitted_mean_within_three_standard_errors(both, edge):
    arc, product, _, second = both
    k, input_edge = _slowest_second(arc, second, edge)
    raw = second[(k, input_edge, "tt_mm")][1]
    assert abs(product[edge].fitted.mean - np.mean(raw)) <= 3 * np.std(raw, ddof=1) / np.sqrt(COUNT)


def test_the_other_way_or_edge_would_show(both):
    """Each edge's standard deviation differs from that of every other way by more than SAME."""
    arc, product, _, second = both
    for edge in ("rise", "fall"):
        chosen = _slowest_second(arc, second, edge)
        for k in range(len(arc.states)):
            for input_edge in ("rise", "fall"):
                if (k, input_edge) == chosen:
                    continue
                other = np.std(second[(k, input_edge, "tt_mm")][1], ddof=1)
                assert abs(other / product[edge].sample_std - 1) > SAME
