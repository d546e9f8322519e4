"""Raw references between grid points (oxsigma.betweenref) and the committed report of the library's.

The committed report, reports/tt_025C_1v80_between_reference.json, holds raw references inside the LVF cells of
the library's delay tables (prove-between with tests/cases/between_points.json). Three points lie in inv_1 A->Y's
last cells, 40,000 samples each: the fall delay where the library of 4b338c1 missed, and both delays at a quarter
of the slew interval and half the load interval of the cell above it. Eight lie in the cells of nor2_2 B->Y's rise
delay and a21oi_2 B1->Y's rise and fall delay where the library of 10c9b48 missed between grid points, 16,000 or
32,000 samples each: at the checks where that library missed and at the checks of the final index of the library
run of a03e465. Each value must be within the specification's 10% of the bilinear value of the committed
Liberty's tables, and a point whose tables the Liberty leaves out misses. A value that misses is a listed miss.
"""

import json

import numpy as np
import pytest

from oxsigma import betweenref, decks, libread, montecarlo, proof, reference
from oxsigma import cells as cellmod

from conftest import ROOT

LIBRARY = ROOT / "liberty" / "tt_025C_1v80.lib"
REPORT = ROOT / "reports" / "tt_025C_1v80_between_reference.json"
POINTS = ROOT / "tests" / "cases" / "between_points.json"


def _label(point, statistic):
    arc = f"{point['cell']} {point['related']}->{point['output']}"
    return f"{arc} {point['edge']} {point['slew']:g} {point['load']:g} {statistic}"


# the committed report's values that miss, by point and statistic, with the reason
LISTED = {}


def _rows():
    data = json.loads(REPORT.read_text())
    found = []
    for entry in data["points"]:
        for row in entry["rows"]:
            label = _label(entry["point"], row["statistic"])
            marks = [pytest.mark.xfail(strict=True, reason=LISTED[label])] if label in LISTED else []
            found.append(pytest.param(label, marks=marks, id=label.replace(" ", "-")))
    return found


@pytest.mark.parametrize("label", _rows())
def test_the_committed_reference_holds_the_written_tables_within_the_bound(label):
    rows = betweenref.read_report(REPORT, LIBRARY)
    found = [(point, row) for point, row in rows if _label(point, row["statistic"]) == label]
    assert len(found) == 1, f"the report holds {len(found)} rows of {label}"
    point, row = found[0]
    assert not row.get("absent"), f"{point['where']}: the Liberty leaves out its delay LVF tables"
    assert row["decided"] and not row["undersized"], (point["where"], row)
    assert abs(row["error"]) <= betweenref.BOUND, (f"{point['where']} {row['statistic']}: written {row['written']:.6f} "
                                                   f"ns against {row['raw']:.6f} ns ({100 * row['error']:+.1f}%)")


def test_the_committed_report_is_of_the_committed_points_and_liberty():
    data = json.loads(REPORT.read_text())
    points = betweenref.load_points(POINTS)
    assert [{k: entry["point"][k] for k in points[0]} for entry in data["points"]] == points
    # the written values in the report are the committed Liberty's, read again here
    found = proof.read_tables(LIBRARY)
    for entry in data["points"]:
        values, cell = betweenref.written_or_absent(found, entry["point"])
        if values is None:
            assert entry["point"]["grid_cell"] is None and all(row["absent"] for row in entry["rows"])
            continue
        assert list(cell) == entry["point"]["grid_cell"]
        for row in entry["rows"]:
            assert row["written"] == pytest.approx(values[row["statistic"]], rel=1e-12)


def test_the_reference_standard_deviation_against_a_second_simulation(kit, corner, tmp_path, needs_ngspice):
    """The report's raw standard deviation against 200 samples of other seeds (the Liberty runs'), run here with
    a step twice as fine: a factor of 2, or the other edge's value, falls far outside three standard errors."""
    data = json.loads(REPORT.read_text())
    entry = data["points"][0]
    point = entry["point"]
    raw = next(row["raw"] for row in entry["rows"] if row["statistic"] == "std")
    full = kit.full_name(point["cell"])
    cell, netlist, grids, _ = montecarlo.describe(kit, corner, full)
    bench = decks.bench_for(cell, cellmod.arcs(cell)[0], kit.full_name, 0, grids)
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    from test_second_simulation import Direct
    engine = montecarlo.Characteriser(kit, corner, Direct(tmp_path, kit.models), header)
    place = decks.Point(0, point["slew"], point["load"], corner.temp, corner.vdd)
    nominal = engine.nominal(bench, [place], netlist)
    number = decks.NUMBERS["rise"] if point["edge"] == "fall" else decks.NUMBERS["fall"]
    found, failed, _ = engine.watched(bench, [place], {bench.output: nominal}, netlist, [place.load], samples=200,
                                      seed=11, numbers=(number,), share=2 * decks.STEP_SHARE_MONTECARLO)
    assert failed == {0: 0}
    values = np.array([found[bench.output][0][number][k]["delay"] for k in range(200)]) * 1e9
    second = float(np.std(values, ddof=1))
    # the standard deviation of 200 samples has a relative standard error of about 5%
    assert second == pytest.approx(raw, rel=0.15), (second, raw)


def point(**changes):
    found = {"cell": "inv_1", "related": "A", "output": "Y", "edge": "fall", "slew": 0.5, "load": 0.1,
             "samples": 4000}
    found.update(changes)
    return found


def test_points_are_read(tmp_path):
    path = tmp_path / "points.json"
    path.write_text(json.dumps([point(), point(edge="rise", share=40)]))
    assert len(betweenref.load_points(path)) == 2


GARBLED = [point(edge="up"), point(slew=0), point(load=-0.1), point(slew="0.5"), point(samples=1),
           point(samples=True), point(samples=40.0), point(share=9), point(share=True), point(extra=1),
           {k: v for k, v in point().items() if k != "load"}]


@pytest.mark.parametrize("text", [json.dumps([bad]) for bad in GARBLED] + ["", "{}", "[]", "[1]", "not json"])
def test_a_garbled_point_or_an_empty_or_garbled_file_fails(tmp_path, text):
    (tmp_path / "points.json").write_text(text)
    with pytest.raises(betweenref.BetweenReferenceError):
        betweenref.load_points(tmp_path / "points.json")


def test_a_missing_points_file_fails(tmp_path):
    with pytest.raises(betweenref.BetweenReferenceError):
        betweenref.load_points(tmp_path / "none.json")


KEY = ("sky130_fd_sc_hd__inv_1", "A", "Y", "combinational")
SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.01, 0.05, 0.2]
# corners that all differ, on both axes
STD = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]])


def tables(std=STD):
    return {KEY: {("ocv_std_dev_cell_fall", None): (SLEWS, LOADS, std),
                  ("ocv_sigma_cell_fall", "early"): (SLEWS, LOADS, 2 * std),
                  ("ocv_sigma_cell_fall", "late"): (SLEWS, LOADS, 3 * std)}}


def test_the_written_value_is_read_bilinearly_off_the_grid_in_the_last_interval():
    # a quarter of the last slew interval and half of the last load interval, by hand:
    # rows at 0.5 and 1.5 ns between 0.05 and 0.2 pF: 6.5 and 12, then 6.5 + 0.25 * (12 - 6.5)
    values, cell = betweenref.written(tables(), point(slew=0.75, load=0.125))
    assert cell == (1, 1)
    assert values["std"] == pytest.approx(7.875)
    assert values["early"] == pytest.approx(15.75)
    assert values["late"] == pytest.approx(23.625)


def test_the_written_value_off_the_grid_in_the_first_interval():
    # slew 0.2 (a quarter of 0.1..0.5), load 0.02 (a quarter of 0.01..0.05):
    # rows 1.25 and 3.5, then 1.25 + 0.25 * 2.25
    values, cell = betweenref.written(tables(), point(slew=0.2, load=0.02))
    assert cell == (0, 0)
    assert values["std"] == pytest.approx(1.8125)


def test_a_point_at_the_end_of_the_index_is_in_the_last_cell():
    values, cell = betweenref.written(tables(), point(slew=1.5, load=0.2))
    assert cell == (1, 1)
    assert values["std"] == pytest.approx(15.0)


@pytest.mark.parametrize("where", [dict(slew=1.6), dict(load=0.005), dict(slew=0.05)])
def test_a_point_outside_the_index_fails(where):
    with pytest.raises(betweenref.BetweenReferenceError, match="outside"):
        betweenref.written(tables(), point(**where))


def test_a_missing_table_or_timing_group_fails():
    found = tables()
    del found[KEY][("ocv_sigma_cell_fall", "late")]
    with pytest.raises(betweenref.BetweenReferenceError, match="late"):
        betweenref.written(found, point())
    with pytest.raises(betweenref.BetweenReferenceError, match="no timing group"):
        betweenref.written(tables(), point(related="B"))


def _absent(edge="fall"):
    found = tables()
    for name in list(found[KEY]):
        del found[KEY][name]
    found[KEY][(f"cell_{edge}", None)] = (SLEWS, LOADS, STD)
    return found


def test_a_point_whose_lvf_tables_are_left_out_is_absent_and_its_rows_miss():
    assert betweenref.written_or_absent(_absent(), point(slew=0.75, load=0.125)) == (None, None)
    row = betweenref.judge("std", None, 1.0, 0.0, 4000, 4000)
    assert row["absent"] and not row["within"] and row["error"] is None
    # a written table reads as written() reads it
    assert betweenref.written_or_absent(tables(), point(slew=0.75, load=0.125))[0]["std"] == pytest.approx(7.875)


def test_an_absent_point_outside_its_nominal_table_or_without_one_fails():
    with pytest.raises(betweenref.BetweenReferenceError, match="outside"):
        betweenref.written_or_absent(_absent(), point(slew=1.6))
    with pytest.raises(betweenref.BetweenReferenceError, match="nominal"):
        betweenref.written_or_absent(_absent(edge="rise"), point())
    # one LVF table without the others is garbled, not absent
    found = _absent()
    found[KEY][("ocv_std_dev_cell_fall", None)] = (SLEWS, LOADS, STD)
    with pytest.raises(betweenref.BetweenReferenceError, match="early"):
        betweenref.written_or_absent(found, point())


def test_the_report_names_an_absent_point_and_its_verdict():
    data = {"generated_by": "Generated by a test", "liberty": "x.lib", "corner": "tt_025C_1v80", "bound": 0.1,
            "ngspice_core_seconds": 0, "seconds": 0,
            "points": [{"point": dict(point(), where="inv_1 A->Y fall delay", grid_cell=None),
                        "rows": [dict(betweenref.judge("std", None, 0.03, 0.001, 4000, 500), raw_error=0.0001)]}]}
    line = next(line for line in betweenref.markdown(data).splitlines() if line.startswith("| inv_1"))
    assert "| nominal only | std | absent | 0.030000 |" in line and line.endswith("| absent |")


def test_tables_of_other_indexes_fail():
    found = tables()
    found[KEY][("ocv_std_dev_cell_fall", None)] = ([0.1, 0.6, 1.5], LOADS, STD)
    with pytest.raises(betweenref.BetweenReferenceError, match="other indexes"):
        betweenref.written(found, point(slew=0.55, load=0.1))


@pytest.mark.parametrize("value, within", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_a_value_just_past_the_bound_misses_on_either_side(value, within):
    assert betweenref.judge("std", value, 1.0, 0.0, 4000, 4000)["within"] is within


@pytest.mark.parametrize("move, decided", [(reference.OWN_ERROR, True), (reference.OWN_ERROR + 1e-6, False),
                                           (-reference.OWN_ERROR - 1e-6, False)])
def test_a_move_just_past_the_reference_error_is_undecided(move, decided):
    row = betweenref.judge("early", 1.0, 1.0, move, 4000, 4000)
    assert row["decided"] is decided
    assert row["within"] is decided


def test_a_reference_just_smaller_than_its_rule_is_undersized():
    assert betweenref.judge("late", 1.0, 1.0, 0.0, 3999, 4000)["undersized"]
    assert not betweenref.judge("late", 1.0, 1.0, 0.0, 3999, 4000)["within"]
    assert betweenref.judge("late", 1.0, 1.0, 0.0, 4000, 4000)["within"]


def test_the_rule_of_a_gaussian_reference():
    values = np.random.default_rng(3).standard_normal(200_000)
    asked = betweenref.required(values)
    # kurtosis 3: (3 - 1) / (4 / 30^2) = 450 samples for the standard deviation
    assert asked["std"] == pytest.approx(450, rel=0.03)
    # each tail by hand: (sqrt(p (1 - p)) / f(3) + 1) / (3 / 30), squared, with p = 0.00135 and f(3) = 0.004432,
    # is 8630; the secant density from the 27 samples of each tail window is good to some 30%
    assert asked["early"] == pytest.approx(8630, rel=0.3)
    assert asked["late"] == pytest.approx(8630, rel=0.3)


def test_bootstrap_errors_of_a_gaussian():
    values = np.random.default_rng(5).standard_normal(20_000)
    errors = betweenref.bootstrap_errors(values)
    # the standard deviation's standard error is sigma / sqrt(2 n)
    assert errors["std"] == pytest.approx(1 / np.sqrt(40_000), rel=0.25)
    assert errors["early"] > errors["std"]


def test_a_report_of_another_liberty_or_a_garbled_one_fails(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text("library (x) { }\n")
    report = tmp_path / "r.json"
    report.write_text(json.dumps({"liberty_sha256": "0" * 64, "points": [{"point": point(), "rows": [
        {"statistic": "std", "written": 1.0, "raw": 1.0, "error": 0.0, "within": True, "decided": True,
         "undersized": False}]}]}))
    with pytest.raises(betweenref.BetweenReferenceError, match="another Liberty"):
        betweenref.read_report(report, lib)
    report.write_text(json.dumps({"liberty_sha256": "0" * 64, "points": [{"point": point(), "rows": [{}]}]}))
    with pytest.raises(betweenref.BetweenReferenceError, match="cannot read"):
        betweenref.read_report(report, lib)
    with pytest.raises(betweenref.BetweenReferenceError, match="cannot read"):
        betweenref.read_report(tmp_path / "none.json", lib)
