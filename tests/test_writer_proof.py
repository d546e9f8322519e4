"""The exact writer proof on synthetic samples: it passes on the writer and fails on planted errors."""

import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oxsigma import kit as kitmod, libread, liberty, montecarlo, proof

ROOT = Path(__file__).resolve().parents[1]
POINTS = [{"cell": "inv_1", "related": "A", "output": "Y", "index": [i, j]} for i in (0, 1) for j in (0, 2)]


def synthetic_cell():
    rng = np.random.default_rng(7)
    slews, loads = [0.01, 0.1], [0.001, 0.01, 0.1]
    arc = montecarlo.ArcData("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", {}, slews, loads)
    shape = (2, 3)
    arc.devices = ["x0", "x1"]
    arc.shifts = rng.standard_normal((200, 2))
    for k, edge in enumerate(("rise", "fall")):
        nominal = 0.02 + 0.1 * np.add.outer(np.arange(2), np.arange(3)) + 0.01 * k
        arc.nominal_delay[edge] = nominal
        arc.nominal_transition[edge] = 0.8 * nominal
        arc.offset[edge] = np.full(shape, 0.005)
        # ln t spreads by about 0.12 (one device rising, the other falling), so early and late differ by a third
        spread = (0.12 if edge == "rise" else -0.12) * arc.shifts[:, k] + 0.02 * arc.shifts[:, 1 - k]
        noise = rng.normal(0.0, 0.002, shape + (200,))
        arc.delay[edge] = nominal[..., None] * np.exp(spread + noise) - 0.005
        arc.transition[edge] = 0.8 * nominal[..., None] * np.exp(0.8 * spread + noise)
        arc.failed[edge] = np.zeros(shape, dtype=int)
        # the nominal tables carry one more slew, between the first two
        arc.nldm_delay[edge] = np.insert(nominal, 1, nominal[0] + 0.013, axis=0)
        arc.nldm_transition[edge] = 0.8 * arc.nldm_delay[edge]
    arc.nldm_slews, arc.nldm_loads = [0.01, 0.055, 0.1], loads
    # each table's terms, chosen once for the table as a characterisation chooses them
    liberty.choose_table_terms(arc)
    cell = montecarlo.CellData("sky130_fd_sc_hd__inv_1", 3.7536, ["A"], ["Y"], {"Y": "(!A)"}, [arc],
                               {"A": {"rise": 0.0021, "fall": 0.0020}})
    return cell


@pytest.fixture(scope="module")
def setting(kit):
    corner = kitmod.corner("tt_025C_1v80", kit)
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    cell = synthetic_cell()
    return corner, header, [(cell, {arc.key: liberty.arc_statistics(arc) for arc in cell.arcs})]


def test_the_written_tables_equal_the_recomputed_statistics(tmp_path, setting):
    corner, header, cells = setting
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    failures, checked, _ = proof.prove_writer(path, cells, POINTS)
    assert failures == []
    assert checked == len(POINTS) * 24


def test_a_doubled_value_fails(tmp_path, setting):
    corner, header, cells = setting
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    text = path.read_text()
    block = re.search(r'ocv_std_dev_cell_fall \("del_1_2_3"\) \{.*?values \( \\\n\s*"([^"]*)"', text, re.S)
    first = block.group(1).split(", ")[0]
    doubled = liberty.number(2 * float(first))
    path.write_text(text[:block.start(1)] + doubled + text[block.start(1) + len(first):])
    failures, _, _ = proof.prove_writer(path, cells, POINTS)
    assert len(failures) == 1 and "ocv_std_dev_cell_fall" in failures[0]


def test_exchanged_early_and_late_fail(tmp_path, setting):
    corner, header, cells = setting
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "oxsigma", copy / "oxsigma", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "swap_early_late.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    (tmp_path / "input.pickle").write_bytes(pickle.dumps((corner, header, cells)))
    script = ("import pickle, pathlib, oxsigma.liberty as w\n"
              "corner, header, cells = pickle.loads(pathlib.Path('../input.pickle').read_bytes())\n"
              "w.write(pathlib.Path('../swapped.lib'), corner, header, cells, 'synthetic samples')\n")
    subprocess.run([sys.executable, "-c", script], cwd=copy, check=True)
    failures, _, _ = proof.prove_writer(tmp_path / "swapped.lib", cells, POINTS)
    assert failures and all("ocv_sigma_" in line for line in failures)
    assert any("'early'" in line for line in failures) and any("'late'" in line for line in failures)


def test_a_missing_table_or_garbled_points_fail(tmp_path, setting):
    corner, header, cells = setting
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    text = path.read_text()
    cut = re.sub(r'\s*ocv_skewness_rise_transition \("del_1_2_3"\) \{.*?\n        \}', "", text, flags=re.S)
    assert cut != text
    path.write_text(cut)
    failures, _, _ = proof.prove_writer(path, cells, POINTS)
    assert any("table missing" in line for line in failures)
    points = tmp_path / "points.json"
    points.write_text('[{"cell": "inv_1", "index": [0]}]')
    with pytest.raises(proof.ProofError):
        proof.load_points(points)
    points.write_text("{garbled")
    with pytest.raises(proof.ProofError):
        proof.load_points(points)


def test_a_left_out_arc_must_be_absent(tmp_path, setting):
    corner, header, cells = setting
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    failures, _, _ = proof.prove_writer(path, cells, POINTS, ["sky130_fd_sc_hd__inv_1 A->Y"])
    assert failures and all("left out" in line for line in failures)
    liberty.write(path, corner, header, [], "synthetic samples")
    for name in ("sky130_fd_sc_hd__inv_1 A->Y", "sky130_fd_sc_hd__inv_1"):
        failures, checked, _ = proof.prove_writer(path, cells, POINTS, [name])
        assert failures == [] and checked == len(POINTS)


def test_a_liberty_whose_nominal_table_lacks_a_kit_slew_fails(tmp_path, setting):
    corner, header, _ = setting
    cell = synthetic_cell()
    arc = cell.arcs[0]
    # a change that loses the kit's last slew from the nominal index, for the writer and the proof alike
    arc.nldm_slews = arc.nldm_slews[:-1]
    for edge in ("rise", "fall"):
        arc.nldm_delay[edge] = arc.nldm_delay[edge][:-1]
        arc.nldm_transition[edge] = arc.nldm_transition[edge][:-1]
    cells = [(cell, {arc.key: liberty.arc_statistics(arc)})]
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    assert 'index_1 ("0.01000000, 0.05500000");' in path.read_text()
    failures, _, uncompared = proof.prove_writer(path, cells, POINTS)
    # the two proof points at the last slew fail, the two at the first pass
    assert len(failures) == 2 and uncompared == []
    assert all("the nominal index lacks slew 0.1" in line for line in failures)


def test_a_point_outside_the_index_fails_and_a_left_out_arc_has_no_split(tmp_path, setting):
    corner, header, cells = setting
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    outside = [{"cell": "inv_1", "related": "A", "output": "Y", "index": [2, 0]},
               {"cell": "inv_1", "related": "A", "output": "Y", "index": [0, 3]}]
    failures, _, _ = proof.prove_writer(path, cells, outside)
    assert len(failures) == 2 and all("outside the arc's LVF index of 2 x 3 points" in line for line in failures)
    assert proof.widest_split(cells, outside) == (None, -1.0)
    # a left-out arc's points give no split, whatever their index
    assert proof.widest_split(cells, POINTS, ["sky130_fd_sc_hd__inv_1 A->Y"]) == (None, -1.0)
    where, split = proof.widest_split(cells, POINTS)
    assert where.startswith("sky130_fd_sc_hd__inv_1 A->Y") and split > 0


def test_the_widest_split_passes_over_a_left_out_lvf_table_in_either_order(setting):
    _, _, cells = setting
    where, split = proof.widest_split(cells, POINTS)
    group = where.split()[2]
    # the widest table left out, then the other tables of the same arc left out instead
    name = group.removeprefix("ocv_sigma_")
    table = name.replace("cell_", "") + "_delay" if name.startswith("cell_") else name
    without, other = proof.widest_split(cells, POINTS, [f"sky130_fd_sc_hd__inv_1 A->Y/{table}"])
    assert group not in without and other <= split
    rest = [f"sky130_fd_sc_hd__inv_1 A->Y/{e}_{q}" for e in ("rise", "fall") for q in ("delay", "transition")
            if f"{e}_{q}" != table]
    kept, same = proof.widest_split(cells, POINTS, rest)
    assert group in kept and same == split
