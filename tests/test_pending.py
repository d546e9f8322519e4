import pytest

from oxsigma import cli, pending


def write(tmp_path, text, name="pending"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_rows_are_read(tmp_path):
    rows = pending.read(write(tmp_path, "spec:cell:x not built yet\n\noxsigma:liberty:c/t/present 12% over\n"))
    assert rows == [("spec:cell:x", "not built yet"), ("oxsigma:liberty:c/t/present", "12% over")]


@pytest.mark.parametrize("text", ["spec:cell:x\n", "no key here\n", " spec:cell:x reason\n"])
def test_a_garbled_row_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, text))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "absent")


@pytest.mark.parametrize("key", ["oxsigma:reference", "oxsigma:arcs:sky130_fd_sc_hd__inv_1", "own:yield"])
def test_an_accuracy_gate_on_the_list_fails(key):
    assert pending.check([(key, "a reason")], {}, "tt_025C_1v80")


def test_unbuilt_parts_may_stand():
    assert pending.check([("spec:release2:surrogate", "not built yet")], {}, "tt_025C_1v80") == []


def test_a_left_out_cell_must_be_listed(tmp_path):
    omitted = pending.read_omitted_reasons(write(tmp_path, "sky130_fd_sc_hd__inv_1\tpoints with failed samples\n",
                                                 "tt_025C_1v80.omitted"))
    assert pending.check([], omitted, "tt_025C_1v80")
    row = ("oxsigma:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "12% over")
    assert pending.check([row], omitted, "tt_025C_1v80") == []
    # the row names the configuration that judges the Liberty, or any with *
    assert pending.check([row], omitted, "tt_025C_1v80", "library")
    star = ("*:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "12% over")
    assert pending.check([star], omitted, "tt_025C_1v80", "library") == []
    assert pending.check([star], omitted, "tt_025C_0v90", "library")
    with pytest.raises(pending.PendingError):
        pending.read_omitted(write(tmp_path, "garbled\n", "bad.omitted"))


def test_a_left_out_arc_must_be_listed_under_its_own_key(tmp_path):
    omitted = pending.read_omitted_reasons(write(tmp_path, "sky130_fd_sc_hd__nor2_2 A->Y\tmissed its raw reference\n",
                                                 "tt_025C_1v80.omitted"))
    assert omitted == {"sky130_fd_sc_hd__nor2_2 A->Y": "missed its raw reference"}
    cell_row = ("oxsigma:liberty:sky130_fd_sc_hd__nor2_2/tt_025C_1v80/present", "left out")
    assert pending.check([cell_row], omitted, "tt_025C_1v80")
    arc_row = ("omitted:tt_025C_1v80:sky130_fd_sc_hd__nor2_2/A->Y", "missed its raw reference")
    assert pending.check([arc_row], omitted, "tt_025C_1v80") == []
    with pytest.raises(pending.PendingError):
        pending.read_omitted(write(tmp_path, "sky130_fd_sc_hd__nor2_2 A-Y\treason\n", "bad.omitted"))


def test_left_out_lvf_tables_of_a_kept_arc_must_be_listed_under_their_own_key(tmp_path):
    omitted = pending.read_omitted_reasons(write(tmp_path, "sky130_fd_sc_hd__mux2i_1 S->Y/fall_transition\twhy\n",
                                                 "tt_025C_1v80.omitted"))
    assert list(omitted) == ["sky130_fd_sc_hd__mux2i_1 S->Y/fall_transition"]
    # the arc's own row does not stand for one of its tables
    arc_row = ("omitted:tt_025C_1v80:sky130_fd_sc_hd__mux2i_1/S->Y", "why")
    assert pending.check([arc_row], omitted, "tt_025C_1v80")
    table_row = ("omitted:tt_025C_1v80:sky130_fd_sc_hd__mux2i_1/S->Y/fall_transition", "why")
    assert pending.check([table_row], omitted, "tt_025C_1v80") == []
    for garbled in ("sky130_fd_sc_hd__mux2i_1 S->Y/up_transition\twhy\n", "sky130_fd_sc_hd__mux2i_1 S->Y/fall\twhy\n"):
        with pytest.raises(pending.PendingError):
            pending.read_omitted(write(tmp_path, garbled, "bad.omitted"))


def test_left_out_names_are_written_and_read_by_one_module():
    from oxsigma import omission
    cell = "sky130_fd_sc_hd__ebufn_8"
    assert omission.key(cell) == cell
    assert omission.key(cell, "TE_B->Z:enable") == f"{cell} TE_B->Z:enable"
    name = omission.key(cell, "TE_B->Z:enable", ("fall", "transition"))
    assert name == f"{cell} TE_B->Z:enable/fall_transition"
    assert omission.read_key(name) == (cell, "TE_B->Z:enable", ("fall", "transition"))
    assert omission.row_name(name) == f"{cell}/TE_B->Z:enable/fall_transition"
    assert omission.read_table_name(omission.table_name("rise", "delay")) == ("rise", "delay")
    for garbled in ("nokit__inv_1", f"{cell} TE_B-Z", f"{cell} A->Z/up_delay", f"{cell} A->Z:hold", f"{cell} A->Z/",
                    None):
        with pytest.raises(omission.OmissionError):
            omission.read_key(garbled)
    for garbled in ("fall", "fall slope", "up delay", "fall transition extra"):
        with pytest.raises(omission.OmissionError):
            omission.read_table_name(garbled)
    with pytest.raises(omission.OmissionError):
        omission.key(cell, None, ("fall", "transition"))


# a left-out arc's row quotes its reason

TABLE = "sky130_fd_sc_hd__inv_1 A->Y/fall_transition"
ROW = "omitted:tt_025C_1v80:sky130_fd_sc_hd__inv_1/A->Y/fall_transition"
REASON = ("the LVF tables of the fall transition are left out, its nominal table kept: they miss between grid points "
          "(fall transition at the centre of round 1's cell [0, 0]: bilinear against direct early +13.4%, late {})")
NOTE = " (library run of reports/tt_025C_1v80.md)"


def files(tmp_path, listed, row):
    omitted = write(tmp_path, f"{TABLE}\t{listed}\n", "tt_025C_1v80.omitted")
    return write(tmp_path, f"{ROW} {row}\n"), omitted


@pytest.mark.parametrize("note", ["", NOTE])
def test_a_row_quoting_its_reason_passes_with_or_without_a_run_note(tmp_path, note, capsys):
    rows, omitted = files(tmp_path, REASON.format("+11.8%"), REASON.format("+11.8%") + note)
    assert cli.main(["check-pending", str(rows), "--omitted", str(omitted), "--name", "library"]) == 0
    assert "pending check passed" in capsys.readouterr().out


@pytest.mark.parametrize("listed, row", [("+11.8%", "+13.2%"), ("+13.2%", "+11.8%")])
def test_a_row_quoting_an_other_figure_fails_in_either_order(tmp_path, listed, row, capsys):
    rows, omitted = files(tmp_path, REASON.format(listed), REASON.format(row) + NOTE)
    assert cli.main(["check-pending", str(rows), "--omitted", str(omitted), "--name", "library"]) == 1
    out = capsys.readouterr().out
    at = REASON.index("{}") + 2
    assert f"{ROW}: the reason differs from the .omitted reason at character {at}" in out
    assert f"late {row}" in out and f"late {listed}" in out


def test_a_row_cut_short_or_run_on_by_one_character_fails(tmp_path):
    omitted = pending.read_omitted_reasons(write(tmp_path, f"{TABLE}\tlate +11.8%\n", "tt_025C_1v80.omitted"))
    assert pending.check([(ROW, "late +11.8%")], omitted, "tt_025C_1v80") == []
    short = pending.check([(ROW, "late +11.8")], omitted, "tt_025C_1v80")
    assert len(short) == 1 and short[0].startswith(f"{ROW}: the reason ends at character 10")
    # a figure that only begins like the reason's
    longer = pending.check([(ROW, "late +11.8%5 (library run)")], omitted, "tt_025C_1v80")
    assert len(longer) == 1 and "goes on at character 11 without a space" in longer[0]


def test_every_row_that_stands_for_the_entry_quotes_its_reason(tmp_path):
    omitted = pending.read_omitted_reasons(write(tmp_path, f"{TABLE}\tlate +11.8%\n", "tt_025C_1v80.omitted"))
    star = ROW.replace("omitted:", "*:", 1)
    assert pending.check([(star, "late +11.8%" + NOTE)], omitted, "tt_025C_1v80") == []
    found = pending.check([(star, "late +13.2%")], omitted, "tt_025C_1v80")
    assert len(found) == 1 and found[0].startswith(f"{star}: the reason differs")
    # one stale row beside a good one still fails, and names the stale one
    found = pending.check([(ROW, "late +11.8%"), ("*:tt_025C_1v80:sky130_fd_sc_hd__inv_1/*", "old figures")],
                          omitted, "tt_025C_1v80")
    assert len(found) == 1 and found[0].startswith("*:tt_025C_1v80:sky130_fd_sc_hd__inv_1/*: ")
    # a left-out cell's presence row keeps its own words
    omitted = pending.read_omitted_reasons(write(tmp_path, "sky130_fd_sc_hd__inv_1\tall arcs out\n",
                                                 "tt_025C_1v80.omitted"))
    row = ("library:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present", "absent, see the run")
    assert pending.check([row], omitted, "tt_025C_1v80", "library") == []


@pytest.mark.parametrize("listed", [None, f"{TABLE}\n", f"{TABLE} {REASON}\n", f"{TABLE}\tone\n{TABLE}\ttwo\n"])
def test_a_missing_or_garbled_omitted_list_fails_the_command(tmp_path, listed, capsys):
    rows = write(tmp_path, f"{ROW} {REASON}\n")
    omitted = tmp_path / "tt_025C_1v80.omitted"
    if listed is not None:
        omitted.write_text(listed)
    assert cli.main(["check-pending", str(rows), "--omitted", str(omitted), "--name", "library"]) == 2
    assert "oxsigma:" in capsys.readouterr().err
