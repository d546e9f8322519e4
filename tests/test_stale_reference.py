"""Raw figures coarser than the step that their table now runs at count as misses wherever a report is read."""

import json

import pytest

from oxsigma import cli, limits, montecarlo

from conftest import passing_moments
from test_writer_proof import synthetic_cell

CORNER = "tt_025C_1v80"


def report(folder, raw_step_share, quantity="delay", index=(0, 1), condition=CORNER, name="inverter"):
    """A class report whose one table at `index` was judged by raw figures whose step check ran at
    `raw_step_share` (the reference itself ran at a quarter of that), every value within and decided."""
    rows = [{"edge": "rise", "quantity": quantity, "statistic": kind, "error": 0.01, "within": True,
             "residual_share": 0.02, "reference_samples": 25000, "step_move": 0.002, "decided": True,
             "step_share": raw_step_share, "raw_step_share": raw_step_share} for kind in ("early", "late")]
    point = {"cell": "inv_1", "related": "A", "output": "Y", "arc": "A->Y", "index": list(index),
             "condition": condition, "where": "sky130_fd_sc_hd__inv_1 A->Y at 1.8 V, 25 C, slew 0.01, load 0.01"}
    path = folder / f"{name}.json"
    path.write_text(json.dumps({"corner": CORNER, "class": "inverter",
                                "points": [{"point": point, "rows": rows, "moments": passing_moments(rows)}]}))
    return path


def refined_cell(share):
    """The synthetic inv_1 with its rise delay table run at `share` transitions a step."""
    cell = synthetic_cell()
    cell.arcs[0].table_share[("rise", "delay")] = share
    return cell


@pytest.mark.parametrize("raw_step_share, out", [(160, True), (640, False), (639, True)])
def test_a_reference_that_ran_coarser_than_its_refined_table_leaves_the_arc_out(kit, tmp_path, raw_step_share,
                                                                                out):
    # the reference ran at 40 (its step check at 160) and the table at 160, which asks a check at 640 at least
    path = report(tmp_path, raw_step_share)
    cell = refined_cell(160)
    left_out = cli.reference_misses([path], kit, cli.table_shares(cell.arcs), CORNER)
    omitted = {}
    written = cli.leave_out([(cell, {})], left_out, omitted)
    if out:
        assert written == [] and "stale" in omitted["sky130_fd_sc_hd__inv_1"]
        assert "asks at least 640" in omitted["sky130_fd_sc_hd__inv_1"]
    else:
        assert len(written) == 1 and omitted == {}
    # before the table's step is known, nothing is stale
    assert cli.reference_misses([path], kit) == {}


def test_only_the_corner_of_the_run_and_the_characterised_arc_are_judged_stale(kit, tmp_path):
    cell = refined_cell(160)
    shares = cli.table_shares(cell.arcs)
    assert cli.reference_misses([report(tmp_path, 160, condition="tt_25C_0.6V")], kit, shares, CORNER) == {}
    other = refined_cell(160)
    other.arcs[0].cell = "sky130_fd_sc_hd__nor2_2"
    assert cli.reference_misses([report(tmp_path, 160)], kit, cli.table_shares(other.arcs), CORNER) == {}


def test_a_stale_transition_reference_leaves_out_its_classs_transition_tables(kit, tmp_path):
    cell = synthetic_cell()
    cell.arcs[0].table_share[("rise", "transition")] = 160
    path = report(tmp_path, 160, quantity="transition")
    found = limits.transition_misses_of([path], kit, cli.table_shares(cell.arcs), CORNER)
    assert list(found) == ["inverter"] and "stale" in found["inverter"][0]
    assert cli.reference_misses([path], kit, cli.table_shares(cell.arcs), CORNER) == {}


def test_a_stale_reference_keeps_its_class_at_the_first_limit(kit, tmp_path):
    path = report(tmp_path, 160)
    assert limits.class_limits([path], CORNER)["inverter"].value == pytest.approx(limits.START)
    row = json.loads(path.read_text())
    for found in row["points"][0]["rows"]:
        found["residual_share"] = 0.2
    path.write_text(json.dumps(row))
    assert limits.class_limits([path], CORNER)["inverter"].value == pytest.approx(0.2)
    stale = limits.class_limits([path], CORNER, cli.table_shares(refined_cell(160).arcs))["inverter"]
    assert stale.value == limits.START and "stale" in stale.reason


def test_the_run_stops_where_stale_figures_would_lower_a_limit_it_judged_with(kit, tmp_path, monkeypatch):
    path = report(tmp_path, 160)
    row = json.loads(path.read_text())
    for found in row["points"][0]["rows"]:
        found["residual_share"] = 0.2
    path.write_text(json.dumps(row))
    monkeypatch.setattr(cli, "characterise_cell", lambda engine, name, pins: refined_cell(160))
    corner = cli.kitmod.corner(CORNER, kit)
    before = limits.class_limits([path], CORNER)
    with pytest.raises(montecarlo.CharacteriseError, match="inverter class falls"):
        cli.characterise(kit, corner, [("inv_1", None)], tmp_path / "build", limits=before, reports=[path])
    monkeypatch.setattr(cli, "characterise_cell", lambda engine, name, pins: refined_cell(10))
    _, cells, _, _, left_out = cli.characterise(kit, corner, [("inv_1", None)], tmp_path / "build", limits=before,
                                                reports=[path])
    assert left_out == {} and len(cells) == 1


def test_a_kit_point_is_found_past_the_points_that_the_lvf_index_added(kit):
    arc = synthetic_cell().arcs[0]
    arc.between = {"base_slews": list(arc.slews), "base_loads": list(arc.loads)}
    arc.slews = [arc.slews[0], 0.03, arc.slews[1]]
    arc.loads = [arc.loads[0], 0.004, arc.loads[1], arc.loads[2]]
    arc.finer = [(2, 3)]
    arc.table_share[("rise", "delay")] = 40
    assert arc.share_at_kit(("rise", "delay"), (1, 2)) == 40
    assert arc.share_at_kit(("fall", "delay"), (1, 2)) == 40
    assert arc.share_at_kit(("fall", "delay"), (1, 1)) == 10
    with pytest.raises(montecarlo.CharacteriseError):
        arc.share_at_kit(("rise", "delay"), (2, 0))
    arc.slews = [arc.slews[0], 0.03]
    with pytest.raises(montecarlo.CharacteriseError, match="lacks the kit's point"):
        arc.share_at_kit(("rise", "delay"), (1, 0))


def test_a_garbled_share_in_a_report_is_stale_not_a_pass(kit, tmp_path):
    path = report(tmp_path, "640")
    left_out = cli.reference_misses([path], kit, cli.table_shares(refined_cell(10).arcs), CORNER)
    assert "stale" in left_out[("sky130_fd_sc_hd__inv_1", "A->Y")]
