"""The report of terms per point against terms per table (oxsigma.compare)."""

import json

import pytest

from oxsigma import compare


def corner(worst, misses, run):
    figures = {"centres": 48, "misses": misses, "sigma_worst": worst, "sigma_median": worst / 4,
               "mean_worst": 0.1, "mean_median": 0.05}
    return {"run": run, "between": {"cell A->Y": {"tables": {"delay": {"before": figures, "after": figures}}},
                                    "cell B->Y": {"tables": {}}}}


def sigma(error, within=True, index=(1, 1)):
    row = {"edge": "rise", "quantity": "delay", "statistic": "late", "error": error, "within": within}
    return {"class": "inverter", "points": [{"point": {"cell": "inv_1", "related": "A", "output": "Y",
                                                       "index": list(index), "where": "inv_1 A->Y at [1, 1]"},
                                             "rows": [row]}]}


def test_both_ways_are_printed_side_by_side(tmp_path):
    paths = {}
    for name, data in (("a", corner(0.256, 3, "per point run")), ("b", corner(0.08, 0, "per table run")),
                       ("sa", sigma(0.031)), ("sb", sigma(-0.118, within=False))):
        paths[name] = tmp_path / f"{name}.json"
        paths[name].write_text(json.dumps(data))
    final = corner(0.05, 1, "library run")
    final["between"]["cell A->Y"]["tables"]["delay"]["after"] = {
        "centres": 96, "misses": 1, "sigma_worst": 0.104, "sigma_median": 0.01}
    paths["f"] = tmp_path / "f.json"
    paths["f"].write_text(json.dumps(final))
    text = compare.markdown("a.json", "b.json", json.loads(paths["a"].read_text()),
                            json.loads(paths["b"].read_text()),
                            [("sa.json", "sb.json", sigma(0.031), sigma(-0.118, within=False))], "f.json", final)
    # the final column is the third report's 'after' figures, never the round-0 runs' own
    assert ("| cell A->Y | delay | 48 (3 miss), 25.6% / 6.4% | 48 (0 miss), 8.0% / 2.0% | "
            "96 (1 miss), 10.4% / 1.0% |") in text
    alone = compare.markdown("a.json", "b.json", corner(0.256, 3, "x"), corner(0.08, 0, "y"), [])
    assert "| cell A->Y | delay | 48 (3 miss), 25.6% / 6.4% | 48 (0 miss), 8.0% / 2.0% | not checked |" in alone
    assert "cell B->Y" not in text
    assert "| inv_1 A->Y at [1, 1] | rise delay | late | +3.1% | -11.8% (miss) |" in text
    assert compare.main(["--per-point", str(paths["a"]), "--per-table", str(paths["b"]), "--final", str(paths["f"]),
                         "--sigma", str(paths["sa"]), str(paths["sb"])]) == 0


def test_a_missing_point_a_missing_check_or_a_garbled_file_fails(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.sigma_rows(sigma(0.01), sigma(0.01, index=(2, 2)))
    with pytest.raises(compare.CompareError):
        compare.between_rows({"run": "x"}, corner(0.1, 0, "y"))
    with pytest.raises(compare.CompareError):
        compare.between_rows({"run": "x", "between": {}}, {"run": "y", "between": {}})
    broken = corner(0.1, 0, "x")
    del broken["between"]["cell A->Y"]["tables"]["delay"]["before"]["misses"]
    with pytest.raises(compare.CompareError):
        compare.between_rows(broken, corner(0.1, 0, "y"))
    with pytest.raises(compare.CompareError):
        compare.between_rows(corner(0.1, 0, "x"), corner(0.1, 0, "y"), {"run": "z"})
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    assert compare.main(["--per-point", str(bad), "--per-table", str(bad)]) == 2
