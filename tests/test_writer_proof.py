"""The exact writer proof on synthetic samples: it passes on the writer and fails on planted errors."""

import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oxsigma import between, kit as kitmod, libread, liberty, montecarlo, proof

ROOT = Path(__file__).resolve().parents[1]
POINTS = [{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [i, j]} for i in (0, 1) for j in (0, 2)]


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


def refined_cell(added_slews, added_loads, record=True):
    """The synthetic cell with its LVF index refined by one round that added these slews and loads. An added point
    takes the samples of its nearest kit point scaled by 1.1, so that none of its values equals a kit point's."""
    cell = synthetic_cell()
    arc = cell.arcs[0]
    arc.choice = {table: {(i, j): (0, 1) for i in range(len(arc.slews)) for j in range(len(arc.loads))}
                  for table in arc.tables}
    grid = between.from_arc(arc)
    grid.slews = sorted(grid.slews + added_slews)
    grid.loads = sorted(grid.loads + added_loads)
    for places in grid.places.values():
        for s in grid.slews:
            for l in grid.loads:
                if (s, l) not in places:
                    near = places[(min(arc.slews, key=lambda v: abs(v - s)), min(arc.loads, key=lambda v: abs(v - l)))]
                    places[(s, l)] = between.Place(near.way, near.nominal * 1.1, near.offset, near.values * 1.1, 0,
                                                   terms=near.terms)
    found = {"rounds": [{"slews": added_slews, "loads": added_loads}]}
    if record:
        found.update(base_slews=list(arc.slews), base_loads=list(arc.loads))
    cell.arcs = [between.to_arc(arc, grid, found)]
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
    failures, compared, absent = proof.prove_writer(path, cells, POINTS)
    assert failures == []
    assert compared == len(POINTS) * 24 and absent == 0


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
    for garbled in ('[{"cell": "inv_1", "kit_index": [0]}]', "{garbled", '{"cell": "inv_1"}', '["inv_1"]',
                    '[{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [0, 1, 2]}]',
                    '[{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [0, 1.0]}]',
                    '[{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [0, true]}]',
                    '[{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [0, 1], "index": [0, 1]}]'):
        points.write_text(garbled)
        with pytest.raises(proof.ProofError):
            proof.load_points(points)
    with pytest.raises(proof.ProofError):
        proof.load_points(tmp_path / "absent.json")


def test_an_empty_or_old_format_points_file_is_refused(tmp_path):
    points = tmp_path / "points.json"
    points.write_text("[]")
    with pytest.raises(proof.ProofError, match="at least one point"):
        proof.load_points(points)
    # a position in the LVF index, which its rounds move
    points.write_text('[{"cell": "inv_1", "related": "A", "output": "Y", "index": [0, 1]}]')
    with pytest.raises(proof.ProofError, match="kit_index"):
        proof.load_points(points)
    points.write_text('[{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [0, 1]}]')
    assert proof.load_points(points) == [{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [0, 1]}]


def test_the_committed_points_lie_on_the_kits_index(kit):
    points = proof.load_points(ROOT / "tests" / "cases" / "writer_points.json")
    for point in points:
        cell, related, output, _ = proof.point_key(point)
        grid = libread.read_cell(kit.liberty("tt_025C_1v80"), cell)[0][(related, output)]
        i, j = point["kit_index"]
        assert 0 <= i < len(grid.slews) and 0 <= j < len(grid.loads), point


def test_a_left_out_arc_must_be_absent(tmp_path, setting):
    corner, header, cells = setting
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    failures, _, _ = proof.prove_writer(path, cells, POINTS, ["sky130_fd_sc_hd__inv_1 A->Y"])
    assert len(failures) == len(POINTS) + 1 and all("left out" in line for line in failures[:-1])
    # every point's arc left out and absent: nothing is compared, so the proof fails
    liberty.write(path, corner, header, [], "synthetic samples")
    for name in ("sky130_fd_sc_hd__inv_1 A->Y", "sky130_fd_sc_hd__inv_1"):
        failures, compared, absent = proof.prove_writer(path, cells, POINTS, [name])
        assert failures == [f"no value was compared at the {len(POINTS)} proof points ({len(POINTS)} absences "
                            "checked)"]
        assert compared == 0 and absent == len(POINTS)
    failures, compared, _ = proof.prove_writer(path, cells, [], [])
    assert failures == ["no value was compared at the 0 proof points (0 absences checked)"] and compared == 0


def test_a_left_out_arc_beside_a_compared_one_passes(tmp_path, setting):
    corner, header, _ = setting
    kept, out = synthetic_cell(), synthetic_cell()
    out.name = out.arcs[0].cell = "sky130_fd_sc_hd__inv_2"
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, [(kept, {kept.arcs[0].key: liberty.arc_statistics(kept.arcs[0])})],
                  "synthetic samples")
    cells = [(kept, None), (out, None)]
    points = POINTS + [dict(point, cell="inv_2") for point in POINTS]
    failures, compared, absent = proof.prove_writer(path, cells, points, ["sky130_fd_sc_hd__inv_2"])
    assert failures == [] and compared == len(POINTS) * 24 and absent == len(POINTS)
    # a left-out arc's point off the kit's index still fails
    stale = [dict(POINTS[0], cell="inv_2", kit_index=[2, 0])]
    failures, _, _ = proof.prove_writer(path, cells, POINTS + stale, ["sky130_fd_sc_hd__inv_2"])
    assert len(failures) == 1 and "outside the kit's index of 2 x 3 points" in failures[0]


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
    failures, compared, _ = proof.prove_writer(path, cells, POINTS)
    # the two proof points at the last slew fail, the two at the first pass
    assert len(failures) == 2 and compared == 2 * 24
    assert all("the nominal index lacks slew 0.1" in line for line in failures)


def test_a_point_outside_the_index_fails_and_a_left_out_arc_has_no_split(tmp_path, setting):
    corner, header, cells = setting
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, cells, "synthetic samples")
    # one past the kit's last slew, one past its last load, and one before its first slew
    outside = [dict(POINTS[0], kit_index=index) for index in ([2, 0], [0, 3], [-1, 0])]
    failures, compared, _ = proof.prove_writer(path, cells, outside)
    assert compared == 0 and len(failures) == 4
    assert all("outside the kit's index of 2 x 3 points" in line for line in failures[:3])
    assert failures[3].startswith("no value was compared")
    failures, compared, _ = proof.prove_writer(path, cells, POINTS + outside)
    assert compared == len(POINTS) * 24 and len(failures) == 3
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


def test_a_kit_point_is_found_at_its_lvf_position_past_added_points(tmp_path, setting):
    corner, header, _ = setting
    # one slew added before the kit's last, and two loads, before the kit's first and between its first two
    cell = refined_cell([0.03], [0.0005, 0.005])
    arc = cell.arcs[0]
    assert arc.slews == [0.01, 0.03, 0.1] and arc.loads == [0.0005, 0.001, 0.005, 0.01, 0.1]
    assert proof.kit_place(arc, 1, 2) == ((2, 4), (2, 2))
    assert proof.kit_place(arc, 0, 1) == ((0, 3), (0, 1))
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, [(cell, {arc.key: arc.statistics})], "synthetic samples")
    failures, compared, _ = proof.prove_writer(path, [(cell, None)], POINTS)
    assert failures == [] and compared == len(POINTS) * 24
    # the nominal value of the kit's last point, doubled, shows
    text = path.read_text()
    block = re.search(r"\n\s*cell_rise \(\"[^\"]*\"\) \{.*?values \((.*?)\);", text, re.S)
    last = list(re.finditer(r"-?\d+\.\d+", block.group(1)))[-1]
    start = block.start(1) + last.start()
    path.write_text(text[:start] + liberty.number(2 * float(last.group())) + text[block.start(1) + last.end():])
    failures, _, _ = proof.prove_writer(path, [(cell, None)], POINTS)
    assert len(failures) == 1 and "('cell_rise', None) at kit point [1, 2]" in failures[0]


def test_a_kit_point_that_the_lvf_index_lacks_fails(tmp_path, setting):
    corner, header, _ = setting
    cell = synthetic_cell()
    arc = cell.arcs[0]
    # the kit's index holds the nominal tables' middle slew and a load of its own, which the LVF index lacks
    arc.between = {"base_slews": [0.01, 0.055, 0.1], "base_loads": [0.001, 0.01, 0.05, 0.1], "rounds": []}
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, [(cell, {arc.key: liberty.arc_statistics(arc)})], "synthetic samples")
    points = [dict(POINTS[0], kit_index=index) for index in ([1, 0], [0, 2], [2, 3])]
    failures, compared, _ = proof.prove_writer(path, [(cell, None)], points)
    assert compared == 24 and len(failures) == 2
    assert failures[0].endswith("at kit point [1, 0]: the LVF index lacks slew 0.055")
    assert failures[1].endswith("at kit point [0, 2]: the LVF index lacks load 0.05, and the nominal index lacks "
                                "load 0.05")


def test_a_refined_arc_without_its_kits_index_fails(tmp_path, setting):
    corner, header, _ = setting
    cell = refined_cell([0.03], [0.005], record=False)
    arc = cell.arcs[0]
    path = tmp_path / "lib.lib"
    liberty.write(path, corner, header, [(cell, {arc.key: arc.statistics})], "synthetic samples")
    failures, compared, _ = proof.prove_writer(path, [(cell, None)], POINTS)
    assert compared == 0 and len(failures) == len(POINTS) + 1
    assert all("its LVF index has rounds but no record of the kit's index" in line for line in failures[:-1])
