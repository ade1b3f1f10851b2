# ------------------------------------------------------------------------------
# test_logic.py    cell functions and sensitised arcs from truth tables
# ------------------------------------------------------------------------------

from collections import Counter

from navolt.library.logic import function_text, minimum_cover, minterms, prime_implicants, sensitised_arcs, vectors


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
