"""Yosys's mapping of synth/small.v onto written Liberty files, and the finder of cells with left-out arcs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oxsigma import mapping
from oxsigma.libread import LibertyReadError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mapping.lib"
PREFIX = "sky130_fd_sc_hd__"


def without_arc(text, cell, related):
    start = text.index(f'cell ("{PREFIX}{cell}")')
    end = text.find('  cell ("', start + 1)
    body = re.sub(rf'      timing \(\) \{{\n        related_pin : "{related}";.*?\n      \}}\n', "", text[start:end],
                  count=1, flags=re.S)
    return text[:start] + body + text[end:]


def only(text, *cells):
    for name in re.findall(rf'  cell \("{PREFIX}(\w+)"\)', text):
        if name not in cells:
            start = text.index(f'  cell ("{PREFIX}{name}")')
            text = text[:start] + text[text.index("\n  }\n", start) + 5:]
    return text


def liberty(tmp_path, text):
    path = tmp_path / "cells.lib"
    path.write_text(text)
    return path


def synth(tmp_path, path):
    result = subprocess.run(["synth/run.sh", str(path), str(tmp_path / "synth")], cwd=ROOT,
                            capture_output=True, text=True)
    netlist = tmp_path / "synth" / "small_mapped.v"
    kinds = set(re.findall(r"^\s+(\S+) \S+ \($", netlist.read_text(), re.M)) if result.returncode == 0 else None
    return result, kinds


# finder of left-out arcs
def test_cell_missing_one_arc(tmp_path):
    path = liberty(tmp_path, without_arc(CASE.read_text(), "nor2_2", "A"))
    cells = {cell.name: cell for cell in mapping.read_cells(path)}
    assert cells[PREFIX + "nor2_2"].missing == [("A", "Y")]
    assert mapping.plan(path).dont_use == [PREFIX + "nor2_2"]


def test_cell_with_every_arc():
    cells = mapping.read_cells(CASE)
    assert [cell.name for cell in cells if not cell.whole] == []
    assert mapping.plan(CASE).whole == [PREFIX + name for name in ("inv_1", "nor2_2", "a21oi_2", "mux2i_1")]


def test_three_state_cell(tmp_path):
    ebufn = {cell.name: cell for cell in mapping.read_cells(CASE)}[PREFIX + "ebufn_8"]
    assert ebufn.whole and ebufn.three_state and not ebufn.single_output
    plan = mapping.plan(liberty(tmp_path, without_arc(CASE.read_text(), "ebufn_8", "TE_B")))
    assert plan.dont_use == [PREFIX + "ebufn_8"]


def test_garbled_or_missing_liberty(tmp_path):
    with pytest.raises(LibertyReadError, match="liberty-parser cannot read"):
        mapping.read_cells(liberty(tmp_path, CASE.read_text()[:20000]))
    with pytest.raises(LibertyReadError, match="cannot read .*absent.lib"):
        mapping.read_cells(tmp_path / "absent.lib")
    result = subprocess.run(["synth/run.sh", str(tmp_path / "absent.lib"), str(tmp_path / "synth")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "cannot tell which cells" in result.stdout


def test_functions():
    assert mapping.truth_table("(!(B1|(A1&A2)))", ["A1", "A2", "B1"]) == (
        True, False, True, False, True, False, False, False)
    assert mapping.truth_table("A^B C", ["A", "B", "C"]) == (False, False, False, True, False, True, False, False)
    assert mapping.truth_table("(A+B)'", ["A", "B"]) == (True, False, False, False)
    with pytest.raises(LibertyReadError, match="no input"):
        mapping.truth_table("(!X)", ["A"])


# mapping with Yosys
def test_mapped_netlist_uses_only_library_cells(tmp_path):
    result, kinds = synth(tmp_path, CASE)
    assert result.returncode == 0, result.stdout
    assert "with its Liberty mapper" in result.stdout
    assert kinds and kinds <= {cell.name for cell in mapping.read_cells(CASE)}


def test_left_out_inverter_is_never_mapped(tmp_path):
    path = liberty(tmp_path, without_arc(CASE.read_text(), "inv_1", "A"))
    assert mapping.plan(path).dont_use == [PREFIX + "inv_1"]
    result, kinds = synth(tmp_path, path)
    assert result.returncode == 0, result.stdout
    assert kinds == {PREFIX + "nor2_2"}


def test_left_out_nor2_is_never_mapped(tmp_path):
    path = liberty(tmp_path, without_arc(CASE.read_text(), "nor2_2", "A"))
    assert PREFIX + "nor2_2" in mapping.plan(path).dont_use
    result, kinds = synth(tmp_path, path)
    assert result.returncode == 0, result.stdout
    # the stand-in takes the whole mux2i_1 for its NOR where nor2_2 has a left-out arc
    assert PREFIX + "nor2_2" not in kinds and "its NOR on mux2i_1" in result.stdout


def forced_liberty(tmp_path, path, plan):
    """synth/map.tcl with the plan's mapper forced to ABC's Liberty mapper."""
    plan.mapper = "liberty"
    (tmp_path / "plan").write_text(mapping.plan_text(plan))
    environment = {"OXSIGMA_LIB": str(path), "OXSIGMA_OUT": str(tmp_path), "OXSIGMA_PLAN": str(tmp_path / "plan"),
                   "TMPDIR": "/tmp"}
    return subprocess.run(["yosys", "-c", "synth/map.tcl"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **environment})


def test_abc_needs_a_two_input_gate(tmp_path):
    path = liberty(tmp_path, without_arc(CASE.read_text(), "nor2_2", "A"))
    plan = mapping.plan(path)
    assert plan.mapper == "stand-in" and plan.classes == 3
    result = forced_liberty(tmp_path, path, plan)
    assert result.returncode != 0
    assert "Could not match both phases" in result.stdout


def test_two_whole_cells_take_the_stand_in(tmp_path):
    path = liberty(tmp_path, only(CASE.read_text(), "inv_1", "nor2_2"))
    assert mapping.plan(path).classes == 2
    result, kinds = synth(tmp_path, path)
    assert result.returncode == 0, result.stdout
    assert "abc -g NOR stand-in" in result.stdout and "(inv_1 nor2_2)" in result.stdout
    assert kinds == {PREFIX + "inv_1", PREFIX + "nor2_2"}


def test_abc_refuses_two_whole_cells(tmp_path):
    # the plan's bar of three classes, forced down: ABC's Liberty mapper stops on the two whole cells that the
    # CI sample's Liberty holds
    path = liberty(tmp_path, only(CASE.read_text(), "inv_1", "nor2_2"))
    plan = mapping.plan(path)
    result = forced_liberty(tmp_path, path, plan)
    assert result.returncode != 0
    assert "The current library is not available" in result.stdout


def test_stand_in_without_an_inverter_ties_a_nor(tmp_path):
    path = liberty(tmp_path, only(CASE.read_text(), "nor2_2", "mux2i_1"))
    assert mapping.plan(path).mapper == "stand-in"
    result, kinds = synth(tmp_path, path)
    assert result.returncode == 0, result.stdout
    assert kinds == {PREFIX + "nor2_2"}
    assert re.search(r"\.A\((\S+)\),\s*\.B\(\1\)", (tmp_path / "synth" / "small_mapped.v").read_text())


def test_stand_in_on_mux_alone_ties_its_inputs(tmp_path):
    path = liberty(tmp_path, only(CASE.read_text(), "mux2i_1", "a21oi_2"))
    plan = mapping.plan(path)
    assert (plan.mapper, plan.nor, plan.inverter) == ("stand-in", PREFIX + "mux2i_1", PREFIX + "mux2i_1")
    result, kinds = synth(tmp_path, path)
    assert result.returncode == 0, result.stdout
    assert kinds == {PREFIX + "mux2i_1"}
    assert "its NOR on mux2i_1 and its NOT on mux2i_1" in result.stdout
    assert re.search(r"\.A0\((\S+)\),\s*\.A1\(\1\),\s*\.S\(\1\)", (tmp_path / "synth" / "small_mapped.v").read_text())
    assert "SUCCESS" in (tmp_path / "synth" / "equiv.log").read_text()


def test_stand_in_on_mux_and_inverter(tmp_path):
    path = liberty(tmp_path, only(CASE.read_text(), "inv_1", "mux2i_1"))
    result, kinds = synth(tmp_path, path)
    assert result.returncode == 0, result.stdout
    assert kinds == {PREFIX + "inv_1", PREFIX + "mux2i_1"}


def cells_of(**whole):
    return [mapping.Cell(PREFIX + name, ["A"], {"Y": "!A"}, missing=[] if ok else [("A", "Y")])
            for name, ok in whole.items()]


def test_stand_in_takes_a_whole_cell_first():
    # nor2_2 before mux2i_1 where both are whole, and the whole one where one has a left-out arc, in both orders
    assert mapping.stand_in(cells_of(nor2_2=True, mux2i_1=True)) == (PREFIX + "nor2_2",) * 2
    assert mapping.stand_in(cells_of(mux2i_1=True, nor2_2=False)) == (PREFIX + "mux2i_1",) * 2
    assert mapping.stand_in(cells_of(nor2_2=False, mux2i_1=True)) == (PREFIX + "mux2i_1",) * 2
    assert mapping.stand_in(cells_of(mux2i_1=False, nor2_2=True)) == (PREFIX + "nor2_2",) * 2
    # a whole inverter before a tied NOR cell, and a tied whole NOR cell before an inverter with a left-out arc
    assert mapping.stand_in(cells_of(nor2_2=True, inv_1=True)) == (PREFIX + "nor2_2", PREFIX + "inv_1")
    assert mapping.stand_in(cells_of(inv_1=False, nor2_2=True)) == (PREFIX + "nor2_2", PREFIX + "nor2_2")
    assert mapping.stand_in(cells_of(inv_1=False, nor2_2=False)) == (PREFIX + "nor2_2", PREFIX + "inv_1")
    # only cells with a left-out arc: they are used, and synth/run.sh names them
    assert mapping.stand_in(cells_of(mux2i_1=False)) == (PREFIX + "mux2i_1",) * 2


def test_stand_in_needs_a_nor_cell(tmp_path):
    with pytest.raises(mapping.MappingError, match="has none of"):
        mapping.stand_in(cells_of(inv_1=True, a21oi_2=True))
    result, _ = synth(tmp_path, liberty(tmp_path, only(CASE.read_text(), "inv_1", "a21oi_2")))
    assert result.returncode == 1 and "cannot tell which cells" in result.stdout
    assert "has none of" in result.stderr


def test_wrong_pins_of_the_stand_in_fail_the_equivalence_proof(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("oxsigma", "synth"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "build").symlink_to(ROOT / "build")
    patch = ROOT / "tests" / "faults" / "stand_in_mux_pins.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    path = liberty(tmp_path, only(CASE.read_text(), "mux2i_1"))
    result = subprocess.run(["synth/run.sh", str(path), str(tmp_path / "synth")], cwd=copy, capture_output=True,
                            text=True)
    assert result.returncode == 1, result.stdout
    assert "does not compute synth/small.v" in result.stdout


def test_liberty_mapper_without_a_whole_inverter_fails_the_proof(tmp_path):
    # ABC's classic mapper with inv_1 as -dont_use returns a netlist of nor2_2 alone that does not compute the
    # design, so the plan takes the stand-in there, and the proof catches the netlist where it is forced
    path = liberty(tmp_path, without_arc(CASE.read_text(), "inv_1", "A"))
    plan = mapping.plan(path)
    assert plan.mapper == "stand-in" and plan.classes == 3 and plan.two_input
    plan.mapper = "liberty"
    (tmp_path / "plan").write_text(mapping.plan_text(plan))
    environment = {**os.environ, "OXSIGMA_LIB": str(path), "OXSIGMA_OUT": str(tmp_path),
                   "OXSIGMA_PLAN": str(tmp_path / "plan"), "TMPDIR": "/tmp"}
    mapped = subprocess.run(["yosys", "-c", "synth/map.tcl"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert mapped.returncode == 0, mapped.stdout[-2000:]
    proof = subprocess.run(["yosys", "-c", "synth/equiv.tcl"], cwd=ROOT, capture_output=True, text=True,
                           env=environment)
    assert proof.returncode != 0 and "proof did fail" in proof.stderr


def test_every_nor_cell_has_a_tied_form():
    assert set(mapping.TIED) == set(mapping.NOR_CELLS)
