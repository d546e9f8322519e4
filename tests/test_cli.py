"""The command line's cell items: CELL for every arc, CELL:PIN[,PIN] for some, anything else refused."""

import pytest

from oxsigma import cli, libread, montecarlo


def test_cell_items_are_read():
    assert cli.cell_specs(["inv_1", "nor2_2:B", "mux2i_1:A0,S"]) == [
        ("inv_1", None), ("nor2_2", ["B"]), ("mux2i_1", ["A0", "S"])]


@pytest.mark.parametrize("item", ["mux2i_1:", ":S", "", "nor2_2:,"])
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
