"""The command line's cell items (CELL for every arc, CELL:PIN[/OUTPUT[/KIND]][,...] for some, anything else
refused), and its runs given a committed LVF index that lacks a cell."""

import dataclasses
import json
from types import SimpleNamespace

import pytest

from oxsigma import cli, libread, liberty, montecarlo
from test_writer_proof import synthetic_cell


def test_cell_items_are_read():
    assert cli.cell_specs(["inv_1", "nor2_2:B", "mux2i_1:A0,S", "fa_1:CIN/COUT", "ebufn_8:TE_B/Z/enable"]) == [
        ("inv_1", None), ("nor2_2", ["B"]), ("mux2i_1", ["A0", "S"]), ("fa_1", ["CIN/COUT"]),
        ("ebufn_8", ["TE_B/Z/enable"])]


@pytest.mark.parametrize("item", ["mux2i_1:", ":S", "", "nor2_2:,", "fa_1:CIN/", "ebufn_8:TE_B/Z/tristate",
                                  "ebufn_8:TE_B/Z/enable/1"])
def test_a_garbled_cell_item_is_refused(item):
    with pytest.raises(cli.UsageError, match="cannot read the cell"):
        cli.cell_specs([item])


def test_a_pin_without_an_arc_is_refused_before_anything_runs(kit, corner):
    # no runner: the item must be refused before a deck is rendered
    engine = montecarlo.Characteriser(kit, corner, None, libread.read_header(kit.liberty("tt_025C_1v80")))
    with pytest.raises(montecarlo.CharacteriseError, match="has no arc from Y"):
        cli.characterise_cell(engine, "nor2_2", ["B", "Y"])


def test_the_command_refuses_a_garbled_item_with_a_message(capsys):
    assert cli.main(["characterise", "--corner", "tt_025C_1v80", "--cells", "nor2_2:", "--offline"]) == 2
    assert "cannot read the cell 'nor2_2:'" in capsys.readouterr().err


def test_a_selection_names_the_arcs_of_one_output_and_timing_type(kit, corner):
    engine = montecarlo.Characteriser(kit, corner, None, libread.read_header(kit.liberty("tt_025C_1v80")))
    asked = []
    engine.cell = lambda name, arcs=None: asked.append(arcs)
    cli.characterise_cell(engine, "fa_1", ["CIN/COUT"])
    cli.characterise_cell(engine, "ebufn_8", ["TE_B/Z/enable"])
    cli.characterise_cell(engine, "ebufn_8", ["TE_B"])
    assert asked == [["CIN->COUT"], ["TE_B->Z:enable"], ["TE_B->Z:enable", "TE_B->Z:disable"]]
    with pytest.raises(montecarlo.CharacteriseError, match="has no arc from A/Z/enable"):
        cli.characterise_cell(engine, "ebufn_8", ["A/Z/enable"])


def test_a_cell_stays_out_once_an_output_keeps_no_combinational_arc():
    def arc(related, output, kind="combinational"):
        found = montecarlo.ArcData("sky130_fd_sc_hd__ebufn_8", related, output, "positive_unate", {}, [], [])
        found.kind = kind
        return found

    arcs = [arc("A", "Z"), arc("TE_B", "Z", "three_state_enable"), arc("TE_B", "Z", "three_state_disable")]
    cell = montecarlo.CellData("sky130_fd_sc_hd__ebufn_8", 26.3, ["A", "TE_B"], ["Z"], {"Z": "(A)"}, arcs)
    assert [a.key for a in cli.written_arcs(cell, {}, {})] == ["A->Z", "TE_B->Z:enable", "TE_B->Z:disable"]
    kept = cli.written_arcs(cell, {}, {"sky130_fd_sc_hd__ebufn_8 TE_B->Z:enable": "poor fit"})
    assert [a.key for a in kept] == ["A->Z", "TE_B->Z:disable"]
    # the data arc left out, by a poor fit or by a missed reference: the three-state arcs alone stay out
    assert cli.written_arcs(cell, {}, {"sky130_fd_sc_hd__ebufn_8 A->Z": "poor fit"}) is None
    assert cli.written_arcs(cell, {("sky130_fd_sc_hd__ebufn_8", "A->Z"): "missed"}, {}) is None


# a run given a committed LVF index that lacks a cell, on synthetic samples in place of ngspice runs


def _synthetic(self, name, arcs=None):
    """The engine's cell: the synthetic inverter's samples under the cell's own name, through the engine's
    between-points stage as a characterisation runs it."""
    data = synthetic_cell()
    data.name = self.kit.full_name(name)
    for arc in data.arcs:
        arc.cell = data.name
        arc.refinement = [{"round": 0, "slews": 2, "loads": 3, "worst_share_of_bound": 0.5, "split_slews": [],
                           "split_loads": []}]
        arc.choice = {table: {place: (0, 1) for place in arc.points()} for table in arc.tables}
        arc.statistics = liberty.arc_statistics(arc)
    if self.lvf is not None:
        plans = {arc.key: SimpleNamespace(benches=[]) for arc in data.arcs}
        data.arcs = self.lvf(self, data.name, plans, data, None, None)
    return data


def _index_of_inv_1(path):
    """A committed LVF index that holds inv_1 A->Y, passed on the synthetic grid, and no other arc."""
    entry = {"slews": [0.01, 0.1], "loads": [0.001, 0.01, 0.1], "rounds": [], "left_out_tables": {},
             "outcome": {"status": "passed"}}
    path.write_text(json.dumps({"generated_by": "test", "arcs": {"sky130_fd_sc_hd__inv_1 A->Y": entry}}))
    return path


LACKS = ("sky130_fd_sc_hd__fa_1 A->Y\tA->Y: left out without a check between grid points (the committed LVF index "
         "has no entry for sky130_fd_sc_hd__fa_1 A->Y, so nothing says that its LVF tables hold between grid points)")


@pytest.mark.parametrize("centres", [False, True])
def test_a_run_given_an_index_that_lacks_a_cell_leaves_it_out_with_its_reason_and_writes_the_rest(
        tmp_path, monkeypatch, capsys, centres):
    monkeypatch.setattr(montecarlo.Characteriser, "cell", _synthetic)
    index = _index_of_inv_1(tmp_path / "index.json")
    flags = []
    if centres:
        path = tmp_path / "centres.json"
        path.write_text('[{"cell": "fa_1", "arc": "A->Y", "cell_index": [0, 0]}]')
        flags = ["--centres", str(path)]
    code = cli.main(["characterise", "--corner", "tt_025C_1v80", "--cells", "inv_1", "fa_1", "--offline",
                     "--build", str(tmp_path / "build"), "--out", str(tmp_path / "lib"), "--reports",
                     str(tmp_path / "reports"), "--lvf-index", str(index)] + flags)
    printed = capsys.readouterr()
    assert "Traceback" not in printed.err and "oxsigma:" not in printed.err
    omitted = (tmp_path / "lib" / "tt_025C_1v80.omitted").read_text().splitlines()
    assert LACKS in omitted
    assert "sky130_fd_sc_hd__fa_1\tevery combinational arc of an output was left out" in omitted
    text = (tmp_path / "lib" / "tt_025C_1v80.lib").read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text and 'cell ("sky130_fd_sc_hd__fa_1")' not in text
    report = (tmp_path / "reports" / "tt_025C_1v80.md").read_text()
    assert "| sky130_fd_sc_hd__fa_1 A->Y | | | | | | | | 2 x 3 | 0, 0 | left out: the committed LVF index has no " \
           "entry for it |" in report
    if centres:
        # the listed centre's arc is not in the index, so it cannot be checked and the check fails
        assert code == 1
        assert "MISS between grid points: sky130_fd_sc_hd__fa_1 A->Y: the listed centres name an arc that the " \
               "committed LVF index lacks, so none of them can be checked" in printed.out
    else:
        assert code == 0


def test_the_writer_proof_fails_an_arc_that_the_index_lacks_unless_the_run_left_it_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(montecarlo.Characteriser, "cell", _synthetic)
    index = _index_of_inv_1(tmp_path / "index.json")
    points = tmp_path / "points.json"
    points.write_text('[{"cell": "inv_1", "related": "A", "output": "Y", "kit_index": [1, 2]}, '
                      '{"cell": "fa_1", "related": "A", "output": "Y", "kit_index": [1, 2]}]')
    run = ["--corner", "tt_025C_1v80", "--cells", "inv_1", "fa_1", "--build", str(tmp_path / "build")]

    # the Liberty of a run given the index: fa_1 left out and named in its left-out list
    assert cli.main(["characterise"] + run + ["--offline", "--out", str(tmp_path / "lib"), "--reports",
                                              str(tmp_path / "reports"), "--lvf-index", str(index)]) == 0
    lib, omitted = tmp_path / "lib" / "tt_025C_1v80.lib", tmp_path / "lib" / "tt_025C_1v80.omitted"
    prove = ["prove-writer"] + run + ["--points", str(points), "--lvf-index", str(index)]
    capsys.readouterr()
    assert cli.main(prove + ["--lib", str(lib), "--omitted", str(omitted)]) == 0
    assert "writer proof passed" in capsys.readouterr().out

    # the same Liberty with a left-out list that does not name fa_1
    kept = tmp_path / "kept.omitted"
    kept.write_text("".join(line + "\n" for line in omitted.read_text().splitlines()
                            if not line.startswith("sky130_fd_sc_hd__fa_1")))
    assert cli.main(prove + ["--lib", str(lib), "--omitted", str(kept)]) == 1
    printed = capsys.readouterr()
    assert "Traceback" not in printed.err
    assert ("('sky130_fd_sc_hd__fa_1', 'A', 'Y', 'combinational'): left out without a check between grid points "
            "(the committed LVF index has no entry for sky130_fd_sc_hd__fa_1 A->Y, so nothing says that its LVF "
            "tables hold between grid points), but the left-out list does not name it") in printed.out

    # a Liberty written without the index holds fa_1: the proof on the index fails rather than passing
    assert cli.main(["characterise"] + run + ["--offline", "--out", str(tmp_path / "plain"), "--reports",
                                              str(tmp_path / "plain_reports")]) == 0
    plain = tmp_path / "plain" / "tt_025C_1v80.lib"
    assert 'cell ("sky130_fd_sc_hd__fa_1")' in plain.read_text()
    capsys.readouterr()
    assert cli.main(prove + ["--lib", str(plain), "--omitted", str(tmp_path / "plain" / "tt_025C_1v80.omitted")]) == 1
    printed = capsys.readouterr()
    assert "Traceback" not in printed.err
    assert "but the Liberty still has its timing group" in printed.out and "writer proof FAILED" in printed.out


def test_an_arc_that_the_index_lacks_takes_its_output_out_before_the_other_arcs_run(tmp_path):
    data = synthetic_cell()
    arc = data.arcs[0]
    arc.refinement = [{"round": 0, "slews": 2, "loads": 3, "worst_share_of_bound": 0.5, "split_slews": [],
                       "split_loads": []}]
    arc.statistics = liberty.arc_statistics(arc)
    # a second output, Z, whose one arc the index lacks
    other = dataclasses.replace(arc, output="Z")
    arguments = SimpleNamespace(lvf_index=str(_index_of_inv_1(tmp_path / "index.json")), lvf_index_out=None,
                                centres=None)
    setting = cli.between_setting(arguments, None, None, [], "tt_025C_1v80")
    assert setting.skip(data.name, ["Y"], [arc]) == {}
    reason = "the cell is left out: no combinational arc to Z is kept"
    assert setting.skip(data.name, ["Y", "Z"], [arc, other]) == {"A->Y": reason, "A->Z": reason}
