"""Residual limits per cell class, set by raw references."""

import dataclasses
import json
from types import SimpleNamespace

import pytest

from oxsigma import cells as cellmod
from oxsigma import cli, limits, montecarlo, reference

from conftest import passing_moments

CORNER = "tt_025C_1v80"


def row(statistic, error, share, edge="rise", quantity="transition"):
    return {"edge": edge, "quantity": quantity, "statistic": statistic, "error": error,
            "within": abs(error) <= reference.BOUND, "residual_share": share, "reference_samples": 20000,
            "step_move": 0.01, "decided": True}


def point(cell, arc, index, rows, condition=CORNER):
    where = {"cell": cell, "arc": arc, "related": arc.split("->")[0], "output": arc.split("->")[1].split(":")[0],
             "index": index, "condition": condition, "where": f"{cell} {arc} at {index}"}
    return {"point": where, "rows": rows, "moments": passing_moments(rows)}


def write(folder, name, cell_class, points):
    path = folder / f"{name}.json"
    path.write_text(json.dumps({"corner": CORNER, "class": cell_class, "points": points}))
    return path


def test_a_passing_reference_sets_the_limit_to_its_share(tmp_path):
    path = write(tmp_path, "nor", "NOR/AOI", [point("a21oi_2", "A1->Y", [5, 2],
                                                    [row("early", 0.04, 0.2), row("late", -0.09, 0.2)])])
    found = limits.class_limits([path], CORNER)
    assert found["NOR/AOI"].value == pytest.approx(0.2)
    # the other classes have no reference and keep a tenth
    assert found["inverter"].value == limits.START == 0.1


def test_a_value_just_past_the_bound_keeps_a_tenth(tmp_path):
    path = write(tmp_path, "nor", "NOR/AOI", [point("a21oi_2", "A1->Y", [5, 2],
                                                    [row("early", 0.04, 0.2), row("late", 0.101, 0.2)])])
    found = limits.class_limits([path], CORNER)["NOR/AOI"]
    assert found.value == 0.1
    assert "+10.1%" in found.reason


def test_a_pass_at_a_high_share_and_a_miss_at_a_low_one_keep_a_tenth(tmp_path):
    points = [point("a21oi_2", "A1->Y", [5, 2], [row("early", 0.038, 0.239), row("late", -0.017, 0.239)]),
              point("nor2_2", "A->Y", [2, 2], [row("early", 0.03, 0.032, "fall"), row("late", 0.109, 0.032, "fall")])]
    for order in (points, points[::-1]):
        path = write(tmp_path, "nor", "NOR/AOI", order)
        assert limits.class_limits([path], CORNER)["NOR/AOI"].value == 0.1


def test_two_passing_references_set_the_same_limit_in_both_orders(tmp_path):
    low = point("nor2_2", "B->Y", [5, 4], [row("early", 0.01, 0.12), row("late", 0.02, 0.12)])
    high = point("a21oi_2", "A1->Y", [5, 2], [row("early", 0.03, 0.239), row("late", 0.05, 0.239)])
    first = limits.class_limits([write(tmp_path, "a", "NOR/AOI", [low, high])], CORNER)["NOR/AOI"].value
    second = limits.class_limits([write(tmp_path, "b", "NOR/AOI", [high, low])], CORNER)["NOR/AOI"].value
    apart = limits.class_limits([write(tmp_path, "c", "NOR/AOI", [high]), write(tmp_path, "d", "NOR/AOI", [low])],
                                CORNER)["NOR/AOI"].value
    assert first == second == apart == pytest.approx(0.239)


def test_a_reference_at_another_condition_does_not_set_the_corner_limit(tmp_path):
    cold = point("inv_1", "A->Y", [0, 1], [row("early", 0.01, 0.3), row("late", 0.02, 0.3)], "tt_25C_0.6V")
    path = write(tmp_path, "inv", "inverter", [cold])
    assert limits.class_limits([path], CORNER)["inverter"].value == 0.1


def test_a_point_just_past_the_limit_fails_and_one_at_it_passes():
    def stats_with(share):
        return SimpleNamespace(residual_share=share)
    assert limits.over(stats_with(0.2391), 0.239)
    assert not limits.over(stats_with(0.239), 0.239)
    assert limits.over(stats_with(0.1001), limits.START)


def test_the_omissions_use_the_class_limit():
    share = 0.2
    table = {(0, 0): SimpleNamespace(residual_share=share, fit=SimpleNamespace(residual=0.2e-4),
                                     fitted=SimpleNamespace(std=1e-4))}
    arc = SimpleNamespace(key="A1->Y")
    data = SimpleNamespace(arcs=[arc])
    statistics = {"A1->Y": {("rise", "transition"): table}}
    assert cli.poor_fits(data, statistics, 0.1)
    assert not cli.poor_fits(data, statistics, 0.2)
    assert cli.poor_fits(data, statistics, 0.199)


@pytest.mark.parametrize("text", [None, "{garbled", '{"corner": "tt_025C_1v80", "points": []}',
                                  '{"corner": "tt_025C_1v80", "class": "NOR/AOI", "points": [{"rows": []}]}'])
def test_a_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(limits.LimitError):
        limits.class_limits([path], CORNER)


def test_a_report_naming_a_point_of_another_class_fails(tmp_path):
    path = write(tmp_path, "nor", "NOR/AOI", [point("mux2i_1", "S->Y", [2, 2], [row("early", 0.01, 0.05)])])
    with pytest.raises(limits.LimitError, match="MUX class"):
        limits.class_limits([path], CORNER)


def test_characterise_fails_on_a_bad_report_before_it_runs(tmp_path, capsys):
    bad = write(tmp_path, "nor", "NOR/AOI", [point("fa_1", "CIN->COUT", [5, 0], [row("early", 0.01, 0.186)])])
    code = cli.main(["characterise", "--corner", CORNER, "--cells", "inv_1", "--offline", "--build",
                     str(tmp_path / "build"), "--sigma-report", str(bad)])
    assert code == 2
    assert "adder class" in capsys.readouterr().err
    assert not (tmp_path / "build" / "lib").exists()


def test_every_cell_of_the_specification_has_a_class():
    assert [limits.class_of(cell) for cell in ("inv_1", "nor2_2", "a21oi_2", "mux2i_1", "fa_1", "ebufn_8")] == [
        "inverter", "NOR/AOI", "NOR/AOI", "MUX", "adder", "three-state"]
    assert limits.class_of("sky130_fd_sc_hd__a21oi_2") == "NOR/AOI"
    with pytest.raises(limits.LimitError):
        limits.class_of("nand2_1")


# three-state reference points

def test_three_state_reference_points_are_accepted(kit, corner, tmp_path):
    cell, _, grids, _ = montecarlo.describe(kit, corner, kit.full_name("ebufn_8"))
    path = tmp_path / "points.json"
    path.write_text(json.dumps([
        {"cell": "ebufn_8", "related": "TE_B", "output": "Z", "kind": "enable", "index": [6, 3],
         "check": "quantiles", "samples": 20000},
        {"cell": "ebufn_8", "related": "TE_B", "output": "Z", "kind": "disable", "index": [0, 0],
         "check": "quantiles", "samples": 20000},
        {"cell": "ebufn_8", "related": "A", "output": "Z", "index": [5, 0], "check": "quantiles", "samples": 20000}]))
    enable, disable, data = reference.load_points(path)
    assert reference.arc_of(cell, enable).kind == "three_state_enable"
    assert reference.arc_of(cell, disable).kind == "three_state_disable"
    assert reference.arc_of(cell, data).kind == "combinational"
    # a disable arc has delay tables only
    assert reference.tables_of(disable) == [("rise", "delay"), ("fall", "delay")]
    assert len(reference.tables_of(enable)) == 4
    assert reference.companions(cell, reference.arc_of(cell, enable), grids) == []


def test_a_point_on_an_arc_the_cell_does_not_have_is_refused(kit, corner, tmp_path):
    cell, _, _, _ = montecarlo.describe(kit, corner, kit.full_name("ebufn_8"))
    for wrong in ({"related": "A", "output": "Z", "kind": "enable"}, {"related": "TE_B", "output": "Z"},
                  {"related": "B", "output": "Z"}):
        with pytest.raises(reference.ReferenceError, match="has no"):
            reference.arc_of(cell, dict({"index": [0, 0], "check": "std", "samples": 2000}, **wrong))
    path = tmp_path / "points.json"
    path.write_text(json.dumps([{"cell": "ebufn_8", "related": "TE_B", "output": "Z", "kind": "disable",
                                 "index": [0, 0], "check": "std", "samples": 2000,
                                 "tables": [["rise", "transition"]]}]))
    with pytest.raises(reference.ReferenceError, match="garbled table"):
        reference.load_points(path)
    path.write_text(json.dumps([{"cell": "ebufn_8", "related": "TE_B", "output": "Z", "kind": "tristate",
                                 "index": [0, 0], "check": "std", "samples": 2000}]))
    with pytest.raises(reference.ReferenceError, match="kind"):
        reference.load_points(path)


def test_the_adder_arcs_of_one_pin_share_their_references(kit, corner):
    cell, _, grids, _ = montecarlo.describe(kit, corner, kit.full_name("fa_1"))
    arc = reference.arc_of(cell, {"related": "CIN", "output": "COUT"})
    assert [other.key for other in reference.companions(cell, arc, grids)] == ["CIN->SUM"]


def test_a_class_proof_refuses_a_point_of_another_class(tmp_path, capsys):
    path = tmp_path / "points.json"
    path.write_text(json.dumps([{"cell": "inv_1", "related": "A", "output": "Y", "index": [1, 1],
                                 "check": "quantiles", "samples": 25000}]))
    code = cli.main(["prove-sigma", "--corner", CORNER, "--points", str(path), "--class", "MUX", "--plan",
                     "--build", str(tmp_path / "build")])
    assert code == 2
    assert "not of the MUX class" in capsys.readouterr().err
    code = cli.main(["prove-sigma", "--corner", CORNER, "--points", str(path), "--class", "NAND", "--plan",
                     "--build", str(tmp_path / "build")])
    assert code == 2


def test_the_worst_miss_is_named_in_both_orders(tmp_path):
    small = point("nor2_2", "A->Y", [2, 2], [row("late", 0.109, 0.032, "fall")])
    large = point("a21oi_2", "A1->Y", [5, 2], [row("early", -0.14, 0.239)])
    for order in ([small, large], [large, small]):
        found = limits.class_limits([write(tmp_path, "nor", "NOR/AOI", order)], CORNER)["NOR/AOI"]
        assert found.value == 0.1
        assert "-14.0%" in found.reason and "a21oi_2" in found.reason


@dataclasses.dataclass
class RunCell:
    name: str
    outputs: list
    arcs: list


def run_cell(name, *related):
    return RunCell(name, ["Y"], [cellmod.Arc(pin, "Y", "negative_unate", []) for pin in related])


def test_reference_misses_leave_out_only_arcs_of_the_run():
    # nor2_2's B->Y missed and is in the run, A->Y missed but the run did not characterise it, and fa_1 is not in it
    left_out = {("nor2_2", "B->Y"): "late +33.2%", ("nor2_2", "A->Y"): "late +10.9%", ("fa_1", "B->SUM"): "-10.2%"}
    omitted = {}
    written = cli.leave_out([(run_cell("nor2_2", "B"), {}), (run_cell("a21oi_2", "B1"), {})], left_out, omitted)
    assert [cell.name for cell, _ in written] == ["a21oi_2"]
    assert omitted == {"nor2_2": "every combinational arc of an output was left out (B->Y missed its raw "
                                 "reference: late +33.2%)"}
    omitted = {"mux2i_1 A0->Y": "fit residual"}
    written = cli.leave_out([(run_cell("mux2i_1", "S", "A0", "A1"), {})], {("mux2i_1", "S->Y"): "+12%"}, omitted)
    assert [arc.key for arc in written[0][0].arcs] == ["A1->Y"]
    assert omitted == {"mux2i_1 A0->Y": "fit residual", "mux2i_1 S->Y": "the arc missed its raw reference: +12%"}


# the estimator's measured error, which the bound between grid points leaves room for


def test_the_estimator_error_is_the_largest_delay_sigma_error_in_size_in_either_order(tmp_path):
    small = point("nor2_2", "A->Y", [1, 2], [row("early", 0.028, 0.05, "fall", "delay"),
                                             row("late", -0.005, 0.05, "fall", "delay")])
    large = point("a21oi_2", "A1->Y", [5, 2], [row("early", 0.01, 0.05, "fall", "delay"),
                                               row("late", -0.0342, 0.05, "fall", "delay")])
    for order in ([small, large], [large, small]):
        found = limits.class_limits([write(tmp_path, "nor", "NOR/AOI", order)], CORNER)["NOR/AOI"]
        assert found.estimator == pytest.approx(0.0342)
        assert "late of the fall delay at a21oi_2 A1->Y at [5, 2]" in found.estimator_reason


def test_a_transition_error_or_a_missed_delay_reference_does_not_set_the_estimator_error(tmp_path):
    delay = point("nor2_2", "A->Y", [1, 2], [row("early", 0.02, 0.05, "fall", "delay"),
                                             row("late", 0.01, 0.05, "fall", "delay")])
    transition = point("nor2_2", "A->Y", [1, 3], [row("early", 0.09, 0.05, "fall", "transition"),
                                                  row("late", 0.01, 0.05, "fall", "transition")])
    missed = point("a21oi_2", "A1->Y", [5, 2], [row("early", 0.01, 0.05, "rise", "delay"),
                                                row("late", 0.1001, 0.05, "rise", "delay")])
    found = limits.class_limits([write(tmp_path, "nor", "NOR/AOI", [delay, transition, missed])], CORNER)
    assert found["NOR/AOI"].estimator == pytest.approx(0.02)


def test_a_class_without_a_held_delay_reference_has_no_estimator_error(tmp_path):
    missed = point("a21oi_2", "A1->Y", [5, 2], [row("early", 0.01, 0.05, "rise", "delay"),
                                                row("late", 0.1001, 0.05, "rise", "delay")])
    found = limits.class_limits([write(tmp_path, "nor", "NOR/AOI", [missed])], CORNER)
    assert found["NOR/AOI"].estimator is None and "no raw reference" in found["NOR/AOI"].estimator_reason
    assert found["inverter"].estimator is None
