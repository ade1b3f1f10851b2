# ------------------------------------------------------------------------------
# test_pending.py    rows of the pending list
# ------------------------------------------------------------------------------

import pytest

from navolt.cli import main
from navolt.pending import PendingError, gate_rows, left_out_arcs, read_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key", [
    "navolt:arcs", "navolt:arcs:sky130_fd_sc_hd__nor3_4/tt/delay/A-Y/fall",
    "navolt-tt:reference", "navolt:reference:tt/extracted", "check-devices:pfet", "gate:playback",
    "bench:stage", "bench:stage:buf_8", "stage-bench:nor3_4", "bench:playback", "playback:buf_8",
    "path:chain", "path:arrival", "bench:path", "skew:a221oi_1", "bench:skew",
])
def test_gate_rows_fail(tmp_path, key):
    path = write(tmp_path, f"# header\n\n{key}    measured 6.1 %\n")
    assert [row.key for row in gate_rows(read_rows(path))] == [key]
    assert main(["check-pending", str(path)]) == 1


@pytest.mark.parametrize("key", [
    "navolt:arcsx", "navolt:liberty:sky130_fd_sc_hd__fa_1/tt/present",
    "arc:sky130_fd_sc_hd__nor3_4:A->Y[B=0,C=0]", "bench:stage-histograms", "bench:playback-study", "next:crosstalk",
    "pathway:x", "bench:paths", "skewed:x",
])
def test_other_rows_pass(tmp_path, key):
    path = write(tmp_path, f"{key}    not built yet\n")
    assert gate_rows(read_rows(path)) == []
    assert main(["check-pending", str(path)]) == 0


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match=":2:"):
        read_rows(write(tmp_path, "next:crosstalk  not built\nmap:yosys\n"))


def test_row_without_key_fails(tmp_path):
    with pytest.raises(PendingError):
        read_rows(write(tmp_path, "a reason with no key\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_rows(tmp_path / "absent")
    assert main(["check-pending", str(tmp_path / "absent")]) == 1


def test_left_out_arcs_of_one_cell(tmp_path):
    path = write(tmp_path, "arc:cell_a:A->Y[B=0]  6.2 %\narc:cell_b:A->Y[B=1]  5.4 %\n"
                           "arc:cell_a:B->Y[A=0]  7.0 %\n")
    rows = read_rows(path)
    assert left_out_arcs(rows, "cell_a") == {"A->Y[B=0]", "B->Y[A=0]"}
    assert left_out_arcs(rows, "cell_c") == set()
