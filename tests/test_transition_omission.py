"""Transition misses kept to transition tables (design review DR29): a transition reference miss leaves out the
transition LVF tables of its class's arcs, a transition fit past its class's residual limit leaves out that table's
LVF, and the arcs keep their delay LVF and nominal tables. A delay miss still leaves its arc out."""

import dataclasses
import json

import numpy as np
import pytest

from oxsigma import cli
from oxsigma import libread
from oxsigma import liberty
from oxsigma import limits
from oxsigma import proof
from oxsigma import reference

from conftest import passing_moments
from test_writer_proof import POINTS, synthetic_cell


def noisy(cell, quantity, edge, scale=0.02):
    """The cell with one point of one table given noise that its shifts do not explain, its terms chosen again."""
    arc = cell.arcs[0]
    values = arc.delay if quantity == "delay" else arc.transition
    values[edge] = values[edge].copy()
    values[edge][0, 0] = values[edge][0, 0] * np.exp(np.random.default_rng(9).normal(0.0, scale, 200))
    liberty.choose_table_terms(arc)
    return cell


def omissions(cell, misses=()):
    arc = cell.arcs[0]
    # its nominal tables hold between their points, as refine() records it
    arc.refinement = [{"round": 0, "worst_share_of_bound": 0.5, "split_slews": [], "split_loads": []}]
    statistics = {arc.key: liberty.arc_statistics(arc)}
    arc.left_out_lvf = cli.lvf_left_out(arc, statistics[arc.key], 0.1, list(misses))
    return statistics, cli.arc_omissions(cell, statistics, 0.1)


def test_a_transition_fit_past_the_limit_leaves_out_that_tables_lvf_and_keeps_the_arc():
    cell = noisy(synthetic_cell(), "transition", "rise")
    statistics, found = omissions(cell)
    share = statistics["A->Y"][("rise", "transition")][(0, 0)].residual_share
    assert share > 0.1
    assert list(found) == ["sky130_fd_sc_hd__inv_1 A->Y/rise_transition"]
    assert "fit residuals past the class's limit" in found["sky130_fd_sc_hd__inv_1 A->Y/rise_transition"]
    assert liberty.left_out_tables(cell.arcs[0]) == {("rise", "transition")}


def test_a_delay_fit_past_the_limit_still_leaves_its_arc_out():
    cell = noisy(synthetic_cell(), "delay", "fall")
    _, found = omissions(cell)
    assert list(found) == ["sky130_fd_sc_hd__inv_1 A->Y"]
    assert "fall delay at [0, 0]" in found["sky130_fd_sc_hd__inv_1 A->Y"]


def test_a_clean_arc_leaves_nothing_out():
    _, found = omissions(synthetic_cell())
    assert found == {}


def test_a_class_transition_miss_leaves_out_both_transition_tables_and_the_writer_proof_checks_them_absent(
        kit, tmp_path):
    cell = synthetic_cell()
    statistics, found = omissions(cell, ["late of the fall transition at [2, 2] is +15.2% off 38000 raw samples"])
    assert sorted(found) == ["sky130_fd_sc_hd__inv_1 A->Y/fall_transition",
                             "sky130_fd_sc_hd__inv_1 A->Y/rise_transition"]
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    corner = dataclasses.make_dataclass("Corner", ["name", "vdd", "temp"])("tt_025C_1v80", 1.8, 25.0)
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, [(cell, statistics)], "synthetic samples")
    text = path.read_text()
    assert "ocv_sigma_cell_rise" in text and "ocv_sigma_cell_fall" in text
    assert "ocv_sigma_rise_transition" not in text and "ocv_std_dev_fall_transition" not in text
    assert "rise_transition (" in text
    failures, _, _ = proof.prove_writer(path, [(cell, statistics)], POINTS, list(found))
    assert failures == []
    # a Liberty that writes them anyway fails the proof
    cell.arcs[0].left_out_lvf = {}
    liberty.write(path, corner, header, [(cell, statistics)], "synthetic samples")
    failures, _, _ = proof.prove_writer(path, [(cell, statistics)], POINTS, list(found))
    assert failures


def report(tmp_path, name, cell, quantity, error):
    """A class's sigma report with one compared value, decided at a quarter of its step."""
    row = {"edge": "fall", "quantity": quantity, "statistic": "late", "reference_samples": 25000, "error": error,
           "within": abs(error) <= reference.BOUND, "step_move": 0.004, "decided": True}
    point = {"cell": cell, "related": "A", "output": "Y", "arc": "A->Y", "where": f"{cell} A->Y at 1.8 V, slew 0.05"}
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"points": [{"point": point, "rows": [row], "moments": passing_moments([row])}]}))
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_a_transition_reference_miss_leaves_out_its_own_classs_transition_tables_alone(kit, tmp_path, reverse):
    paths = [report(tmp_path, "inverter", "inv_1", "transition", 0.152),
             report(tmp_path, "nor", "nor2_2", "transition", 0.031)]
    paths = paths[::-1] if reverse else paths
    found = limits.transition_misses_of(paths, kit)
    assert list(found) == ["inverter"]
    assert "+15.2%" in found["inverter"][0]
    # no arc is left out by either report, and the inverter's arcs keep their delay LVF tables
    assert cli.reference_misses(paths, kit) == {}
    cell = synthetic_cell()
    _, omitted = omissions(cell, found["inverter"])
    assert sorted(omitted) == ["sky130_fd_sc_hd__inv_1 A->Y/fall_transition",
                               "sky130_fd_sc_hd__inv_1 A->Y/rise_transition"]
    assert liberty.left_out_tables(cell.arcs[0]) == {("rise", "transition"), ("fall", "transition")}


def test_a_delay_reference_miss_still_leaves_its_arc_out(kit, tmp_path):
    paths = [report(tmp_path, "inverter", "inv_1", "delay", -0.104)]
    assert list(cli.reference_misses(paths, kit)) == [("sky130_fd_sc_hd__inv_1", "A->Y")]
    assert limits.transition_misses_of(paths, kit) == {}
    cell = synthetic_cell()
    assert cli.written_arcs(cell, cli.reference_misses(paths, kit), {}) is None


@pytest.mark.parametrize("cell_out", [False, True])
def test_the_lvf_tables_of_an_arc_left_out_whole_have_no_entries_of_their_own(kit, cell_out):
    # an arc left out by a delay reference, whose class also lost its transition LVF tables, stands as one entry;
    # so does a cell left out whole
    cell = synthetic_cell()
    other = dataclasses.replace(cell.arcs[0], related="B") if not cell_out else None
    if other is not None:
        cell.arcs.append(other)
        cell.inputs = ["A", "B"]
    name = "sky130_fd_sc_hd__inv_1"
    omitted = {f"{name} A->Y/fall_transition": "class transition miss", f"{name} A->Y/rise_transition": "same",
               f"{name} B->Y/rise_transition": "kept arc's table"}
    written = cli.leave_out([(cell, {})], {(name, "A->Y"): "late +12% off"}, omitted)
    if cell_out:
        assert written == [] and set(omitted) == {name, f"{name} B->Y/rise_transition"}
    else:
        assert [arc.key for arc in written[0][0].arcs] == ["B->Y"]
        assert omitted == {f"{name} A->Y": "the arc missed its raw reference: late +12% off",
                           f"{name} B->Y/rise_transition": "kept arc's table"}
