import pytest

from oxsigma import pending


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
    assert pending.check([(key, "a reason")], [], "tt_025C_1v80")


def test_unbuilt_parts_may_stand():
    assert pending.check([("spec:release2:surrogate", "not built yet")], [], "tt_025C_1v80") == []


def test_a_left_out_cell_must_be_listed(tmp_path):
    omitted = pending.read_omitted(write(tmp_path, "sky130_fd_sc_hd__inv_1\tpoints with failed samples\n",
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
    omitted = pending.read_omitted(write(tmp_path, "sky130_fd_sc_hd__nor2_2 A->Y\tmissed its raw reference\n",
                                         "tt_025C_1v80.omitted"))
    assert omitted == ["sky130_fd_sc_hd__nor2_2 A->Y"]
    cell_row = ("oxsigma:liberty:sky130_fd_sc_hd__nor2_2/tt_025C_1v80/present", "left out")
    assert pending.check([cell_row], omitted, "tt_025C_1v80")
    arc_row = ("omitted:tt_025C_1v80:sky130_fd_sc_hd__nor2_2/A->Y", "late sigma +10.9%")
    assert pending.check([arc_row], omitted, "tt_025C_1v80") == []
    with pytest.raises(pending.PendingError):
        pending.read_omitted(write(tmp_path, "sky130_fd_sc_hd__nor2_2 A-Y\treason\n", "bad.omitted"))


def test_left_out_lvf_tables_of_a_kept_arc_must_be_listed_under_their_own_key(tmp_path):
    omitted = pending.read_omitted(write(tmp_path, "sky130_fd_sc_hd__mux2i_1 S->Y/fall_transition\tmiss between\n",
                                         "tt_025C_1v80.omitted"))
    assert omitted == ["sky130_fd_sc_hd__mux2i_1 S->Y/fall_transition"]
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
