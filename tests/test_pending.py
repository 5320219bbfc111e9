# Pending list guard tests

import pytest

from osocvgen.pending import PendingError, check_file, check_row, left_out_cells, left_out_key, main, read_left_out


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_present_row_passes(tmp_path):
    print("pending: a present row passes")
    path = write(tmp_path, "osocvgen:liberty:sky130_fd_sc_hd__fa_1/tt/present  not characterised yet\n")
    assert main([str(path)]) == 0


def test_plan_and_fault_rows_pass():
    print("pending: plan and fault rows pass")
    assert check_row("plan:montecarlo  not built")[0] == "plan:montecarlo"
    assert check_row("fault:sigma_doubled  the POCV writer is not built")[0] == "fault:sigma_doubled"


@pytest.mark.parametrize("row", [
    "osocvgen:arcs:sky130_fd_sc_hd__mux2i_2/tt/delay/A0-Y@!A1&!S/fall  off by 6 %",
    "osocvgen:reference  median 26 %",
    "own:paths:mux2i_chain  12 % over",
    "own:kit_median:o311ai_4  27 %",
    "osocvgen:arcs:sky130_fd_sc_hd__clkinv_8/tt/capacitance/A  1.39 times the charge over the swing",
    "osocvgen:arcs:sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall  tool: a delay can not be a tool row",
])
def test_accuracy_rows_fail(tmp_path, row):
    print(f"pending: accuracy row fails: {row.split()[0]}")
    with pytest.raises(PendingError):
        check_row(row)
    assert main([str(write(tmp_path, row + "\n"))]) == 1


@pytest.mark.parametrize("row", [
    "osocvgen:liberty:sky130_fd_sc_hd__fa_1/tt/present",
    "osocvgen:liberty:*/tt/present  wildcard",
    "osocvgen:nocheck  not a signoff check",
    "osocvgen  no check",
    "someone:thing  unknown owner",
    "tool:signoff:arcs  tool: an owner the guard does not know",
])
def test_garbled_rows_fail(row):
    print(f"pending: garbled row fails: {row!r}")
    with pytest.raises(PendingError):
        check_row(row)


def test_tool_row_for_a_rough_capacitance_passes():
    print("pending: a 'tool:' row for signoff's rough capacitance item passes")
    row = "osocvgen:arcs:sky130_fd_sc_hd__clkinv_8/tt/capacitance/A  tool: charge over the swing"
    assert check_row(row)[0] == "osocvgen:arcs:sky130_fd_sc_hd__clkinv_8/tt/capacitance/A"


def test_duplicate_and_missing_file_fail(tmp_path):
    print("pending: a duplicate row and a missing file fail")
    with pytest.raises(PendingError):
        check_file(write(tmp_path, "plan:sdf  not built\nplan:sdf  not built\n"))
    with pytest.raises(PendingError):
        check_file(tmp_path / "absent")


def test_project_list_passes():
    print("pending: the project's own list passes the guard")
    assert check_file("signoff/pending")


def test_left_out_rows_of_one_corner(tmp_path):
    print("pending: the left-out rows of tt are read by cell, sorted, and no row of ss or of another check")
    nand, inv = "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkinv_8"
    path = write(tmp_path, f"{left_out_key(nand, 'tt')}  left out\n"
                           f"{left_out_key(inv, 'ss')}  left out at ss\n"
                           f"{left_out_key(inv, 'tt')}  left out\n"
                           f"osocvgen:liberty:{nand}/tt/written  another item\n"
                           "plan:sdf  not built\n")
    rows = read_left_out(path, "tt")
    assert rows == {inv: f"osocvgen:liberty:{inv}/tt/present", nand: f"osocvgen:liberty:{nand}/tt/present"}
    assert list(rows) == [inv, nand]
    assert read_left_out(path, "ss") == {inv: f"osocvgen:liberty:{inv}/ss/present"}
    assert read_left_out(path, "ff") == {}
    assert left_out_cells(path, "tt") == {inv, nand}


def test_left_out_rows_of_a_garbled_or_missing_list_fail(tmp_path):
    print("pending: reading the left-out rows of a garbled or missing list fails")
    with pytest.raises(PendingError, match="garbled row"):
        read_left_out(write(tmp_path, "osocvgen:liberty:sky130_fd_sc_hd__fa_1/tt/present\n"), "tt")
    with pytest.raises(PendingError, match="not found"):
        read_left_out(tmp_path / "absent", "tt")
