# ------------------------------------------------------------------------------
# test_mapping.py    adder mapping and its equivalence proof
# ------------------------------------------------------------------------------
# The library of these tests is characterised here by navolt on a grid of two slews and
# two loads, so that they read neither build/navolt_tt.lib nor the cell list. buf_8,
# inv_1 and nand2_1 are the fewest cells that ABC maps onto: it refuses a library of
# two kinds of cell and fails without a buffer.

import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from navolt.cli import main
from navolt.library.characterise import Grid, characterise
from navolt.library.liberty import cell_library, merge
from navolt.library.mapping import MappingError, census, prove, verdict

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "tests" / "cases" / "map" / "adder4.v"
MAPPED = Path("tests") / "cases" / "map" / "adder4_mapped.v"
FAULT = ROOT / "tests" / "faults" / "map_cout_gate.patch"
CELLS = ("buf_8", "inv_1", "nand2_1")

PORTS = "module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);\n"


@pytest.fixture(scope="session")
def library(models, header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("map_library")
    grid = Grid([5e-12, 150e-12], [0.5e-15, 10e-15])

    def write(cell):
        model = characterise(cell, models, header, grid=grid, runs=folder / f"leakage_{cell}",
                             log=lambda _: None)
        path = folder / f"{cell}.lib"
        path.write_text(cell_library(model, header, f"navolt characterise {cell} on a grid of two by two"))
        return path

    with ThreadPoolExecutor(len(CELLS)) as pool:
        paths = list(pool.map(write, CELLS))
    path = folder / "navolt_tt.lib"
    path.write_text(merge(paths, "Merged by tests/test_mapping.py."))
    return path


def run_map(capsys, library, folder):
    status = main(["map", "--library", str(library), "--folder", str(folder)])
    return status, capsys.readouterr().out


def test_adder_is_mapped_counted_and_proven(library, tmp_path, capsys):
    status, out = run_map(capsys, library, tmp_path)
    assert status == 0, out
    assert "nand2_1" in out and "inv_1" in out
    assert "5 of 5 output equivalences proven" in out and out.rstrip().splitlines()[-1].startswith("map: pass")
    assert (tmp_path / "adder4.v").read_text().startswith("// Written by navolt map")


def test_committed_netlist_is_proven(library, tmp_path):
    counts = census(ROOT / MAPPED, "adder4", library, tmp_path)
    assert set(counts) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}
    assert prove(SOURCE, "adder4", ROOT / MAPPED, library, tmp_path).equivalences == 5


def test_changed_gate_fails_the_proof(library, tmp_path):
    copy = tmp_path / MAPPED
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / MAPPED, copy)
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULT)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    census(copy, "adder4", library, tmp_path)
    with pytest.raises(MappingError, match=r"proof fails: .*gold_cout=(\d) .*") as failed:
        prove(SOURCE, "adder4", copy, library, tmp_path)
    assert "gate_cout=" in str(failed.value)


@pytest.mark.parametrize("text, says", [
    (None, "is missing"),
    ("not a library\n", "is unreadable: it is not a library written by navolt"),
    ('library ("navolt_x") {\n  cell ("a") {\n', "is unreadable: Syntax error"),
])
def test_missing_or_unreadable_library_fails(tmp_path, capsys, text, says):
    path = tmp_path / "navolt_tt.lib"
    if text is not None:
        path.write_text(text)
    status, out = run_map(capsys, path, tmp_path / "map")
    assert status == 1 and f"navolt map: FAIL, library {path} {says}" in out


@pytest.mark.parametrize("body, says", [
    ("    assign sum = 4'b0;\n    assign cout = 1'b0;\n", "holds no navolt cell$"),
    ("    assign {cout, sum} = a + b + cin;\n", "holds no navolt cell; still holds unmapped internal gates 2 \\$add"),
    ("    sky130_fd_sc_hd__inv_1 i (.A(a[0]), .Y(sum[0]));\n    assign cout = a[1] ^ b[1];\n",
     "still holds unmapped internal gates 1 \\$xor"),
])
def test_netlist_without_navolt_cells_fails(library, tmp_path, body, says):
    netlist = tmp_path / "adder4.v"
    netlist.write_text(PORTS + body + "endmodule\n")
    with pytest.raises(MappingError, match=says):
        census(netlist, "adder4", library, tmp_path)


def test_undecided_proof_fails(library, tmp_path):
    # equal designs that k-induction cannot prove in fewer than 256 steps: the flag that
    # would let the counter reach q is never set from the initial state
    gold = tmp_path / "gold.v"
    gold.write_text("module top (input clk, output q);\n    assign q = 1'b0;\nendmodule\n")
    gate = tmp_path / "gate.v"
    gate.write_text(
        "module top (input clk, output q);\n"
        "    reg flag = 1'b0;\n    reg [7:0] count = 8'd0;\n"
        "    always @(posedge clk) begin flag <= flag; count <= count + 8'd1; end\n"
        "    assign q = flag & (count == 8'd255);\nendmodule\n")
    with pytest.raises(MappingError, match="proof undecided: sat's induction did not close within 4 time steps"):
        prove(gold, "top", gate, library, tmp_path, steps=4)


@pytest.mark.parametrize("text, says", [
    ("", "unparsed log"),
    ("13. Executing SAT pass\n** Trying induction with length 1 **\n", "unparsed log"),
    ("ERROR: Module `\\x' referenced in module `\\adder4' is not part of the design.\n", "Yosys error: Module"),
    ("** Trying induction with length 1 **\nInterrupted SAT solver: TIMEOUT!\n", "sat timed out"),
    ("Found 5 $equiv cells in equiv:\n  Of those cells 4 are proven and 1 are unproven.\n"
     "** Trying induction with length 1 **\nInduction step proven: SUCCESS!\n", "1 of 5 unproven equivalences"),
])
def test_undecided_logs_fail_by_name(text, says):
    with pytest.raises(MappingError, match=f"proof undecided: .*{says}"):
        verdict(text, 0, 4)
