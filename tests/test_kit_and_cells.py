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
    ("inv_1", "(!A)", [("A", "negative_unate", [{}])]),
    ("nor2_2", "(!A&!B)", [("A", "negative_unate", [{"B": 0}]), ("B", "negative_unate", [{"A": 0}])]),
    # B1 switches Y under three side states, A1 and A2 under one each
    ("a21oi_2", "(!(B1|(A1&A2)))", [
        ("A1", "negative_unate", [{"A2": 1, "B1": 0}]),
        ("A2", "negative_unate", [{"A1": 1, "B1": 0}]),
        ("B1", "negative_unate", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}])]),
    # the select of mux2i_1 gives a rising Y under one state and a falling Y under the other
    ("mux2i_1", "((!A1&S)|(!A0&!S))", [
        ("A0", "negative_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
        ("A1", "negative_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
        ("S", "non_unate", [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}])]),
])
def test_logic_from_the_netlist(kit, corner, name, function, arcs):
    cell, _, grids, functions = montecarlo.describe(kit, corner, name)
    assert functions == {"Y": function}
    found = [(a.related, a.sense, [s.side for s in a.states]) for a in cells.arcs(cell)]
    assert found == arcs
    for related, _, _ in arcs:
        assert len(grids[(related, "Y")].slews) == 7


def test_the_select_of_mux2i_1_gives_both_output_edges(kit):
    cell = cells.from_netlist(kitmod.cell_subckt(kit, "mux2i_1"))
    select = next(a for a in cells.arcs(cell) if a.related == "S")
    assert [s.edges for s in select.states] == [{"rise": "fall", "fall": "rise"}, {"rise": "rise", "fall": "fall"}]


def test_a_netlist_that_disagrees_with_the_shipped_function_fails(kit, corner, monkeypatch):
    real = libread.read_cell

    def wrong(path, name):
        grids, functions, three_states = real(path, name)
        # the shipped string of a21oi_2 with its AND turned into an OR
        return grids, {"Y": "(!A1&!B1) & (!A2&!B1)"}, three_states

    monkeypatch.setattr(libread, "read_cell", wrong)
    with pytest.raises(cells.CellError, match="sky130_fd_sc_hd__a21oi_2.Y: function .* disagrees with the netlist"):
        montecarlo.describe(kit, corner, "a21oi_2")


def test_a_side_state_that_does_not_sensitise_the_arc_is_rejected(kit):
    cell = cells.from_netlist(kitmod.cell_subckt(kit, "a21oi_2"))
    assert cells.check_state(cell, "B1", "Y", {"A1": 1, "A2": 0}).edges == {"rise": "fall", "fall": "rise"}
    # A1 = A2 = 1 holds Y low whatever B1 does
    with pytest.raises(cells.CellError, match="does not sensitise"):
        cells.check_state(cell, "B1", "Y", {"A1": 1, "A2": 1})
    with pytest.raises(cells.CellError, match="does not tie exactly"):
        cells.check_state(cell, "B1", "Y", {"A1": 0})


def test_an_internal_node_that_floats_is_rejected():
    # the gate node n1 is driven by nothing, so Y cannot be settled
    text = (".subckt broken A VGND VNB VPB VPWR Y\n"
            "X0 VGND n1 Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(cells.CellError, match="node n1 would float"):
        cells.from_netlist(text)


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
