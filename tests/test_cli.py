"""The command line's cell items: CELL for every arc, CELL:PIN[/OUTPUT[/KIND]][,...] for some, anything else
refused."""

import pytest

from oxsigma import cli, libread, montecarlo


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
