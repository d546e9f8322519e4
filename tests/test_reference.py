"""The raw-sample reference proof: its bound, its size rule and what it catches."""

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from oxsigma import reference, stats

from conftest import passing_moments

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("ratio, within", [(1.11, False), (0.89, False), (1.09, True), (0.91, True)])
def test_the_bound_of_ten_percent_both_ways(ratio, within):
    error, inside = reference.compare(ratio * 0.004, 0.004)
    assert error == pytest.approx(ratio - 1)
    assert inside is within


def test_a_reference_without_spread_is_refused():
    with pytest.raises(reference.ReferenceError):
        reference.compare(0.004, 0.0)


def test_the_standard_deviation_reference_grows_with_the_kurtosis():
    # a normal needs (3 - 1) / (4 * (0.1 / 3)^2) = 450 samples for a 3.3% standard error
    assert reference.std_size(3.0) == pytest.approx(450, abs=1)
    sizes = [reference.std_size(k) for k in (3.0, 6.0, 20.0)]
    assert sizes == sorted(sizes) and sizes[2] > 8 * sizes[0]
    with pytest.raises(reference.ReferenceError):
        reference.std_size(0.5)


def test_the_quantile_reference_of_a_normal_matches_the_hand_calculation():
    values = stats.standard_draws(1)[:, 0]
    p = stats.QUANTILES[1]
    hand = ((math.sqrt(p * (1 - p)) / norm.pdf(norm.ppf(p)) + 1) / (reference.OWN_ERROR * norm.ppf(p))) ** 2
    assert reference.quantile_size(values, p) == pytest.approx(hand, rel=0.02)
    assert reference.quantile_size(values, 1 - p) == pytest.approx(hand, rel=0.02)


def test_the_quantile_reference_grows_with_the_tail():
    z = stats.standard_draws(1)[:, 0]
    late = [reference.quantile_size(np.exp(s * z), stats.QUANTILES[1]) for s in (0.05, 0.3, 0.7)]
    early = [reference.quantile_size(np.exp(s * z), stats.QUANTILES[0]) for s in (0.05, 0.3, 0.7)]
    assert late == sorted(late) and late[2] > 4 * late[0]
    # a right skew thins the early side, which needs fewer samples
    assert early[2] < late[2]


def test_a_reference_smaller_than_its_rule_is_refused():
    reference.check_size(2000, 2000, "here")
    with pytest.raises(reference.ReferenceError, match="smaller than the 2001"):
        reference.check_size(2000, 2001, "here")


def test_raw_statistics_of_a_normal():
    values = np.random.default_rng(5).normal(1.0, 0.1, 200_000)
    raw = reference.raw_statistics(values)
    assert raw["std"] == pytest.approx(0.1, rel=0.01)
    assert raw["early"] == pytest.approx(0.1, rel=0.03)
    assert raw["late"] == pytest.approx(0.1, rel=0.03)
    for bad in ([1.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(reference.ReferenceError):
            reference.raw_statistics(bad)


@pytest.mark.parametrize("text", ["{garbled", '[{"cell": "inv_1"}]',
                                  '[{"cell": "inv_1", "related": "A", "output": "Y", "index": [0, 0], '
                                  '"check": "mean", "samples": 2000}]',
                                  '[{"cell": "inv_1", "related": "A", "output": "Y", "index": [0, 0], '
                                  '"check": "std", "samples": 2000, "colour": "red"}]'] +
                         ['[{"cell": "inv_1", "related": "A", "output": "Y", "index": [0, 0], "check": "std", '
                          f'"samples": 2000, "share": {share}}}]' for share in ("9", '"40"', "true", "40.0")])
def test_garbled_reference_points_fail(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(reference.ReferenceError):
        reference.load_points(path)


def test_a_point_may_ask_a_step_finer_than_its_table(tmp_path):
    path = tmp_path / "points.json"
    path.write_text('[{"cell": "inv_1", "related": "A", "output": "Y", "index": [0, 0], "check": "std", '
                    '"samples": 2000, "share": 10}, {"cell": "inv_1", "related": "A", "output": "Y", '
                    '"index": [0, 0], "check": "std", "samples": 2000, "share": 40}]')
    assert [point["share"] for point in reference.load_points(path)] == [10, 40]


def test_the_committed_reference_points_are_readable():
    for name in ("sigma_points_ci.json", "sigma_points_library_inverter.json", "sigma_points_library_nor_aoi.json",
                 "sigma_points_library_mux.json", "sigma_points_library_mux_subthreshold.json",
                 "sigma_points_library_adder.json",
                 "sigma_points_library_three_state.json"):
        points = reference.load_points(ROOT / "tests" / "cases" / name)
        assert points


SKEWED = """
import json, sys
import numpy as np
from oxsigma import reference, stats
z = np.random.default_rng(1).standard_normal((200, 2))
t = np.exp(0.7 * z[:, 0] + 0.05 * z[:, 1])
point = stats.point_stats(t, z, nominal=1.0)
raw = reference.raw_statistics(np.exp(0.7 * np.random.default_rng(2).standard_normal(200_000)))
print(json.dumps({kind: reference.compare(getattr(point.fitted, kind), raw[kind])[1] for kind in ("early", "late")}))
"""


def run_skewed(folder):
    done = subprocess.run([sys.executable, "-c", SKEWED], cwd=folder, capture_output=True, text=True, check=True)
    return json.loads(done.stdout)


def test_early_and_late_exchanged_in_the_statistics_fail_at_a_skewed_point(tmp_path):
    assert run_skewed(ROOT) == {"early": True, "late": True}
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "oxsigma", copy / "oxsigma", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "swap_early_late_stats.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    assert run_skewed(copy) == {"early": False, "late": False}


def test_the_misses_of_a_sigma_report_name_their_arcs(kit, tmp_path):
    row = {"edge": "fall", "quantity": "transition", "statistic": "late", "reference_samples": 25000,
           "step_move": -0.01, "decided": True}
    point = {"cell": "nor2_2", "related": "A", "output": "Y", "arc": "A->Y", "where": "nor2_2 A->Y at 1.8 V, slew 0.05"}
    report = {"points": [{"point": point, "rows": [dict(row, within=True, error=0.02),
                                                   dict(row, within=False, error=0.109)],
                          "moments": passing_moments([row])},
                         {"point": dict(point, related="B", arc="B->Y"), "rows": [dict(row, within=True, error=-0.05)],
                          "moments": passing_moments([row])}]}
    path = tmp_path / "sigma.json"
    path.write_text(json.dumps(report))
    misses = reference.misses_of(path, kit, quantities=("transition",))
    assert list(misses) == [("sky130_fd_sc_hd__nor2_2", "A->Y")]
    assert "+10.9%" in misses[("sky130_fd_sc_hd__nor2_2", "A->Y")]
    # a transition miss leaves no arc out (design review DR29): the arcs come from delay misses alone
    assert reference.misses_of(path, kit) == {}
    path.write_text('{"points": [{"rows": []}]}')
    with pytest.raises(reference.ReferenceError):
        reference.misses_of(path, kit)
    with pytest.raises(reference.ReferenceError):
        reference.misses_of(tmp_path / "absent.json", kit)


def test_a_prover_given_the_liberty_run_s_settled_tables_characterises_with_them(monkeypatch):
    from oxsigma import montecarlo

    class Stop(Exception):
        pass

    engines = []

    class Engine:
        settled = "not set"

        def __init__(self, *args):
            engines.append(self)

    def describe(kit, condition, full):
        raise Stop

    monkeypatch.setattr(montecarlo, "Characteriser", Engine)
    monkeypatch.setattr(montecarlo, "describe", describe)
    monkeypatch.setattr(reference, "_condition", lambda corner, point: corner)

    class Kit:
        full_name = staticmethod(lambda name: f"sky130_fd_sc_hd__{name}")

    def settled(arc, table):
        return "left out already"
    point = {"cell": "inv_1", "related": "A", "output": "Y", "index": [0, 0], "check": "std", "samples": 2000}
    for hook in (settled, None):
        with pytest.raises(Stop):
            reference.Prover(Kit(), "tt_025C_1v80", None, None, settled=hook).prove(point)
        assert engines[-1].settled is hook
