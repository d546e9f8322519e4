"""The check of the LVF tables between grid points, and the refinement of the LVF index (oxsigma.between)."""

import json
import math
import re
import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from oxsigma import between
from oxsigma import libread
from oxsigma import liberty
from oxsigma import tables

SLEWS = [1.0, 2.0, 4.0]
LOADS = [1.0, 4.0, 16.0]
TABLE = ("rise", "delay")
WAY = (0, 1)
OTHER = (1, 1)


class Point:
    """Stands for the statistics of one place: every sigma equal, the mean at the nominal value."""

    def __init__(self, sigma, mean=1.0, residual_share=0.01):
        self.fitted = SimpleNamespace(std=sigma, early=sigma, late=sigma, mean=mean)
        self.nominal = 1.0
        self.residual_share = residual_share
        # the plain 200-sample standard deviation, here that of the fit
        self.sample_std = sigma

    @property
    def mean_shift(self):
        return self.fitted.mean - self.nominal

    @property
    def poor_fit(self):
        return self.residual_share > 0.1


def place(sigma, way=WAY, failed=0, mean=1.0, residual_share=0.01):
    found = between.Place(tuple(way), 1.0, 0.0, None, failed)
    found._stats = Point(sigma, mean, residual_share)
    return found


class Checker:
    """Stands for the runs of one arc: each place's sigma from `truth`, its way from `way_of`."""

    def __init__(self, truth, way_of=lambda s, l: WAY, failed=(), residual=None, nominal=None, table=TABLE,
                 scan_truth=None, raw=None):
        self.table = table
        self.truth = truth
        # the scan's first-order sigma, where it differs from the Monte Carlo one
        self.scan_truth = scan_truth or truth
        # the raw references' rows: {pair: [within of std, early, late]}
        self.raw_rows = raw or {}
        self.raw_asked = []
        self.way_of = way_of
        self.failed = set(failed)
        self.residual = residual or {}
        big = [0.001, 1000.0]
        self.arc = SimpleNamespace(tables=(table,), shifts=None, nldm_slews=big, nldm_loads=big,
                                   nldm_delay={e: np.ones((2, 2)) for e in ("rise", "fall")},
                                   nldm_transition={e: np.ones((2, 2)) for e in ("rise", "fall")})
        nominal = nominal or (lambda way: 1.0)
        self.nominals = {state: _Nominals(state, nominal) for state in (0, 1)}
        self.extended = []
        # the estimator's measured error of the class, so that a delay table's bound is 10% less it
        self.margin = 0.0
        self.scanned = []

    def scan(self, wanted):
        """First-order sigma at each lattice point, from the same truth as the places; None at a failed pair."""
        self.scanned += list(wanted)
        return {(pair, way): None if pair in self.failed else self.scan_truth(*pair, way) for pair, way in wanted}

    def raw(self, pair, way, table, written):
        self.raw_asked.append(pair)
        if self.raw_rows[pair] is None:
            raise between.betweenref.BetweenReferenceError(f"{pair}: 3 reference samples failed at share 40")
        rows = [{"statistic": kind, "error": 0.01 if within else 0.2, "decided": True, "undersized": False,
                 "within": within} for kind, within in zip(between.SIGMAS, self.raw_rows[pair])]
        return {"samples": between.RAW_SAMPLES, "rows": rows}

    def places(self, wanted, limit):
        return {(pair, way, table): place(self.truth(*pair, way), way, int(pair in self.failed),
                                          residual_share=self.residual.get(pair, 0.01))
                for pair, way, table in wanted}

    def extend(self, grid, slews, loads, limit):
        self.extended.append((list(slews), list(loads)))
        grid.slews = sorted(set(grid.slews) | set(slews))
        grid.loads = sorted(set(grid.loads) | set(loads))
        for s in grid.slews:
            for l in grid.loads:
                if (s, l) not in grid.places[self.table]:
                    way = self.way_of(s, l)
                    grid.places[self.table][(s, l)] = place(self.truth(s, l, way), way)


class _Nominals(dict):
    def __init__(self, state, nominal):
        super().__init__()
        self.state = state
        self.nominal = nominal

    def __missing__(self, pair):
        return {number: {"delay": self.nominal((self.state, number))} for number in (1, 2)}


def grid_of(checker, slews=SLEWS, loads=LOADS):
    grid = between.Grid(list(slews), list(loads))
    grid.places[checker.table] = {}
    for s in slews:
        for l in loads:
            way = checker.way_of(s, l)
            grid.places[checker.table][(s, l)] = place(checker.truth(s, l, way), way)
    return grid


def centre_of(i, j, slews=SLEWS, loads=LOADS):
    return between.centre(slews[i], slews[i + 1]), between.centre(loads[j], loads[j + 1])


def peak_of(i, j, slews=SLEWS, loads=LOADS, at=(2, 2)):
    """A point of the scan's lattice in cell [i, j], by default its middle in linear units."""
    return (between.scanmod.lattice(slews[i], slews[i + 1])[at[0]],
            between.scanmod.lattice(loads[j], loads[j + 1])[at[1]])


def flat_but(centres):
    """Sigma 1 everywhere, except at the given centres."""
    def truth(s, l, way):
        return centres.get((s, l), 1.0)
    return truth


# the bilinear value at a centre, against the arithmetic written out in the test


def test_the_bilinear_value_at_the_centre_of_the_last_cell_of_a_table_whose_corners_all_differ():
    slews, loads = [0.01, 0.04, 0.16], [0.001, 0.004, 0.016]
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]]
    s, l = between.centre(0.04, 0.16), between.centre(0.004, 0.016)
    assert (s, l) == (0.08, 0.008)
    # u = (0.08 - 0.04) / 0.12 = 1/3 and v = (0.008 - 0.004) / 0.012 = 1/3 in the last cell, whose corners are
    # 5, 9, 8 and 15: (4/9) 5 + (2/9) 9 + (2/9) 8 + (1/9) 15 = 69/9
    assert tables.bilinear(slews, loads, values, s, l) == pytest.approx(69 / 9, rel=1e-12)
    # off the grid in the first cell: centre (0.02, 0.002), u = 1/3, v = 1/3 between 1, 3, 2 and 5
    s, l = between.centre(0.01, 0.04), between.centre(0.001, 0.004)
    assert tables.bilinear(slews, loads, values, s, l) == pytest.approx((4 * 1 + 2 * 3 + 2 * 2 + 5) / 9, rel=1e-12)


def test_the_centre_is_the_geometric_mean():
    assert between.centre(0.01, 0.04) == 0.02
    for low, high in ((0.0, 1.0), (2.0, 1.0), (1.0, 1.0)):
        with pytest.raises(between.BetweenError):
            between.centre(low, high)


def _opensta_table_value(tmp_path, slew, load):
    lib = tmp_path / "t.lib"
    lib.write_text("""library (t) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA"; capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  lu_table_template (t3) {
    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3"); index_2 ("1, 2, 3");
  }
  cell (x) {
    pin (A) { direction : input; capacitance : 0; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t3) { index_1 ("0.01, 0.04, 0.16"); index_2 ("0.001, 0.004, 0.016");
          values ("1, 2, 4", "3, 5, 8", "6, 9, 15"); }
        cell_fall (t3) { index_1 ("0.01, 0.04, 0.16"); index_2 ("0.001, 0.004, 0.016");
          values ("1, 2, 4", "3, 5, 8", "6, 9, 15"); }
        rise_transition (t3) { index_1 ("0.01, 0.04, 0.16"); index_2 ("0.001, 0.004, 0.016");
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1"); }
        fall_transition (t3) { index_1 ("0.01, 0.04, 0.16"); index_2 ("0.001, 0.004, 0.016");
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1"); }
      }
    }
  }
}
""")
    (tmp_path / "t.v").write_text("module top (a, y); input a; output y; x u1 (.A(a), .Y(y)); endmodule\n")
    (tmp_path / "t.tcl").write_text(f"""read_liberty {lib}
read_verilog {tmp_path / 't.v'}
link_design top
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 8
""")
    done = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "t.tcl")], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.I), done.stdout + done.stderr
    return [float(v) for v in re.findall(r"Table value = ([-0-9.e]+)", done.stdout)]


def test_opensta_reads_the_centre_of_a_table_whose_corners_all_differ_as_our_bilinear_value(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    found = _opensta_table_value(tmp_path, 0.08, 0.008)
    # the first table value of the arc is its delay (cell_rise or cell_fall, both hold the same table)
    assert found, "OpenSTA printed no table value"
    ours = tables.bilinear([0.01, 0.04, 0.16], [0.001, 0.004, 0.016],
                           [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]], 0.08, 0.008)
    assert found[0] == pytest.approx(ours, rel=1e-6)


# the bounds


@pytest.mark.parametrize("direct, inside", [(1 / 1.0999, True), (1 / 1.1001, False), (1 / 0.9001, True),
                                            (1 / 0.8999, False)])
def test_a_sigma_just_past_ten_percent_misses_and_one_just_inside_does_not(direct, inside):
    judged = between.judge({"std": 1.0, "early": 1.0, "late": 1.0, "mean": 1.0},
                           {"std": direct, "early": direct, "late": direct, "mean": 1.0})
    assert judged["missed"] is (not inside)


@pytest.mark.parametrize("kind", ["std", "early", "late"])
def test_each_sigma_is_judged(kind):
    direct = {"std": 1.0, "early": 1.0, "late": 1.0, "mean": 1.0}
    bilinear = dict(direct, **{kind: 1.2})
    assert between.judge(bilinear, direct)["missed"]


@pytest.mark.parametrize("direct, bilinear, missed", [
    (1.0, 1.0499, False), (1.0, 1.0501, True), (1.0, 0.9501, False), (1.0, 0.9499, True),
    # below 40 ps, 2 ps is the larger bound
    (0.01, 0.01199, False), (0.01, 0.01201, True)])
def test_a_mean_just_past_five_percent_or_two_picoseconds_misses(direct, bilinear, missed):
    sigmas = {"std": 1.0, "early": 1.0, "late": 1.0}
    judged = between.judge(dict(sigmas, mean=bilinear), dict(sigmas, mean=direct))
    assert judged["missed"] is missed


def test_a_sigma_that_is_not_positive_cannot_be_judged():
    with pytest.raises(between.BetweenError):
        between.judge({"std": 1.0, "early": 1.0, "late": 1.0, "mean": 1.0},
                      {"std": 0.0, "early": 1.0, "late": 1.0, "mean": 1.0})


# the refinement


def test_a_centre_just_past_ten_percent_adds_its_point_and_one_just_inside_does_not():
    c = peak_of(0, 0)
    checker = Checker(flat_but({c: 1 / 1.1001}))
    grid, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["rounds"] == [{"slews": [c[0]], "loads": [c[1]]}]
    assert record["failed"] is None
    assert c[0] in grid.slews and c[1] in grid.loads
    checker = Checker(flat_but({c: 1 / 1.0999}))
    grid, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["rounds"] == [] and record["failed"] is None
    assert grid.slews == SLEWS and grid.loads == LOADS


@pytest.mark.parametrize("low, high", [(0.8, 0.6), (0.6, 0.8)])
def test_two_missed_centres_add_both_points_in_either_order(low, high):
    first, second = peak_of(0, 0), peak_of(1, 1)
    checker = Checker(flat_but({first: low, second: high}))
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["rounds"][0] == {"slews": [first[0], second[0]], "loads": [first[1], second[1]]}
    asked = [([s], [l]) for s, l in (first, second)]
    assert between.additions(asked[::-1]) == between.additions(asked)


def test_a_delay_table_that_still_misses_after_the_last_round_is_left_out_with_its_errors(monkeypatch):
    # the point budget is set out of reach, so that the rounds alone stop the refinement
    monkeypatch.setattr(between, "POINT_FACTOR", 100)
    # the centre of every cell misses by 30%, however small the cell
    def truth(s, l, way):
        return 1.0 if s in checker_points["slews"] and l in checker_points["loads"] else 1 / 1.3
    checker_points = {"slews": set(SLEWS), "loads": set(LOADS)}
    checker = Checker(truth)
    grid = grid_of(checker)

    original = checker.extend

    def extend(grid, slews, loads, limit):
        checker_points["slews"].update(slews)
        checker_points["loads"].update(loads)
        original(grid, slews, loads, limit)
    checker.extend = extend
    _, record = between.refine(checker, grid, 0.1, rounds=2)
    assert len(record["rounds"]) == 2
    # the arc is kept, and the missed table's LVF tables are left out with the reason that stopped it first
    assert record["failed"] is None
    reasons = record["left_out_tables"]["rise delay"]
    assert reasons[0] == "after 2 rounds of LVF index refinement" and "+30.0%" in reasons[1]
    assert all("round 2's cell" in line for line in reasons[1:])


def test_a_transition_table_that_misses_adds_its_point_as_a_delay_table_does():
    c = centre_of(1, 1)
    checker = Checker(flat_but({c: 0.5}), table=("fall", "transition"))
    grid, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["rounds"][0] == {"slews": [c[0]], "loads": [c[1]]} and record["failed"] is None
    checker = Checker(flat_but({c: 1 / 1.0999}), table=("fall", "transition"))
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["rounds"] == [] and record["left_out_tables"] == {}


def test_a_transition_table_left_out_already_adds_no_point_and_stays_out():
    c = centre_of(1, 1)
    checker = Checker(flat_but({c: 0.5}), table=("fall", "transition"))
    checker.engine = SimpleNamespace(settled=lambda arc, table: "its class missed a transition reference")
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["rounds"] == [] and record["failed"] is None
    assert list(record["left_out_tables"]) == ["fall transition"]
    assert "cell [1, 1]" in record["left_out_tables"]["fall transition"][0]


def test_a_transition_table_that_still_misses_after_the_rounds_is_left_out_and_keeps_its_arc():
    # every centre misses, in every round
    checker = Checker(lambda s, l, way: 1.0 if (s in SLEWS and l in LOADS) else 0.5, table=("fall", "transition"))
    _, record = between.refine(checker, grid_of(checker), 0.1, rounds=1)
    assert len(record["rounds"]) == 1 and record["failed"] is None
    assert list(record["left_out_tables"]) == ["fall transition"]


def test_a_transition_centre_with_a_failed_sample_leaves_its_table_out():
    c = centre_of(0, 0)
    checker = Checker(flat_but({}), failed={c}, table=("rise", "transition"))
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["failed"] is None and "undecided" in record["left_out_tables"]["rise transition"][0]


def test_a_centre_with_a_failed_sample_fails_the_check_rather_than_passing_it():
    c = peak_of(1, 0)
    checker = Checker(flat_but({}), failed={c})
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["failed"] and "undecided" in record["failed"][0] and "failed" in record["failed"][0]
    assert record["rounds"] == []


@pytest.mark.parametrize("share, decided", [(0.0999, True), (0.1001, False)])
def test_a_centre_fit_just_past_the_class_limit_cannot_decide_the_check(share, decided):
    # the sigma there differs by 1%, so that the scan puts the check there, within the bound
    c = peak_of(0, 1)
    checker = Checker(flat_but({c: 0.99}), residual={c: share})
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert (record["failed"] is None) is decided


def two_ways(s, l):
    """Slews below 2 take one way and slews above it another, so the cells of the first slew interval straddle."""
    return WAY if s < 2.0 else OTHER


def test_a_cell_whose_corners_take_two_ways_straddles_and_is_never_refined():
    c = centre_of(0, 0)
    checker = Checker(flat_but({c: 0.5}), way_of=two_ways)
    _, record = between.refine(checker, grid_of(checker), 0.1)
    first = [item for item in record["checks"] if item["cell"] == [0, 0]][0]
    assert first["straddles"] and first["missed"]
    assert sorted(tuple(entry["way"]) for entry in first["ways"]) == [WAY, OTHER]
    assert record["rounds"] == [] and record["failed"] is None


def test_a_cell_whose_corners_share_a_way_is_refined():
    c = peak_of(1, 1)
    checker = Checker(flat_but({c: 0.5}), way_of=two_ways)
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["rounds"] and record["rounds"][0] == {"slews": [c[0]], "loads": [c[1]]}


@pytest.mark.parametrize("slower", [WAY, OTHER])
def test_a_straddling_cell_is_judged_on_the_way_of_larger_nominal_value_in_either_order(slower):
    c = centre_of(0, 0)

    def truth(s, l, way):
        # the two ways' direct values differ at the centre
        return {WAY: 0.5, OTHER: 1.0}[way] if (s, l) == c else 1.0
    checker = Checker(truth, way_of=two_ways, nominal=lambda way: 2.0 if tuple(way) == slower else 1.0)
    record = between.check_cells(checker, grid_of(checker), [(0, 0, 1.0, 2.0, 1.0, 4.0)], 0.1)[0]
    assert tuple(record["centre_way"]) == slower
    assert record["missed"] is (slower == WAY)


def test_a_listed_centre_that_misses_fails_and_one_that_holds_passes():
    c = peak_of(1, 1)
    checker = Checker(flat_but({c: 0.5}))
    checker.key = "x"
    record = {"checks": [], "failed": None, "rounds": [], "left_out_tables": {}}
    between.check_listed(checker, grid_of(checker), record, [(-1, -1)], 0.1)
    assert record["failed"] and "cell [1, 1]" in record["failed"][0]
    record = {"checks": [], "failed": None, "rounds": [], "left_out_tables": {}}
    between.check_listed(checker, grid_of(checker), record, [(0, 0)], 0.1)
    assert record["failed"] is None and len(record["checks"]) == 1
    with pytest.raises(between.BetweenError):
        between.check_listed(checker, grid_of(checker), record, [(2, 0)], 0.1)


# the committed index and the listed centres


def test_a_missing_or_garbled_index_fails(tmp_path):
    with pytest.raises(between.BetweenError):
        between.read_index(tmp_path / "none.json")
    passed = '"outcome": {"status": "passed"}'
    for text in ("{", '{"arcs": {}}', '{"arcs": {"x A->Y": {"slews": [1], "loads": [1], "rounds": [], ' + passed + '}}}',
                 '{"arcs": {"x A->Y": {"slews": ["a"], "loads": [1], "rounds": [], "left_out_tables": {}, '
                 + passed + '}}}',
                 '{"arcs": {"x A->Y": {"slews": [1], "loads": [1], "rounds": [{"slews": [2]}], '
                 '"left_out_tables": {}, ' + passed + '}}}',
                 '{"arcs": {"x A->Y": {"slews": [1], "loads": [1], "rounds": [], "left_out_tables": {"a": 1}, '
                 + passed + '}}}',
                 '{"arcs": {"x A->Y": {"slews": [1], "loads": [1], "rounds": [], '
                 '"left_out_tables": {"fall slope": []}, ' + passed + '}}}'):
        path = tmp_path / "index.json"
        path.write_text(text)
        with pytest.raises(between.BetweenError):
            between.read_index(path)


def test_a_missing_or_garbled_centre_list_fails(tmp_path, kit):
    with pytest.raises(between.BetweenError):
        between.read_centres(tmp_path / "none.json", kit)
    for text in ("[", '[{"cell": "inv_1", "arc": "A->Y"}]', '[{"cell": "inv_1", "arc": "A->Y", "cell_index": [1]}]',
                 '[{"cell": "inv_1", "arc": "A->Y", "cell_index": [1.5, 0]}]'):
        path = tmp_path / "centres.json"
        path.write_text(text)
        with pytest.raises(between.BetweenError):
            between.read_centres(path, kit)


def test_the_index_is_written_and_read_back_with_each_arc_s_outcome(tmp_path):
    records = {"sky130_fd_sc_hd__inv_1 A->Y": {"base_slews": SLEWS, "base_loads": LOADS,
                                                "rounds": [{"slews": [1.41421356], "loads": [2.0]}],
                                                "left_out_tables": {"fall transition": ["why"]},
                                                "checks": [{"cell": [0, 0]}], "failed": None},
               "sky130_fd_sc_hd__inv_1 B->Y": {"base_slews": SLEWS, "base_loads": LOADS, "rounds": [],
                                                "checks": [{"cell": [0, 0]}], "failed": ["cell [0, 0] misses"]},
               "sky130_fd_sc_hd__nor2_2 A->Y": {"base_slews": SLEWS, "base_loads": LOADS, "rounds": [], "checks": [],
                                                 "failed": None, "skipped": "its reference missed"}}
    path = tmp_path / "index.json"
    between.write_index(path, records, "test")
    index = between.read_index(path)
    assert index["sky130_fd_sc_hd__inv_1 A->Y"]["rounds"][0]["loads"] == [2.0]
    assert index["sky130_fd_sc_hd__inv_1 A->Y"]["outcome"] == {"status": "passed"}
    assert index["sky130_fd_sc_hd__inv_1 B->Y"]["outcome"] == {"status": "failed", "reasons": ["cell [0, 0] misses"]}
    assert index["sky130_fd_sc_hd__nor2_2 A->Y"]["outcome"] == {"status": "not checked",
                                                                 "reason": "its reference missed"}
    assert json.loads(path.read_text())["generated_by"] == "test"


def test_a_record_with_no_check_and_no_reason_writes_no_index():
    records = {"sky130_fd_sc_hd__inv_1 A->Y": {"base_slews": SLEWS, "base_loads": LOADS, "rounds": [], "checks": [],
                                                "failed": None, "left_out_tables": {}}}
    with pytest.raises(between.BetweenError, match="no outcome"):
        between.write_index(None, records, "test")


# a refined arc in the Liberty


def test_a_refined_arc_writes_lvf_tables_whose_index_lists_the_added_points_in_order(kit, tmp_path):
    from test_writer_proof import refined_cell, synthetic_cell
    arc = synthetic_cell().arcs[0]
    added_slew, added_load = between.centre(0.01, 0.1), between.centre(0.01, 0.1)
    # the added points carry the samples of their nearest kit point, scaled, so that every value is new
    data = refined_cell([added_slew], [added_load])
    refined = data.arcs[0]
    assert refined.slews == [0.01, added_slew, 0.1] and refined.loads == [0.001, 0.01, added_load, 0.1]
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    corner = SimpleNamespace(name="tt_025C_1v80", vdd=1.8, temp=25.0)
    path = tmp_path / "refined.lib"
    liberty.write(path, corner, header, [(data, {refined.key: refined.statistics})], "test")
    text = path.read_text()
    for group in ("ocv_sigma_cell_rise", "ocv_std_dev_fall_transition", "ocv_skewness_cell_fall",
                  "ocv_mean_shift_rise_transition"):
        block = re.search(group + r' \("[^"]+"\) \{.*?index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)', text, re.S)
        assert [float(v) for v in block.group(1).split(", ")] == refined.slews
        assert [float(v) for v in block.group(2).split(", ")] == refined.loads
    # the nominal tables keep their own index
    block = re.search(r'cell_rise \("[^"]+"\) \{\s*index_1 \("([^"]+)"\)', text)
    assert [float(v) for v in block.group(1).split(", ")] == arc.nldm_slews
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"sta::set_pocv_mode normal\nread_liberty {path}\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not re.search(r"warning|error", done.stdout + done.stderr, re.I), \
        done.stdout + done.stderr
    # the writer proof finds the kit's points past the added ones and compares every value there
    from oxsigma import proof
    points = [{"cell": "sky130_fd_sc_hd__inv_1", "related": "A", "output": "Y", "kit_index": index}
              for index in ([0, 0], [1, 2], [0, 1])]
    failures, compared, _ = proof.prove_writer(path, [(data, None)], points)
    assert failures == [] and compared == 3 * 24


def test_a_left_out_transition_table_is_not_written_and_its_nominal_table_is(kit, tmp_path):
    from test_writer_proof import synthetic_cell
    data = synthetic_cell()
    arc = data.arcs[0]
    arc.between = {"left_out_tables": {"fall transition": ["why"]}}
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    corner = SimpleNamespace(name="tt_025C_1v80", vdd=1.8, temp=25.0)
    path = tmp_path / "out.lib"
    liberty.write(path, corner, header, [(data, {arc.key: liberty.arc_statistics(arc)})], "test")
    text = path.read_text()
    assert "fall_transition (" in text and "ocv_sigma_rise_transition" in text
    assert "ocv_sigma_fall_transition" not in text and "ocv_std_dev_fall_transition" not in text
    from oxsigma import proof
    points = [{"cell": "sky130_fd_sc_hd__inv_1", "related": "A", "output": "Y", "kit_index": [1, 2]}]
    failures, _, _ = proof.prove_writer(path, [(data, None)], points, ["sky130_fd_sc_hd__inv_1 A->Y/fall_transition"])
    assert failures == []
    # without the entry, the proof misses the tables
    failures, _, _ = proof.prove_writer(path, [(data, None)], points, [])
    assert failures and all("fall_transition" in line for line in failures)


def test_an_arc_left_out_already_runs_neither_centres_nor_added_points(monkeypatch):
    from test_writer_proof import synthetic_cell
    arc = synthetic_cell().arcs[0]
    arc.choice = {table: {(i, j): WAY for i in range(len(arc.slews)) for j in range(len(arc.loads))}
                  for table in arc.tables}
    arc.statistics = {}

    class Untouched:
        def __getattr__(self, name):
            raise AssertionError(f"the checker of a left-out arc was asked for {name}")
    monkeypatch.setattr(between, "Checker", lambda *args: Untouched())
    key = f"{arc.cell} {arc.key}"
    index = {key: {"slews": arc.slews, "loads": arc.loads, "rounds": [{"slews": [0.03], "loads": [0.003]}],
                   "left_out_tables": {}}}
    for setting in (between.Setting(index=index, check="listed", centres={key: [(0, 0)]}),
                    between.Setting(check="all")):
        found = between.apply(None, arc.cell, None, arc, None, None, setting, reason="its reference missed")
        assert found.between["skipped"] == "its reference missed"
        assert found.slews == arc.slews and found.loads == arc.loads


@pytest.mark.parametrize("factor, refined", [(16 / 9, True), (15.99 / 9, False)])
def test_a_round_past_the_point_budget_is_not_run_and_the_table_is_left_out(monkeypatch, factor, refined):
    # one missed centre takes the 3 by 3 index to 4 by 4 points: a budget of 16 points holds it, one of 15.99 not
    monkeypatch.setattr(between, "POINT_FACTOR", factor)
    c = peak_of(0, 0)
    checker = Checker(flat_but({c: 1 / 1.1001}))
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert bool(record["rounds"]) is refined
    assert record["failed"] is None
    assert ("rise delay" not in record["left_out_tables"]) is refined
    if not refined:
        reasons = record["left_out_tables"]["rise delay"]
        assert "4 x 4 points, past 15.99" in reasons[0] and "cell [0, 0]" in reasons[1]


def test_an_undecided_delay_check_at_the_point_budget_still_fails_the_arc(monkeypatch):
    # a failed sample at one cell's check and a miss at another's: the undecided check fails the arc first
    monkeypatch.setattr(between, "POINT_FACTOR", 1)
    checker = Checker(flat_but({peak_of(0, 0): 0.5}), failed={peak_of(1, 1)})
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["failed"] and "undecided" in record["failed"][0]
    assert "rise delay" not in record["left_out_tables"]


# each arc's outcome in the committed LVF index (design review DR31)


def _synthetic_arc():
    from test_writer_proof import synthetic_cell
    data = synthetic_cell()
    arc = data.arcs[0]
    arc.choice = {table: {(i, j): WAY for i in range(len(arc.slews)) for j in range(len(arc.loads))}
                  for table in arc.tables}
    arc.statistics = liberty.arc_statistics(arc)
    return data, arc


def _index_of(tmp_path, arc, record):
    path = tmp_path / "index.json"
    between.write_index(path, {f"{arc.cell} {arc.key}": record}, "test")
    return between.read_index(path)


def test_an_arc_that_fails_refine_is_left_out_again_with_the_same_reasons_when_replayed(tmp_path, monkeypatch):
    from oxsigma import cli, montecarlo
    data, arc = _synthetic_arc()
    # a check with a failed sample cannot be decided, so the arc fails
    checker = Checker(flat_but({}), failed={peak_of(0, 0, arc.slews, arc.loads)})
    _, record = between.refine(checker, grid_of(checker, arc.slews, arc.loads), 0.1)
    assert record["failed"]
    index = _index_of(tmp_path, arc, record)
    replayed = between.apply(None, arc.cell, None, arc, None, None, between.Setting(index=index))
    assert replayed.between["failed"] == record["failed"]
    data.arcs = [replayed]
    left_out = cli.arc_omissions(data, {arc.key: arc.statistics})
    reason = left_out[f"{arc.cell} {arc.key}"]
    assert "; ".join(record["failed"]) in reason and "in the run that wrote the LVF index" in reason
    assert montecarlo.misses(data)
    # the same in a run that checks listed centres of the index: the arc is reported, not checked
    listed = between.Setting(index=index, check="listed", centres={f"{arc.cell} {arc.key}": [(0, 0)]})
    replayed = between.apply(None, arc.cell, None, arc, None, None, listed)
    assert replayed.between["failed"] == record["failed"] and replayed.between["checks"] == []


def test_an_arc_that_the_index_did_not_check_is_left_out_when_replayed(tmp_path):
    from oxsigma import cli
    data, arc = _synthetic_arc()
    record = {"base_slews": arc.slews, "base_loads": arc.loads, "rounds": [], "checks": [], "failed": None,
              "skipped": "its raw reference missed"}
    index = _index_of(tmp_path, arc, record)
    replayed = between.apply(None, arc.cell, None, arc, None, None, between.Setting(index=index))
    data.arcs = [replayed]
    reason = cli.arc_omissions(data, {arc.key: arc.statistics})[f"{arc.cell} {arc.key}"]
    assert "did not check" in reason and "its raw reference missed" in reason


def test_an_arc_that_passed_replays_its_rounds(tmp_path, monkeypatch):
    data, arc = _synthetic_arc()
    added = {"slews": [between.centre(0.01, 0.1)], "loads": [between.centre(0.001, 0.01)]}
    record = {"base_slews": arc.slews, "base_loads": arc.loads, "rounds": [added], "checks": [{"cell": [0, 0]}],
              "failed": None}
    index = _index_of(tmp_path, arc, record)
    extended = []

    class Extends:
        key = "x"

        def extend(self, grid, slews, loads, limit):
            extended.append((slews, loads))
    monkeypatch.setattr(between, "Checker", lambda *args: Extends())
    replayed = between.apply(None, arc.cell, None, arc, None, None, between.Setting(index=index))
    assert extended == [(added["slews"], added["loads"])]
    assert replayed.between["failed"] is None and replayed.between["index_outcome"] == {"status": "passed"}


def test_an_index_entry_without_an_outcome_fails_with_a_clear_error(tmp_path):
    data, arc = _synthetic_arc()
    entry = {"slews": arc.slews, "loads": arc.loads, "rounds": [], "left_out_tables": {}}
    path = tmp_path / "index.json"
    path.write_text(json.dumps({"generated_by": "test", "arcs": {f"{arc.cell} {arc.key}": entry}}))
    with pytest.raises(between.BetweenError, match="carries no outcome"):
        between.read_index(path)
    with pytest.raises(between.BetweenError, match="carries no outcome"):
        between.apply(None, arc.cell, None, arc, None, None,
                      between.Setting(index={f"{arc.cell} {arc.key}": entry}))


@pytest.mark.parametrize("found", [{"status": "passed", "reasons": ["x"]}, {"status": "failed", "reasons": []},
                                   {"status": "failed", "reasons": "x"}, {"status": "not checked"},
                                   {"status": "held"}, "passed"])
def test_a_garbled_outcome_fails(found):
    with pytest.raises(between.BetweenError, match="garbled outcome"):
        between.read_outcome("x A->Y", found)


# an arc that the committed LVF index lacks (fa_1 and ebufn_8 in the index of the four-cell library run)

def _lacking(arc):
    """An index whose one entry is another cell's, and the reason that leaves the arc out."""
    entry = {"slews": arc.slews, "loads": arc.loads, "rounds": [], "left_out_tables": {},
             "outcome": {"status": "passed"}}
    reason = (f"the committed LVF index has no entry for {arc.cell} {arc.key}, so nothing says that its LVF tables "
              "hold between grid points")
    return {"sky130_fd_sc_hd__nor2_2 A->Y": entry}, reason


class NoChecker:
    def __getattr__(self, name):
        raise AssertionError(f"the checker of an arc that the index lacks was asked for {name}")


@pytest.mark.parametrize("mode", ["replay", "listed", "left out already"])
def test_an_arc_that_the_index_lacks_is_left_out_with_its_reason_through_the_stage(monkeypatch, mode):
    from oxsigma import cli
    data, arc = _synthetic_arc()
    arc.refinement = [{"round": 0, "worst_share_of_bound": 0.5, "split_slews": [], "split_loads": []}]
    monkeypatch.setattr(between, "Checker", lambda *args: NoChecker())
    index, reason = _lacking(arc)
    key = f"{arc.cell} {arc.key}"
    setting = {"replay": between.Setting(index=index),
               "listed": between.Setting(index=index, check="listed", centres={key: [(0, 0)]}),
               "left out already": between.Setting(index=index, skip=lambda *args: {arc.key: "its reference missed"})}
    plans = {arc.key: SimpleNamespace(benches=[])}
    data.arcs = between.stage(setting[mode])(None, data.name, plans, data, None, None)
    found = data.arcs[0]
    assert found.between["failed"] == [reason] and found.between["checks"] == []
    assert found.slews == arc.slews and found.loads == arc.loads
    omitted = cli.arc_omissions(data, {arc.key: found.statistics})
    assert reason in omitted[key]
    # the cell's one output keeps no combinational arc, so the cell stays out whole
    assert cli.written_arcs(data, {}, omitted) is None


def test_an_arc_that_the_index_lacks_is_reported_as_left_out_by_it():
    from oxsigma import report
    _, arc = _synthetic_arc()
    index, reason = _lacking(arc)
    found = between.apply(None, arc.cell, None, arc, None, None, between.Setting(index=index))
    summary = between.summary(found.between, found.slews, found.loads)
    assert report.between_result(summary) == "left out: the committed LVF index has no entry for it"
    lines = report._between_markdown({"between": {f"{arc.cell} {arc.key}": summary}})
    assert f"- {arc.cell} {arc.key}: {reason}" in lines


def test_a_listed_centre_of_an_arc_that_the_index_lacks_fails():
    _, arc = _synthetic_arc()
    index, _ = _lacking(arc)
    key = f"{arc.cell} {arc.key}"
    found = between.apply(None, arc.cell, None, arc, None, None,
                          between.Setting(index=index, check="listed", centres={key: [(0, 0)]}))
    decided = _listed(Checker(flat_but({})), [(0, 0)])
    lines, passed = between.listed_verdict({key: found.between, "b A->Y": decided}, {key: [(0, 0)], "b A->Y": [(0, 0)]})
    assert not passed
    assert f"MISS between grid points: {key}: the listed centres name an arc that the committed LVF index lacks, so " \
           "none of them can be checked" in lines


# the outcomes of an index whose run's cache is not at hand, from its report and left-out list

def _committed(folder=None):
    """The LVF index, its outcome-free copy, its run's note, corner report and left-out list: those committed
    for tt_025C_1v80, or those of the fixture folder (a library run with a failed arc)."""
    from pathlib import Path
    from oxsigma import pending
    root = Path(__file__).resolve().parents[1]
    places = ((root / "liberty", root / "reports") if folder is None else (root / "tests" / "cases" / folder,) * 2)
    path = places[0] / "tt_025C_1v80.lvf_index.json"
    data = json.loads(path.read_text())
    index = between.read_index(path)
    bare = {key: {k: v for k, v in entry.items() if k != "outcome"} for key, entry in index.items()}
    report = (places[1] / "tt_025C_1v80.md").read_text()
    omitted = pending.read_omitted_reasons(places[0] / "tt_025C_1v80.omitted")
    return index, bare, data["generated_by"], report, omitted


# the library run of commit d0fec7f, the last whose index holds a failed arc (fa_1 A->COUT)
FAILED_RUN = "between_d0fec7f"


def test_the_committed_index_holds_the_outcomes_that_its_run_s_report_and_left_out_list_give():
    index, bare, note, report, omitted = _committed()
    found = between.outcomes_from_report(bare, note, report, omitted)
    assert found == {key: entry["outcome"] for key, entry in index.items()}
    assert found["sky130_fd_sc_hd__inv_1 A->Y"] == {"status": "passed"}
    assert found["sky130_fd_sc_hd__mux2i_1 S->Y"]["status"] == "not checked"


def test_a_run_s_failed_arc_reads_back_from_its_report_with_its_plain_figures():
    index, bare, note, report, omitted = _committed(FAILED_RUN)
    found = between.outcomes_from_report(bare, note, report, omitted)
    assert found == {key: entry["outcome"] for key, entry in index.items()}
    assert found["sky130_fd_sc_hd__fa_1 A->COUT"]["status"] == "failed"
    # a failed delay centre's reason keeps its plain figures, which follow a '; ' of their own
    assert any("; plain 200-sample std " in reason for reason in found["sky130_fd_sc_hd__fa_1 A->COUT"]["reasons"])


def test_a_failed_arc_s_reasons_read_back_whole_in_both_orders():
    plain = "rise delay at the centre: std +12.0%; plain 200-sample std 0.1 ns at the centre (+11.0%)"
    other = "round 3 would take the LVF index past its budget"
    for reasons in ([plain, other], [other, plain]):
        assert between._reasons("; ".join(reasons)) == reasons
    # a plain part with nothing before it is a reason of its own, never dropped
    assert between._reasons("plain 200-sample std 0.1 ns") == ["plain 200-sample std 0.1 ns"]


def _without(omitted, key):
    return {name: reason for name, reason in omitted.items() if name != key}


def test_outcomes_from_a_report_that_disagrees_with_the_index_or_the_left_out_list_fail():
    _, bare, note, report, omitted = _committed(FAILED_RUN)
    rows = [line for line in report.splitlines()
            if line.startswith(("| sky130_fd_sc_hd__inv_1 A->Y | delay |", "| sky130_fd_sc_hd__inv_1 A->Y | transition |"))]
    assert len(rows) == 2
    dropped, renamed, one = report, report, report.replace(rows[0], rows[0].replace("delay holds", "delay held"))
    for row in rows:
        dropped = dropped.replace(row + "\n", "")
        renamed = renamed.replace(row, row.replace("delay holds", "delay held"))
    cases = [
        (bare, "Generated by another run", report, omitted),
        (bare, note, dropped, omitted),
        (bare, note, renamed, omitted),
        (bare, note, one, omitted),
        (bare, note, report, _without(omitted, "sky130_fd_sc_hd__fa_1 A->COUT")),
        (bare, note, report, _without(omitted, "sky130_fd_sc_hd__inv_1 A->Y/fall_transition")),
        (bare, note, report, _without(_without(omitted, "sky130_fd_sc_hd__mux2i_1 S->Y"), "sky130_fd_sc_hd__mux2i_1")),
        (dict(bare, **{"sky130_fd_sc_hd__inv_1 B->Y": bare["sky130_fd_sc_hd__inv_1 A->Y"]}), note, report, omitted),
        (bare, note, report.replace("- sky130_fd_sc_hd__fa_1 A->COUT: round", "- sky130_fd_sc_hd__fa_1 A->COUT round"),
         omitted),
    ]
    for index, text_note, text, left in cases:
        with pytest.raises(between.BetweenError):
            between.outcomes_from_report(index, text_note, text, left)


# the check of listed centres decides something, and counts only what it decided


def test_an_empty_centre_list_fails(tmp_path, kit):
    for text in ("[]", "{}"):
        path = tmp_path / "centres.json"
        path.write_text(text)
        with pytest.raises(between.BetweenError, match="no centre"):
            between.read_centres(path, kit)


def _listed(checker, cells, left_out_tables=None):
    checker.key = "x"
    record = {"checks": [], "failed": None, "rounds": [], "left_out_tables": left_out_tables or {}}
    return between.check_listed(checker, grid_of(checker), record, cells, 0.1)


def test_a_list_whose_arcs_are_all_left_out_fails():
    records = {"a A->Y": {"skipped": "its raw reference missed", "checks": [], "failed": None},
               "b A->Y": {"failed": ["cell [0, 0] missed"], "index_outcome": {"status": "failed"}, "checks": []}}
    lines, passed = between.listed_verdict(records, {"a A->Y": [(0, 0)], "b A->Y": [(-1, -1)]})
    assert not passed and lines[-1] == "between-points check FAILED: the listed centres decided no written table"
    assert sum(line.startswith("not checked between grid points") for line in lines) == 2


def test_the_pass_line_counts_the_decided_tables_of_a_list_that_mixes_decided_straddling_and_left_out_records():
    decided = _listed(Checker(flat_but({})), [(0, 0), (-1, -1)])
    straddling = _listed(Checker(flat_but({centre_of(0, 0): 0.5}), way_of=two_ways), [(0, 0), (1, 1)])
    unwritten = _listed(Checker(flat_but({peak_of(1, 1): 0.5})), [(1, 1)], {"rise delay": ["why"]})
    skipped = {"skipped": "its raw reference missed", "checks": [], "failed": None}
    records = {"a A->Y": decided, "b A->Y": straddling, "c A->Y": unwritten, "d A->Y": skipped}
    lines, passed = between.listed_verdict(records, {key: [(0, 0)] for key in records})
    assert passed, lines
    # two of a, one of b ([1, 1] shares a way), none of c or d
    assert lines[-1].startswith("between-points check passed: 3 written tables decided at the listed centres")
    assert "(1 straddling a change of way and 1 of left-out LVF tables reported, not judged)" in lines[-1]


def test_a_listed_miss_or_an_arc_the_run_did_not_characterise_fails():
    missed = _listed(Checker(flat_but({peak_of(1, 1): 0.5})), [(1, 1)])
    decided = _listed(Checker(flat_but({})), [(0, 0)])
    lines, passed = between.listed_verdict({"a A->Y": missed, "b A->Y": decided}, {"a A->Y": [(1, 1)],
                                                                                   "b A->Y": [(0, 0)]})
    assert not passed and any(line.startswith("MISS between grid points: a A->Y") for line in lines)
    lines, passed = between.listed_verdict({"b A->Y": decided}, {"b A->Y": [(0, 0)], "z A->Y": [(0, 0)]})
    assert not passed and any("did not characterise" in line for line in lines)


# the figures between grid points: the largest error in size, whichever its sign and order


def test_the_worst_sigma_error_is_the_largest_in_size_when_it_is_negative():
    # mux2i_1 S->Y, rise delay at the kit cell [2, 0]: the bilinear values against the direct ones of the way of
    # larger nominal delay (reports/tt_025C_1v80.md); written out, 0.001981 / 0.002888 - 1 = -0.31406
    bilinear = {"std": 0.001979, "early": 0.001942, "late": 0.001981, "mean": 0.108466}
    direct = {"std": 0.002845, "early": 0.002805, "late": 0.002888, "mean": 0.108388}
    judged = between.judge(bilinear, direct)
    assert judged["worst_kind"] == "late"
    assert judged["worst_sigma"] == pytest.approx(0.31406, abs=1e-5)
    assert judged["errors"]["std"] == pytest.approx(-0.30439, abs=1e-5)
    assert judged["missed"]


def _judged(bilinear_sigma, direct_sigma, mean_error=0.0):
    sigmas = {"std": direct_sigma, "early": direct_sigma, "late": direct_sigma, "mean": 1.0}
    found = between.judge(dict(sigmas, std=bilinear_sigma, mean=1.0 + mean_error), sigmas)
    return dict(found, undecided=None, straddles=False, quantity="delay", round=0, edge="rise", cell=[0, 0],
                slews=[1.0, 2.0], loads=[1.0, 4.0], point=[between.centre(1.0, 2.0), between.centre(1.0, 4.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_the_figures_take_the_largest_error_in_size_in_either_order(order):
    # errors of -30%, +5% and +8%, and means of 0.1, 0.5 and 0.3 of their bound
    records = [_judged(0.7, 1.0, 0.005), _judged(1.05, 1.0, 0.025), _judged(1.08, 1.0, 0.015)][::order]
    figures = between._figures(records)
    assert figures["sigma_worst"] == pytest.approx(0.30)
    assert figures["sigma_median"] == pytest.approx(0.08)
    assert figures["mean_worst"] == pytest.approx(0.5)
    assert figures["misses"] == 1
    found = between.summary({"base_slews": SLEWS, "base_loads": LOADS, "rounds": [], "checks": records,
                             "failed": None}, SLEWS, LOADS)
    assert found["tables"]["delay"]["before"]["sigma_worst"] == pytest.approx(0.30)
    # the one miss is listed, without plain figures, which these records do not carry
    assert len(found["delay_misses"]) == 1 and "std -30.0%" in found["delay_misses"][0]


def _straddling(late_error, cell):
    direct = {"std": 0.002, "early": 0.002, "late": 0.002, "mean": 0.1}
    errors = {"std": 0.01, "early": 0.02, "late": late_error}
    return {"cell": cell, "centre": [1.0, 1.0], "edge": "rise", "quantity": "delay",
            "bilinear": dict(direct, late=0.002 * (1 + late_error)), "centre_way": [1, 1],
            "ways": [{"way": [1, 1], "direct": direct, "errors": errors, "mean_error": 0.0},
                     {"way": [0, 2], "direct": direct, "errors": errors, "mean_error": 0.0}],
            "worst_sigma": abs(late_error), "worst_kind": "late", "missed": abs(late_error) > 0.1}


@pytest.mark.parametrize("order", [1, -1])
def test_the_report_names_the_largest_straddling_error_with_its_sign_and_statistic_in_either_order(order):
    from oxsigma import report
    items = [_straddling(-0.314, [2, 0]), _straddling(0.15, [2, 1])][::order]
    record = {"rounds": [], "slews": 3, "loads": 3, "added_slews": 0, "added_loads": 0, "failed": None,
              "skipped": None, "listed": False, "left_out_tables": {}, "headline": None, "index_outcome": None,
              "checked": True, "tables": {}, "straddling": items}
    text = "\n".join(report._between_markdown({"between": {"sky130_fd_sc_hd__mux2i_1 S->Y": record}}))
    assert "The largest sigma error is that of late sigma, -31.4% (sky130_fd_sc_hd__mux2i_1 S->Y, rise delay at " \
           "cell [2, 0])" in text


@pytest.mark.parametrize("record, result", [
    ({"failed": None, "skipped": None, "checked": False, "listed": False, "index_outcome": "passed"},
     "not checked in this run (the committed LVF index's outcome: passed)"),
    ({"failed": None, "skipped": None, "checked": True, "listed": True, "index_outcome": "passed"},
     "holds in the listed cells"),
    ({"failed": ["x"], "skipped": None, "checked": False, "listed": False, "index_outcome": "failed"},
     "left out: the committed LVF index's outcome is 'failed'"),
    ({"failed": None, "skipped": "why", "checked": False, "listed": False, "index_outcome": None},
     "not checked: why"),
    ({"failed": None, "skipped": None, "checked": True, "listed": False, "index_outcome": None,
      "left_out_tables": {"fall transition": ["x"]}}, "delay holds; LVF left out: fall transition")])
def test_the_report_says_not_checked_in_this_run_for_a_record_with_no_check_of_its_own(record, result):
    from oxsigma import report
    assert report.between_result(record) == result


def test_a_delay_centre_that_missed_is_reported_with_its_plain_standard_deviations():
    from oxsigma import report
    # the centre's plain 200-sample std is 1 / 1.1001 of its corners' 1.0, so the bilinear plain value is 10.01%
    # above it, by hand; the missed centre is refined away, and the report still lists it
    c = peak_of(0, 0)
    checker = Checker(flat_but({c: 1 / 1.1001}))
    grid, record = between.refine(checker, grid_of(checker), 0.1)
    found = between.summary(record, grid.slews, grid.loads)
    assert len(found["delay_misses"]) == 1
    line = found["delay_misses"][0]
    assert "plain 200-sample std 0.909008 ns at the point against 1.000000 ns bilinear of its corners' (+10.0%)" \
        in line
    text = "\n".join(report._between_markdown({"between": {"sky130_fd_sc_hd__inv_1 A->Y": found}}))
    assert f"- sky130_fd_sc_hd__inv_1 A->Y: {line}" in text
    # a transition centre gives no plain figures, and a record of a run before they were kept gives none
    item = dict(record["checks"][0], quantity="transition")
    assert between.plain_text(item) == ""
    item = {key: value for key, value in record["checks"][0].items() if key != "plain_std"}
    assert between.plain_text(item) == ""


# the scan's worst point and the bound that the estimator's error leaves


def test_a_delay_table_is_checked_where_its_scan_is_furthest_off_and_a_transition_table_at_the_centre():
    p = peak_of(1, 1, at=(1, 3))
    checker = Checker(flat_but({p: 1 / 1.05}))
    record = between.check_cells(checker, grid_of(checker), [(1, 1, 2.0, 4.0, 4.0, 16.0)], 0.1)[0]
    assert tuple(record["point"]) == p and record["scan"]["first_order_error"] == pytest.approx(0.05)
    assert len(checker.scanned) == 25 and not record["missed"]
    checker = Checker(flat_but({p: 1 / 1.05}), table=("rise", "transition"))
    record = between.check_cells(checker, grid_of(checker), [(1, 1, 2.0, 4.0, 4.0, 16.0)], 0.1)[0]
    assert tuple(record["point"]) == centre_of(1, 1) and record["scan"] is None and not checker.scanned


@pytest.mark.parametrize("margin, missed", [(0.0342, True), (0.0, False), (0.0299, False), (0.0301, True)])
def test_a_delay_error_within_ten_percent_misses_once_the_estimator_error_is_taken_off(margin, missed):
    p = peak_of(0, 0)
    checker = Checker(flat_but({p: 1 / 1.07}))
    checker.margin = margin
    record = between.check_cells(checker, grid_of(checker), [(0, 0, 1.0, 2.0, 1.0, 4.0)], 0.1)[0]
    assert record["missed"] is missed and record["bound"] == pytest.approx(0.1 - margin)


def test_a_transition_table_keeps_ten_percent_whatever_the_estimator_error():
    c = centre_of(0, 0)
    checker = Checker(flat_but({c: 1 / 1.09}), table=("fall", "transition"))
    checker.margin = 0.05
    record = between.check_cells(checker, grid_of(checker), [(0, 0, 1.0, 2.0, 1.0, 4.0)], 0.1)[0]
    assert not record["missed"] and record["bound"] == 0.1


@pytest.mark.parametrize("margin", [None, 0.1, 0.12, -0.01])
def test_a_delay_table_without_a_usable_estimator_error_cannot_be_decided_and_fails(margin):
    checker = Checker(flat_but({}))
    checker.margin = margin
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["failed"] and "undecided" in record["failed"][0] and "estimator" in record["failed"][0]
    # with no bound, nothing is scanned
    assert checker.scanned == []


def test_a_failed_scan_point_fails_the_check_and_runs_no_monte_carlo_there():
    p = peak_of(1, 0, at=(3, 1))
    checker = Checker(flat_but({}), failed={p})
    record = between.check_cells(checker, grid_of(checker), [(1, 0, 2.0, 4.0, 1.0, 4.0)], 0.1)[0]
    assert record["undecided"] == "the scan failed at 1 of its 25 lattice points"
    _, record = between.refine(checker, grid_of(checker), 0.1)
    assert record["failed"] and "the scan failed" in record["failed"][0]


def test_a_missed_delay_check_splits_its_cell_at_the_middles_its_scan_asks_for():
    # one lattice point off by 25%: no split of the cell takes it onto a corner, so both middles are added
    p = peak_of(1, 0, at=(1, 3))
    checker = Checker(flat_but({p: 0.8}))
    record = between.check_cells(checker, grid_of(checker), [(1, 0, 2.0, 4.0, 1.0, 4.0)], 0.1)[0]
    assert record["scan"]["split"] == "both" and tuple(record["point"]) == p
    grid, record = between.refine(checker, grid_of(checker), 0.1, rounds=1)
    assert record["rounds"][0] == {"slews": [3.0], "loads": [2.5]}
    assert 3.0 in grid.slews and 2.5 in grid.loads


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_cell_whose_sigma_bends_along_one_axis_is_split_along_that_axis_alone(axis):
    def truth(s, l, way):
        x = s if axis == "slew" else l
        return math.sqrt(x)
    checker = Checker(truth)
    record = between.check_cells(checker, grid_of(checker), [(1, 1, 2.0, 4.0, 4.0, 16.0)], 0.1)[0]
    assert record["scan"]["split"] == axis
    assert between.asked_for(record) == (([3.0], []) if axis == "slew" else ([], [10.0]))


def test_a_delay_table_left_out_at_the_point_budget_keeps_its_arc_when_replayed(tmp_path, monkeypatch):
    from oxsigma import cli, report
    data, arc = _synthetic_arc()
    monkeypatch.setattr(between, "POINT_FACTOR", 1)
    checker = Checker(flat_but({peak_of(0, 0, arc.slews, arc.loads): 0.5}))
    _, record = between.refine(checker, grid_of(checker, arc.slews, arc.loads), 0.1)
    assert record["failed"] is None and list(record["left_out_tables"]) == ["rise delay"]
    index = _index_of(tmp_path, arc, record)
    assert index[f"{arc.cell} {arc.key}"]["outcome"] == {"status": "passed"}
    # the index holds no round, so the replay extends nothing
    monkeypatch.setattr(between, "Checker", lambda *args: SimpleNamespace(key="x", extend=None))
    replayed = between.apply(None, arc.cell, None, arc, None, None, between.Setting(index=index))
    # the nominal tables' refinement held, so that only the check between grid points decides
    replayed.refinement = [{"round": 0, "worst_share_of_bound": 0.5}]
    data.arcs = [replayed]
    left_out = cli.arc_omissions(data, {arc.key: arc.statistics})
    assert f"{arc.cell} {arc.key}" not in left_out
    assert "round 1 would take the LVF index to" in left_out[f"{arc.cell} {arc.key}/rise_delay"]
    assert ("rise", "delay") in liberty.left_out_tables(replayed)
    found = between.summary(record, arc.slews, arc.loads)
    assert report.between_result(found) == between.DELAY_STOPPED + "; LVF left out: rise delay"


@pytest.mark.parametrize("missed, shown", [(False, "written"), (True, "left out")])
def test_the_report_gives_each_delay_table_at_the_final_cells(monkeypatch, missed, shown):
    from oxsigma import report
    # a check that misses by 20% asks for a round that a budget of the kit's points does not hold
    monkeypatch.setattr(between, "POINT_FACTOR", 1)
    checker = Checker(flat_but({peak_of(0, 0): 1 / 1.2} if missed else {}))
    grid, record = between.refine(checker, grid_of(checker), 0.1)
    found = between.summary(record, grid.slews, grid.loads)
    figures = found["delay_after"]["rise"]
    assert figures["misses"] == int(missed) and figures["centres"] == 4
    assert figures["sigma_worst"] == pytest.approx(0.2 if missed else 0.0)
    lines = report._between_markdown({"between": {"X A->Y": found}})
    row = next(line for line in lines if line.startswith("| X A->Y | rise delay |"))
    assert row.endswith(f"| {int(missed)} (0) | {shown} |")


def test_the_report_counts_a_miss_that_its_raw_reference_held_and_writes_the_table():
    from oxsigma import report
    _, record, _ = _stopped(0.08, (True, True, True))
    found = between.summary(record, SLEWS, LOADS)
    assert found["delay_after"]["rise"]["misses"] == 1 and found["delay_after"]["rise"]["raw_within"] == 1
    lines = report._between_markdown({"between": {"X A->Y": found}})
    row = next(line for line in lines if line.startswith("| X A->Y | rise delay |"))
    assert row.endswith("| 1 (1) | written |")
    assert any("raw reference of 16000 samples" in line for line in lines)


# the axis of the Monte Carlo miss, and the raw reference that decides a miss within ten percent


def _step_in_slew(s, l, way):
    """A sigma that jumps by half along the slew inside cell [1, 1], whatever the load."""
    return 1.5 if s >= 2.9 else 1.0


def _bend_in_load_with_a_bump(s, l, way):
    """A first-order sigma that bends along the load, a little higher along the middle slew of cell [1, 1], so
    that its scan puts the check inside the cell and asks for a split along the load."""
    return math.sqrt(l) * (1.01 if s == 3.0 else 1.0)


def test_a_miss_that_the_scan_does_not_see_along_the_slew_splits_the_slew():
    checker = Checker(_step_in_slew, scan_truth=_bend_in_load_with_a_bump)
    record = between.check_cells(checker, grid_of(checker), [(1, 1, 2.0, 4.0, 4.0, 16.0)], 0.1)[0]
    assert record["scan"]["split"] == "load" and tuple(record["point"]) == (3.0, 7.0)
    assert record["missed"] and record["errors"]["std"] == pytest.approx(1.25 / 1.5 - 1)
    between.follow(checker, grid_of(checker), [record], 0.1)
    # on the load edges the slew's interpolation misses as inside, on the slew edges nothing does
    scores = {tuple(entry["point"]): entry["score"] for entry in record["edges"]}
    assert scores[(3.0, 4.0)] == pytest.approx(abs(1.25 / 1.5 - 1) / 0.1)
    assert scores[(3.0, 16.0)] == pytest.approx(scores[(3.0, 4.0)])
    assert scores[(2.0, 7.0)] == pytest.approx(0) and scores[(4.0, 7.0)] == pytest.approx(0)
    assert record["axes"] == ["slew"]
    assert between.asked_for(record) == ([3.0], [])


def test_refine_adds_the_slew_of_a_miss_along_the_slew_and_no_load():
    checker = Checker(_step_in_slew, scan_truth=_bend_in_load_with_a_bump)
    _, record = between.refine(checker, grid_of(checker), 0.1, rounds=1)
    assert record["rounds"][0]["slews"] == [3.0] and 10.0 not in record["rounds"][0]["loads"]


def _item(point, slews=(2.0, 4.0), loads=(4.0, 16.0), slew_scores=(0.0, 0.0), load_scores=(0.0, 0.0)):
    edges = [{"axis": "slew", "point": [point[0], l], "score": v} for l, v in zip(loads, slew_scores)]
    edges += [{"axis": "load", "point": [s, point[1]], "score": v} for s, v in zip(slews, load_scores)]
    return {"point": list(point), "slews": list(slews), "loads": list(loads), "edges": edges}


@pytest.mark.parametrize("slew_scores, load_scores, axes", [
    ((0.51, 0.0), (0.0, 0.5), ["slew"]), ((0.0, 0.51), (0.5, 0.0), ["slew"]),
    ((0.5, 0.0), (0.0, 0.51), ["load"]), ((0.0, 0.5), (0.51, 0.0), ["load"]),
    ((0.6, 0.0), (0.0, 0.6), ["slew", "load"]), ((0.5, 0.5), (0.5, 0.5), ["slew", "load"]),
    ((None, 0.0), (0.0, 0.0), ["slew"]), ((0.0, 0.0), (0.0, None), ["load"])])
def test_the_axes_of_a_miss_are_those_whose_edges_miss_past_half_the_bound(slew_scores, load_scores, axes):
    assert between.miss_axes(_item((3.0, 10.0), slew_scores=slew_scores, load_scores=load_scores)) == axes


def test_a_check_on_an_edge_of_its_cell_misses_along_that_edge_and_one_on_a_corner_fails():
    assert between.edge_points(_item((2.0, 10.0))) == []
    assert between.miss_axes({"point": [2.0, 10.0], "slews": [2.0, 4.0], "loads": [4.0, 16.0]}) == ["load"]
    assert between.miss_axes({"point": [3.0, 16.0], "slews": [2.0, 4.0], "loads": [4.0, 16.0]}) == ["slew"]
    with pytest.raises(between.BetweenError, match="corner"):
        between.miss_axes({"point": [4.0, 16.0], "slews": [2.0, 4.0], "loads": [4.0, 16.0]})
    with pytest.raises(between.BetweenError, match="edges"):
        between.miss_axes({"point": [3.0, 10.0], "slews": [2.0, 4.0], "loads": [4.0, 16.0], "edges": []})


# a delay bound of 10% less 3.42%: a check 8% off misses the bound and holds within 10%


def _stopped(error, raw, margin=0.0342):
    p = peak_of(0, 0)
    checker = Checker(flat_but({p: 1 / (1 + error)}), raw={p: raw})
    checker.margin = margin
    _, record = between.refine(checker, grid_of(checker), 0.1, rounds=0)
    return checker, record, p


def test_a_miss_within_ten_percent_that_its_raw_reference_holds_keeps_its_table():
    checker, record, p = _stopped(0.08, (True, True, True))
    assert checker.raw_asked == [p]
    assert "rise delay" not in record["left_out_tables"] and record["failed"] is None
    item = next(item for item in record["checks"] if item["raw"])
    assert item["missed"] and item["raw_within"]
    assert "raw reference of 16000 samples" in between._describe(item) and "within 10%" in between._describe(item)


@pytest.mark.parametrize("raw", [(False, True, True), (True, False, True), (True, True, False)])
def test_a_miss_whose_raw_reference_misses_leaves_its_table_out_with_the_raw_figures(raw):
    checker, record, p = _stopped(0.08, raw)
    reasons = record["left_out_tables"]["rise delay"]
    assert reasons[0] == "after 0 rounds of LVF index refinement"
    assert "raw reference of 16000 samples" in reasons[1] and "not within 10%" in reasons[1]


def test_a_raw_reference_that_cannot_run_leaves_its_table_out_with_the_reason():
    checker, record, p = _stopped(0.08, None)
    reason = record["left_out_tables"]["rise delay"][1]
    assert "raw reference of the point could not run" in reason and "samples failed" in reason


def test_a_miss_past_ten_percent_runs_no_raw_reference_and_leaves_its_table_out():
    checker, record, _ = _stopped(0.1001, (True, True, True))
    assert checker.raw_asked == []
    assert "raw reference" not in record["left_out_tables"]["rise delay"][1]


def test_a_table_with_more_misses_than_the_raw_references_take_runs_none(monkeypatch):
    monkeypatch.setattr(between, "RAW_CHECKS", 1)
    first, second = peak_of(0, 0), peak_of(1, 1)
    checker = Checker(flat_but({first: 1 / 1.08, second: 1 / 1.08}), raw={first: (True,) * 3, second: (True,) * 3})
    checker.margin = 0.0342
    _, record = between.refine(checker, grid_of(checker), 0.1, rounds=0)
    assert checker.raw_asked == [] and len(record["left_out_tables"]["rise delay"]) == 3


def test_a_miss_decided_by_its_raw_reference_reads_back_whole_from_a_report():
    _, record, _ = _stopped(0.08, (False, True, True))
    reason = record["left_out_tables"]["rise delay"][1]
    other = "round 3 would take the LVF index past its budget"
    for reasons in ([reason, other], [other, reason]):
        assert between._reasons("; ".join(reasons)) == reasons


class _RawEngine:
    """Stands for the engine of a raw reference: Gaussian delays whose rule asks for `asked` samples."""

    def __init__(self):
        self.corner = SimpleNamespace(temp=25.0, vdd=1.8)
        self.counts = []


@pytest.mark.parametrize("asked, counts", [(15_000, [16_000]), (16_001, [16_000, 17_000]),
                                           (70_000, [16_000, 64_000])])
def test_a_raw_reference_grows_to_the_size_its_rule_asks_up_to_its_largest(monkeypatch, asked, counts):
    engine = _RawEngine()
    plan = SimpleNamespace(benches=[SimpleNamespace(output="Y")])
    arc = SimpleNamespace(table_share={})
    checker = between.Checker(engine, plan, arc, None, None, "x A->Y")
    checker.nominals = [{(0.1, 0.01): {"nominal": 1}}]

    def raw_run(engine, bench, place, nominal, netlist, number, count, share, where):
        assert nominal == {"Y": {0: {"nominal": 1}}} and (place.slew, place.load) == (0.1, 0.01)
        engine.counts.append(count)
        return np.zeros(count), {}

    monkeypatch.setattr(between.betweenref, "raw_run", raw_run)
    monkeypatch.setattr(between.betweenref, "rows_of", lambda written, delays, moves: [
        {"statistic": "late", "required": asked, "within": True}])
    found = checker.raw((0.1, 0.01), (0, 1), ("rise", "delay"), {})
    assert engine.counts == counts and found["samples"] == counts[-1]
