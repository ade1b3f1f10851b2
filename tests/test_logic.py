# ------------------------------------------------------------------------------
# test_logic.py    cell functions and sensitised arcs from DC solves
# ------------------------------------------------------------------------------

import random
import re
from collections import Counter

import numpy as np
import pytest

from navolt import kit
from navolt.devices.netlist import pin_directions, read_cell
from navolt.library import logic
from navolt.library.characterise import netlist_path, prepare
from navolt.library.logic import (LogicError, function_text, minimum_cover, minterms, prime_implicants,
                                  sensitised_arcs, vectors)


def truth_table(inputs, functions):
    return [(row, {output: int(function(row)) for output, function in functions.items()})
            for row in vectors(inputs)]


def nand2(row):
    return not (row["A"] and row["B"])


def nor3(row):
    return not (row["A"] or row["B"] or row["C"])


def full_sum(row):
    return row["A"] ^ row["B"] ^ row["CIN"]


def full_carry(row):
    return row["A"] + row["B"] + row["CIN"] >= 2


NAND2_TABLE = truth_table(["A", "B"], {"Y": nand2})
NOR3_TABLE  = truth_table(["A", "B", "C"], {"Y": nor3})
FA_INPUTS   = ["A", "B", "CIN"]
FA_OUTPUTS  = ["COUT", "SUM"]
FA_TABLE    = truth_table(FA_INPUTS, {"COUT": full_carry, "SUM": full_sum})


def products(text):
    return {frozenset(term.strip("()").split("&")) for term in text.split(" | ")}


# ==============================================================================
# Functions
# ==============================================================================

def test_nand2_function():
    assert products(function_text(NAND2_TABLE, ["A", "B"], "Y")) == {frozenset({"!A"}), frozenset({"!B"})}


def test_nor3_function():
    assert function_text(NOR3_TABLE, ["A", "B", "C"], "Y") == "(!A&!B&!C)"


def test_full_adder_functions():
    carry = products(function_text(FA_TABLE, FA_INPUTS, "COUT"))
    assert carry == {frozenset({"A", "B"}), frozenset({"A", "CIN"}), frozenset({"B", "CIN"})}
    total = products(function_text(FA_TABLE, FA_INPUTS, "SUM"))
    assert total == {
        frozenset({"!A", "!B", "CIN"}), frozenset({"!A", "B", "!CIN"}),
        frozenset({"A", "!B", "!CIN"}), frozenset({"A", "B", "CIN"}),
    }


def test_constant_outputs():
    table = truth_table(["A", "B"], {"HI": lambda row: 1, "LO": lambda row: 0})
    assert function_text(table, ["A", "B"], "HI") == "1"
    assert function_text(table, ["A", "B"], "LO") == "0"


def test_cover_leaves_out_the_consensus_term():
    # !A&B | A&C has the redundant prime B&C
    table = truth_table(["A", "B", "C"], {"Y": lambda row: (not row["A"] and row["B"]) or (row["A"] and row["C"])})
    terms = minterms(table, "Y")
    primes = prime_implicants(terms)
    assert len(primes) == 3
    assert {"A": None, "B": 1, "C": 1} in primes
    cover = minimum_cover(primes, terms)
    assert len(cover) == 2
    assert {"A": None, "B": 1, "C": 1} not in cover
    assert products(function_text(table, ["A", "B", "C"], "Y")) == {frozenset({"!A", "B"}), frozenset({"A", "C"})}


# ==============================================================================
# Arcs
# ==============================================================================

def test_nand2_arcs():
    arcs = sensitised_arcs(NAND2_TABLE, ["A", "B"], ["Y"])
    found = {(arc.pin, arc.output, arc.side, arc.sense) for arc in arcs}
    assert found == {
        ("A", "Y", (("B", 1),), "negative_unate"),
        ("B", "Y", (("A", 1),), "negative_unate"),
    }
    assert len(arcs) == 2


def test_nor3_arcs():
    arcs = sensitised_arcs(NOR3_TABLE, ["A", "B", "C"], ["Y"])
    found = {(arc.pin, arc.side, arc.sense) for arc in arcs}
    assert found == {
        ("A", (("B", 0), ("C", 0)), "negative_unate"),
        ("B", (("A", 0), ("C", 0)), "negative_unate"),
        ("C", (("A", 0), ("B", 0)), "negative_unate"),
    }
    assert len(arcs) == 3
    assert arcs[0].when == "!B&!C"
    assert arcs[0].output_edge("rise") == "fall"


def test_full_adder_arcs():
    arcs = sensitised_arcs(FA_TABLE, FA_INPUTS, FA_OUTPUTS)
    assert len(arcs) == 18
    assert Counter(arc.output for arc in arcs) == {"SUM": 12, "COUT": 6}
    assert Counter(arc.pin for arc in arcs) == {"A": 6, "B": 6, "CIN": 6}

    for arc in arcs:
        side = [value for _, value in arc.side]
        if arc.output == "COUT":
            # carry follows an input only while the other two differ
            assert side[0] != side[1]
            assert arc.sense == "positive_unate"
        else:
            expected = "negative_unate" if side[0] ^ side[1] else "positive_unate"
            assert arc.sense == expected
    assert len({arc.label for arc in arcs}) == 18


def test_full_adder_other_output_edges():
    arcs = sensitised_arcs(FA_TABLE, FA_INPUTS, FA_OUTPUTS)
    by_label = {arc.label: arc for arc in arcs}

    # A rising with B=0, CIN=1: SUM falls and COUT rises
    arc = by_label["A->SUM[B=0,CIN=1]"]
    assert arc.sense == "negative_unate"
    assert arc.edges("rise") == {"SUM": "fall", "COUT": "rise"}
    assert arc.edges("fall") == {"SUM": "rise", "COUT": "fall"}

    # A rising with B=0, CIN=0: SUM rises and COUT holds
    arc = by_label["A->SUM[B=0,CIN=0]"]
    assert arc.edges("rise") == {"SUM": "rise", "COUT": None}
    assert arc.sdf_cond == "B == 1'b0 && CIN == 1'b0"


def test_constant_output_has_no_arc():
    table = truth_table(["A", "B"], {"Y": lambda row: 1})
    assert sensitised_arcs(table, ["A", "B"], ["Y"]) == []


def test_sense_follows_the_side_vector_in_both_orders():
    xor = truth_table(["A", "B"], {"Y": lambda row: row["A"] ^ row["B"]})
    xnor = truth_table(["A", "B"], {"Y": lambda row: not row["A"] ^ row["B"]})
    found = {(arc.label, arc.sense) for arc in sensitised_arcs(xor, ["A", "B"], ["Y"])}
    assert found == {
        ("A->Y[B=0]", "positive_unate"), ("A->Y[B=1]", "negative_unate"),
        ("B->Y[A=0]", "positive_unate"), ("B->Y[A=1]", "negative_unate"),
    }
    found = {(arc.label, arc.sense) for arc in sensitised_arcs(xnor, ["A", "B"], ["Y"])}
    assert found == {
        ("A->Y[B=0]", "negative_unate"), ("A->Y[B=1]", "positive_unate"),
        ("B->Y[A=0]", "negative_unate"), ("B->Y[A=1]", "positive_unate"),
    }


def test_arcs_do_not_follow_row_or_pin_order():
    reference = set(sensitised_arcs(FA_TABLE, FA_INPUTS, FA_OUTPUTS))
    shuffled = list(FA_TABLE)
    random.Random(11).shuffle(shuffled)
    for table in (FA_TABLE[::-1], shuffled):
        for inputs in (FA_INPUTS, FA_INPUTS[::-1], ["B", "CIN", "A"]):
            for outputs in (FA_OUTPUTS, FA_OUTPUTS[::-1]):
                arcs = sensitised_arcs(table, inputs, outputs)
                assert len(arcs) == len(reference)
                assert set(arcs) == reference


# ==============================================================================
# Garbled tables
# ==============================================================================

def garbled_tables():
    missing_level = [(row, {"SUM": levels["SUM"]}) for row, levels in FA_TABLE]
    missing_pin = [({"A": row["A"], "B": row["B"]}, levels) for row, levels in FA_TABLE]
    half_level = [(row, dict(levels, SUM=0.5)) if number == 5 else (row, levels)
                  for number, (row, levels) in enumerate(FA_TABLE)]
    no_level = [(row, dict(levels, COUT=None)) if number == 2 else (row, levels)
                for number, (row, levels) in enumerate(FA_TABLE)]
    nan_level = [(row, dict(levels, COUT=np.nan)) if number == 7 else (row, levels)
                 for number, (row, levels) in enumerate(FA_TABLE)]
    bad_input = [(dict(row, B=2), levels) if number == 3 else (row, levels)
                 for number, (row, levels) in enumerate(FA_TABLE)]
    return {
        "row left out":         (FA_TABLE[:-1], "7 of 8 input vectors"),
        "row twice":            (FA_TABLE + FA_TABLE[:1], "twice"),
        "row twice, one lost":  (FA_TABLE[:3] + FA_TABLE[2:3] + FA_TABLE[4:], "twice"),
        "empty":                ([], "0 of 8 input vectors"),
        "output missing":       (missing_level, "}, not a 0 or 1 on each of"),
        "input missing":        (missing_pin, "is not a 0 or 1 on each of A, B, CIN"),
        "level of one half":    (half_level, "}, not a 0 or 1 on each of"),
        "level of None":        (no_level, "}, not a 0 or 1 on each of"),
        "level of nan":         (nan_level, "}, not a 0 or 1 on each of"),
        "input of two":         (bad_input, "is not a 0 or 1 on each of A, B, CIN"),
    }


@pytest.mark.parametrize("case", list(garbled_tables()))
def test_garbled_table_fails(case):
    table, message = garbled_tables()[case]
    with pytest.raises(LogicError, match=re.escape(message)):
        sensitised_arcs(table, FA_INPUTS, FA_OUTPUTS)
    with pytest.raises(LogicError, match=re.escape(message)):
        for output in FA_OUTPUTS:
            function_text(table, FA_INPUTS, output)


# ==============================================================================
# Output levels of the DC solve
# ==============================================================================

NAND2 = "sky130_fd_sc_hd__nand2_1"


def nand2_table(models, header, monkeypatch, value):
    """Truth table of nand2_1 with Y of the vector A=0 B=1 forced to value volts after the solve."""
    solve = logic.operating_point

    def forced(stage, fixed, options):
        voltages = solve(stage, fixed, options)
        voltages[1, stage.index["Y"]] = value
        return voltages

    monkeypatch.setattr(logic, "operating_point", forced)
    return logic.truth_table(read_cell(netlist_path(NAND2), NAND2), models, header.vdd, ["A", "B"], ["Y"])


@pytest.mark.parametrize("share, step, expected", [
    (0.1, -1e-6, 0),
    (0.1,  1e-6, None),
    (0.5,  0.0,  None),
    (0.9, -1e-6, None),
    (0.9,  1e-6, 1),
], ids=["inside low", "past low", "mid-rail", "past high", "inside high"])
def test_output_level_limits(models, header, monkeypatch, share, step, expected):
    value = share * header.vdd + step
    if expected is None:
        message = f"{NAND2}: Y is at {value:.6g} V for A=0 B=1, "
        with pytest.raises(LogicError, match="^" + re.escape(message)):
            nand2_table(models, header, monkeypatch, value)
    else:
        table = nand2_table(models, header, monkeypatch, value)
        assert table[1] == ({"A": 0, "B": 1}, {"Y": expected})


def test_output_level_of_nan_fails(models, header, monkeypatch):
    with pytest.raises(LogicError, match="^" + re.escape(f"{NAND2}: Y is at nan V for A=0 B=1, ")):
        nand2_table(models, header, monkeypatch, np.nan)


def test_unforced_nand2_table(models, header):
    table = logic.truth_table(read_cell(netlist_path(NAND2), NAND2), models, header.vdd, ["A", "B"], ["Y"])
    assert [levels["Y"] for _, levels in table] == [1, 1, 1, 0]


# ==============================================================================
# Cells from DC solves
# ==============================================================================

TIMING_GROUPS = {
    "a221oi_1":  21,
    "mux2i_2":   6,
    "fa_1":      18,
    "nor3_4":    3,
    "o2bb2ai_1": 12,
    "buf_8":     1,
    "inv_1":     1,
    "nand2_1":   2,
}

# Y = !((A1&A2) | (B1&B2) | C1), so every arc inverts
A221OI_ARCS = {
    ("A1", "A2&!B1&!B2&!C1"),
    ("A1", "A2&!B1&B2&!C1"),
    ("A1", "A2&B1&!B2&!C1"),
    ("A2", "A1&!B1&!B2&!C1"),
    ("A2", "A1&!B1&B2&!C1"),
    ("A2", "A1&B1&!B2&!C1"),
    ("B1", "!A1&!A2&B2&!C1"),
    ("B1", "!A1&A2&B2&!C1"),
    ("B1", "A1&!A2&B2&!C1"),
    ("B2", "!A1&!A2&B1&!C1"),
    ("B2", "!A1&A2&B1&!C1"),
    ("B2", "A1&!A2&B1&!C1"),
    ("C1", "!A1&!A2&!B1&!B2"),
    ("C1", "!A1&!A2&!B1&B2"),
    ("C1", "!A1&!A2&B1&!B2"),
    ("C1", "!A1&A2&!B1&!B2"),
    ("C1", "!A1&A2&!B1&B2"),
    ("C1", "!A1&A2&B1&!B2"),
    ("C1", "A1&!A2&!B1&!B2"),
    ("C1", "A1&!A2&!B1&B2"),
    ("C1", "A1&!A2&B1&!B2"),
}

# COUT = majority(A, B, CIN) and SUM = A^B^CIN, with the other output's level for the input low and high
FA_ARCS = {
    ("A",   "SUM",  "!B&!CIN", "positive_unate", (("COUT", 0, 0),)),
    ("A",   "SUM",  "!B&CIN",  "negative_unate", (("COUT", 0, 1),)),
    ("A",   "COUT", "!B&CIN",  "positive_unate", (("SUM",  1, 0),)),
    ("A",   "SUM",  "B&!CIN",  "negative_unate", (("COUT", 0, 1),)),
    ("A",   "COUT", "B&!CIN",  "positive_unate", (("SUM",  1, 0),)),
    ("A",   "SUM",  "B&CIN",   "positive_unate", (("COUT", 1, 1),)),
    ("B",   "SUM",  "!A&!CIN", "positive_unate", (("COUT", 0, 0),)),
    ("B",   "SUM",  "!A&CIN",  "negative_unate", (("COUT", 0, 1),)),
    ("B",   "COUT", "!A&CIN",  "positive_unate", (("SUM",  1, 0),)),
    ("B",   "SUM",  "A&!CIN",  "negative_unate", (("COUT", 0, 1),)),
    ("B",   "COUT", "A&!CIN",  "positive_unate", (("SUM",  1, 0),)),
    ("B",   "SUM",  "A&CIN",   "positive_unate", (("COUT", 1, 1),)),
    ("CIN", "SUM",  "!A&!B",   "positive_unate", (("COUT", 0, 0),)),
    ("CIN", "SUM",  "!A&B",    "negative_unate", (("COUT", 0, 1),)),
    ("CIN", "COUT", "!A&B",    "positive_unate", (("SUM",  1, 0),)),
    ("CIN", "SUM",  "A&!B",    "negative_unate", (("COUT", 0, 1),)),
    ("CIN", "COUT", "A&!B",    "positive_unate", (("SUM",  1, 0),)),
    ("CIN", "SUM",  "A&B",     "positive_unate", (("COUT", 1, 1),)),
}

NAME = r"[A-Za-z_][A-Za-z0-9_]*"


@pytest.fixture(scope="module")
def prepared(models, header):
    return {name: prepare(name, models, header) for name in TIMING_GROUPS}


def dc_table(name, models, header):
    full = kit.full_name(name)
    cell = read_cell(netlist_path(full), full)
    inputs, outputs = pin_directions(cell)
    return logic.truth_table(cell, models, header.vdd, inputs, outputs), inputs, outputs


def test_timing_groups_of_every_cell(prepared):
    counts = {name: len(cell.arcs) for name, cell in prepared.items()}
    assert counts == TIMING_GROUPS
    assert sum(counts.values()) == 64


def test_a221oi_arcs(prepared):
    cell = prepared["a221oi_1"]
    assert cell.inputs == ["A1", "A2", "B1", "B2", "C1"]
    assert cell.outputs == ["Y"]
    assert len(cell.arcs) == len(A221OI_ARCS)
    assert {(arc.pin, arc.when) for arc in cell.arcs} == A221OI_ARCS
    assert {(arc.output, arc.sense, arc.others) for arc in cell.arcs} == {("Y", "negative_unate", ())}

    by_label = {arc.label: arc for arc in cell.arcs}
    arc = by_label["C1->Y[A1=1,A2=0,B1=0,B2=1]"]
    assert arc.sdf_cond == "A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b1"
    assert arc.edges("rise") == {"Y": "fall"}


def test_full_adder_arcs_from_dc(prepared):
    cell = prepared["fa_1"]
    assert cell.inputs == ["A", "B", "CIN"]
    assert cell.outputs == ["COUT", "SUM"]
    assert len(cell.arcs) == len(FA_ARCS)
    assert {(arc.pin, arc.output, arc.when, arc.sense, arc.others) for arc in cell.arcs} == FA_ARCS

    by_label = {arc.label: arc for arc in cell.arcs}
    arc = by_label["CIN->SUM[A=1,B=0]"]
    assert arc.sdf_cond == "A == 1'b1 && B == 1'b0"
    assert arc.edges("rise") == {"SUM": "fall", "COUT": "rise"}
    arc = by_label["B->SUM[A=1,CIN=1]"]
    assert arc.edges("fall") == {"SUM": "fall", "COUT": None}


@pytest.mark.parametrize("name", ["a221oi_1", "fa_1"])
def test_dc_arcs_do_not_follow_row_or_pin_order(models, header, name):
    table, inputs, outputs = dc_table(name, models, header)
    reference = set(sensitised_arcs(table, inputs, outputs))
    shuffled = list(table)
    random.Random(5).shuffle(shuffled)
    moved = inputs[2:] + inputs[:2]
    for rows in (table[::-1], shuffled):
        for pins in (inputs[::-1], moved):
            arcs = sensitised_arcs(rows, pins, outputs[::-1])
            assert len(arcs) == len(reference)
            assert set(arcs) == reference


def test_when_and_sdf_cond_of_every_cell(prepared):
    for name, cell in prepared.items():
        for arc in cell.arcs:
            side = [pin for pin in cell.inputs if pin != arc.pin]
            assert [pin for pin, _ in arc.side] == sorted(side), arc.label
            if not side:
                assert arc.when == arc.sdf_cond == ""
                continue
            assert re.fullmatch(rf"!?{NAME}(&!?{NAME})*", arc.when), arc.when
            assert re.fullmatch(rf"{NAME} == 1'b[01]( && {NAME} == 1'b[01])*", arc.sdf_cond), arc.sdf_cond
            when = {term.lstrip("!"): int(not term.startswith("!")) for term in arc.when.split("&")}
            sdf = {term.split(" == ")[0]: int(term[-1]) for term in arc.sdf_cond.split(" && ")}
            assert when == sdf == arc.side_values, arc.label
