"""The moment check: the written mean shift and skewness against the raw samples of a reference."""

import json

import numpy as np
import pytest

from oxsigma import limits, reference, stats

from conftest import passing_moments

CORNER = "tt_025C_1v80"


def test_a_skewness_of_the_opposite_sign_or_twice_the_raw_fails_and_one_within_its_error_passes():
    raw, error = 0.6, 0.02
    assert reference.judge_moment(raw + error, raw, error, 0.0)["within"]
    assert not reference.judge_moment(-raw, raw, error, 0.0)["within"]
    assert not reference.judge_moment(2 * raw, raw, error, 0.0)["within"]
    assert not reference.judge_moment(raw / 2, raw, error, 0.0)["within"]
    assert reference.judge_moment(raw, raw, error, 0.0)["resolves"]


def test_the_verdicts_are_plain_booleans_for_the_report():
    # numpy values would be written to the JSON report as 1.0 and 0.0, which no reader takes for a verdict
    found = reference.judge_moment(np.float64(0.5), np.float64(0.5), np.float64(0.01), np.float64(0.0))
    assert type(found["within"]) is bool and type(found["resolves"]) is bool
    assert all(type(found[key]) is float for key in ("estimate", "raw", "raw_error", "estimate_error", "bound"))


def test_a_mean_shift_with_its_sign_swapped_fails():
    shift = -0.0042
    assert reference.judge_moment(shift, shift, 0.0002, 0.0001)["within"]
    assert not reference.judge_moment(-shift, shift, 0.0002, 0.0001)["within"]


@pytest.mark.parametrize("ratio, within", [(1.001, False), (0.999, True)])
def test_a_difference_just_past_and_just_inside_three_joint_errors(ratio, within):
    raw_error, estimate_error = 0.03, 0.04
    bound = reference.MOMENT_SIGMAS * 0.05
    for sign in (1, -1):
        found = reference.judge_moment(0.5 + sign * ratio * bound, 0.5, raw_error, estimate_error)
        assert found["bound"] == pytest.approx(bound)
        assert found["within"] is within


@pytest.mark.parametrize("raw, resolves", [(0.3001, True), (-0.3001, True), (0.2999, False), (-0.2999, False)])
def test_a_check_resolves_a_factor_of_2_only_past_twice_its_bound(raw, resolves):
    # bound 3 x 0.05 = 0.15, so a halved value misses only where the raw value is past 0.30
    assert reference.judge_moment(raw, raw, 0.05, 0.0)["resolves"] is resolves


@pytest.mark.parametrize("values", [None, [], [0.1] * 50, [0.1, float("nan")] * 100, [[0.1, 0.2]] * 100])
def test_a_reference_without_usable_raw_samples_fails(values):
    with pytest.raises(reference.ReferenceError):
        reference.raw_moments(values)


@pytest.mark.parametrize("arguments", [(0.1, 0.2, 0.0, 0.01), (0.1, float("nan"), 0.01, 0.01),
                                       (float("inf"), 0.2, 0.01, 0.01), (0.1, 0.2, 0.01, -0.01)])
def test_a_moment_that_cannot_be_judged_fails(arguments):
    with pytest.raises(reference.ReferenceError):
        reference.judge_moment(*arguments)


def test_the_raw_moments_of_a_known_distribution():
    values = np.random.default_rng(3).lognormal(0.0, 0.3, 20000)
    mean, skewness, count = reference.raw_moments(values)
    # a log-normal of s = 0.3: mean exp(s^2/2), skewness (e^(s^2) + 2) sqrt(e^(s^2) - 1)
    assert count == 20000
    assert mean == pytest.approx(np.exp(0.045), rel=0.005)
    assert skewness == pytest.approx((np.exp(0.09) + 2) * np.sqrt(np.exp(0.09) - 1), abs=0.1)


def test_the_errors_of_a_gaussians_moments_are_the_textbook_ones():
    draws = np.random.default_rng(8).normal(2.0, 0.5, 2_000_000)
    mean_error, skewness_error = reference.null_errors(draws, 2000)
    assert mean_error == pytest.approx(0.5 / np.sqrt(2000), rel=0.01)
    assert skewness_error == pytest.approx(np.sqrt(6 / 2000), rel=0.03)


def test_the_skewness_error_of_a_log_normal_is_the_spread_of_its_sample_skewness():
    # s = 0.27, the skewness of inv_1's rise delay at 0.6 V: 150 sets of 23,000 samples against the delta method
    rng = np.random.default_rng(9)
    values = np.exp(0.27 * rng.standard_normal(150 * 23000))
    spread = np.std([stats.sample_moments(part)[2] for part in values.reshape(150, 23000)], ddof=1)
    _, skewness_error = reference.null_errors(values, 23000)
    assert skewness_error == pytest.approx(spread, rel=0.15)
    # and larger than a Gaussian's sqrt(6 / n), the tail being heavier
    assert skewness_error > 1.5 * np.sqrt(6 / 23000)


@pytest.mark.parametrize("draws, count", [(np.ones(1000), 2000), (np.arange(1000.0), 1)])
def test_no_error_from_a_distribution_without_spread_or_samples(draws, count):
    with pytest.raises(reference.ReferenceError):
        reference.null_errors(draws, count)


def test_the_moment_rows_hold_the_fitted_mean_shift_and_skewness_of_the_written_tables():
    # ln t linear in one shift: the 200-sample fit and 20,000 raw samples of the same log-normal agree, and the
    # mean shift is taken from one nominal value on both sides
    rng = np.random.default_rng(5)
    z = rng.standard_normal((200, 2))
    t = np.exp(-3.0 + 0.3 * z[:, 0] + 0.01 * z[:, 1])
    nominal = float(np.exp(-3.0))
    new = stats.point_stats(t, z, nominal)
    centre, resampled = stats.bootstrap_moments(t, z, resamples=50)
    raw = np.exp(-3.0 + 0.3 * rng.standard_normal(20000))
    rows = {row["moment"]: row for row in reference.moment_rows("rise", "delay", new, nominal, resampled, raw, 2)}
    assert rows["mean_shift"]["estimate"] == pytest.approx(new.fitted.mean - nominal)
    assert rows["mean_shift"]["raw"] == pytest.approx(np.mean(raw) - nominal)
    assert rows["skewness"]["estimate"] == pytest.approx(new.fitted.skewness)
    assert all(row["within"] and row["resolves"] for row in rows.values())
    assert {row["raw_samples"] for row in rows.values()} == {20000}
    # the raw samples of the other sign fail both
    flipped = {row["moment"]: row for row in
               reference.moment_rows("rise", "delay", new, nominal, resampled, 2 * nominal - raw, 2)}
    assert not flipped["mean_shift"]["within"] and not flipped["skewness"]["within"]


def report(folder, moments):
    rows = [{"edge": "rise", "quantity": "delay", "statistic": kind, "error": 0.01, "within": True,
             "residual_share": 0.02, "reference_samples": 25000, "step_move": 0.002, "decided": True}
            for kind in ("early", "late")]
    point = {"point": {"cell": "inv_1", "related": "A", "output": "Y", "arc": "A->Y", "index": [0, 1],
                       "condition": CORNER, "where": "sky130_fd_sc_hd__inv_1 A->Y at 1.8 V, 25 C"}, "rows": rows}
    if moments is not None:
        point["moments"] = moments(rows)
    path = folder / "sigma.json"
    path.write_text(json.dumps({"corner": CORNER, "class": "inverter", "points": [point]}))
    return path


def missed_skewness(rows):
    found = passing_moments(rows)
    found[1].update(estimate=-0.4, raw=0.4, bound=0.1, within=False)
    return found


@pytest.mark.parametrize("moments, reason", [(passing_moments, None), (missed_skewness, "skewness of the rise delay"),
                                             (None, "no moment check"), (lambda rows: [], "no moment check"),
                                             (lambda rows: passing_moments(rows)[:1], "no moment check")])
def test_a_moment_miss_or_a_report_without_the_check_leaves_the_arc_out(kit, tmp_path, moments, reason):
    path = report(tmp_path, moments)
    found = reference.misses_of(path, kit)
    inverter = limits.class_limits([path], CORNER)["inverter"]
    if reason is None:
        assert found == {} and inverter.references[0].within
    else:
        assert reason in found[("sky130_fd_sc_hd__inv_1", "A->Y")]
        assert not inverter.references[0].within and "moment miss" in inverter.reason


def test_a_garbled_moment_row_fails(kit, tmp_path):
    def garbled(rows):
        found = passing_moments(rows)
        found[0]["within"] = "yes"
        return found
    with pytest.raises(reference.ReferenceError):
        reference.misses_of(report(tmp_path, garbled), kit)
    with pytest.raises(limits.LimitError):
        limits.class_limits([report(tmp_path, garbled)], CORNER)


def test_the_result_counts_a_moment_miss():
    result = reference.Result({}, rows=[{"within": True}], moments=[{"within": False}])
    assert len(result.misses) == 1
