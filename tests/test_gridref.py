"""The directed-run reference's grid, its decision at a quarter step and its report."""

import json

import numpy as np
import pytest

from oxsigma import gridref, quadrature, stats


def test_grid_rows_fill_the_values_in_the_order_the_quadrature_reads():
    shift, rows = gridref.grid_shifts(5)
    assert shift[0] == -quadrature.REACH and shift[-1] == quadrature.REACH
    laid = rows.reshape(5, 5, 2)
    assert laid[1, 3].tolist() == [shift[1], shift[3]]
    assert laid[4, 0].tolist() == [shift[4], shift[0]]


@pytest.mark.parametrize("sign", [1, -1])
def test_a_move_just_past_one_percent_is_undecided_and_just_inside_is_not(sign):
    inside = {"move": {"std": 0.0, "early": sign * 0.0099, "late": 0.0}}
    past = {"move": {"std": 0.0, "early": 0.0, "late": sign * 0.0101}}
    assert gridref.decided(inside)
    assert not gridref.decided(past)


def test_garbled_grid_points_fail(tmp_path):
    path = tmp_path / "points.json"
    path.write_text(json.dumps([{"index": [1, "x"]}]))
    with pytest.raises(gridref.GridError, match="cannot read"):
        gridref.load_points(path)
    path.write_text("[]")
    with pytest.raises(gridref.GridError, match="no grid point"):
        gridref.load_points(path)
    with pytest.raises(gridref.GridError, match="cannot read"):
        gridref.load_points(tmp_path / "missing.json")


def _moments(std, early, late):
    return stats.Moments(1.0, std, 0.0, 3.0, 1.0 - 3 * early, 1.0 + 3 * late)


def test_the_report_gives_each_estimator_against_the_grid_at_its_own_step():
    grid = _moments(0.01, 0.01, 0.02)
    point = gridref.GridPoint("sky130_fd_sc_hd__inv_1", "A->Y", (2, 0), 0.05, 0.0005, 1.8, 25.0, 160,
                              {("rise", "transition"): {"nominal": 0.018, "step_ps": 0.1, "at_step": grid,
                                                        "at_quarter_step": grid,
                                                        "move": quadrature.moved(grid, grid)}})
    found = {("rise", "transition"): {"old": _moments(0.011, 0.02, 0.01), "new": _moments(0.0099, 0.0101, 0.0202),
                                      "share": 40}}
    rows = gridref.to_json([point], [found])
    # by hand: old early 0.02 against 0.01 is +100%, a swap of early and late would show here
    assert rows[0]["errors"]["old"]["early"] == pytest.approx(1.0)
    assert rows[0]["errors"]["old"]["late"] == pytest.approx(-0.5)
    assert rows[0]["errors"]["new"]["std"] == pytest.approx(-0.01)
    text = gridref.markdown({"corner": "tt_025C_1v80", "cell": point.cell, "arc": point.arc, "run": "a run",
                             "count": 33, "rows": rows, "core_seconds": 100.0})
    assert "+100.0% / -50.0%" in text and "-1.0% / +1.0% / +1.0%" in text
