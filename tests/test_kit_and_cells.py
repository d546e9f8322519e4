import pytest

from oxsigma import cells, kit as kitmod, libread, montecarlo


def test_unknown_kit_is_rejected():
    with pytest.raises(kitmod.KitError, match="unknown kit 'nokit'"):
        kitmod.open_kit("nokit")


def test_unknown_corner_is_rejected(kit):
    with pytest.raises(kitmod.KitError, match="unknown corner 'tt_025C_9v99'"):
        kitmod.corner("tt_025C_9v99", kit)


def test_missing_cell_is_rejected(kit):
    with pytest.raises(kitmod.KitError, match="no subcircuit"):
        kitmod.cell_subckt(kit, "inv_99")


def test_area_from_the_lef(kit):
    assert kitmod.cell_area(kit, "inv_1") == pytest.approx(1.38 * 2.72)
    assert kitmod.cell_area(kit, "nor2_2") == pytest.approx(2.3 * 2.72)


@pytest.mark.parametrize("name, function, arcs", [
    ("inv_1", "(!A)", [("A", "negative_unate", {})]),
    ("nor2_2", "(!A&!B)", [("A", "negative_unate", {"B": 0}), ("B", "negative_unate", {"A": 0})]),
])
def test_logic_from_the_netlist(kit, corner, name, function, arcs):
    cell, _, grids, functions = montecarlo.describe(kit, corner, name)
    assert functions == {"Y": function}
    found = [(a.related, a.sense, a.side) for a in cells.arcs(cell)]
    assert found == arcs
    for related, _, _ in arcs:
        assert len(grids[(related, "Y")].slews) == 7


def test_function_strings_evaluate():
    levels = {"A": 1, "B": 0}
    assert cells.evaluate_function("(!A&!B)", levels) == 0
    assert cells.evaluate_function("!(A|B)", {"A": 0, "B": 0}) == 1
    assert cells.evaluate_function("A B'", levels) == 1
    assert cells.evaluate_function("(A^B)+0", levels) == 1
    with pytest.raises(cells.CellError):
        cells.evaluate_function("(A&", levels)
    with pytest.raises(cells.CellError):
        cells.evaluate_function("A&C", levels)


def test_a_wrong_function_string_is_caught(kit):
    cell = cells.from_netlist(kitmod.cell_subckt(kit, "nor2_2"))
    cells.check_function(cell, "Y", "!(A|B)")
    with pytest.raises(cells.CellError, match="disagrees"):
        cells.check_function(cell, "Y", "!(A&B)")


def test_a_floating_output_is_rejected():
    text = ".subckt broken A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    with pytest.raises(cells.CellError, match="float"):
        cells.from_netlist(text)


def test_shipped_header(kit):
    header = libread.read_header(kit.liberty("tt_025C_1v80"))
    assert header.input_threshold == {"rise": 50.0, "fall": 50.0}
    assert header.slew_lower == {"rise": 20.0, "fall": 20.0}
    assert header.slew_upper == {"rise": 80.0, "fall": 80.0}
    assert header.slew_derate == 1.0


def test_missing_or_garbled_liberty_fails(tmp_path, kit):
    with pytest.raises(libread.LibertyReadError):
        libread.read_header(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (x) {\n time_unit : "1ns"\n cell (a) {\n')
    with pytest.raises(libread.LibertyReadError):
        libread.read_header(garbled)
    head = kit.liberty("tt_025C_1v80").read_text()[:4000]
    cut = tmp_path / "cut.lib"
    cut.write_text(head.replace("slew_derate_from_library", "slew_derate_unknown") + "\ncell (x) {}\n}\n")
    with pytest.raises(libread.LibertyReadError):
        libread.read_header(cut)
