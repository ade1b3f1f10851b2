# ------------------------------------------------------------------------------
# test_renewal.py    arc rows renewed from signoff's arcs items
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from navolt import cli, kit
from navolt.library.characterise import prepare
from navolt.library.logic import sensitised_arcs, vectors
from navolt.library.renewal import (Item, RenewalError, arc_index, map_item, read_report, renew, side_state,
                                    worst)
from navolt.pending import read_rows

HERE = Path(__file__).parent
CASES = HERE / "cases" / "renewal"
ITEMS = HERE / "fixtures" / "renewal" / "items.txt"
NAND2 = "sky130_fd_sc_hd__nand2_1"
PREFIX = f"{NAND2}/tt/"

ROW_TEXT = {
    "A->Y[B=1]": "signoff arcs: delay fall +8.1 % (3.0 ps) at 20 ps and 2 fF",
    "B->Y[A=1]": "signoff arcs: delay rise +6.0 % (2.9 ps) at 20 ps and 2 fF",
}


def nand2_arcs():
    table = [(row, {"Y": int(not (row["A"] and row["B"]))}) for row in vectors(["A", "B"])]
    return {NAND2: sensitised_arcs(table, ["A", "B"], ["Y"])}


def pending(tmp_path, labels, reason=None):
    lines = ["# arc rows of the renewal tests", "next:crosstalk    not built"]
    lines += [f"arc:{NAND2}:{label}    {reason or ROW_TEXT[label]}" for label in labels]
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return read_rows(path)


def run(tmp_path, labels, case="nand2.json", reason=None, cells=None):
    lines = []
    failing = renew(read_report(CASES / case), pending(tmp_path, labels, reason), cells or nand2_arcs(),
                    log=lines.append)
    return failing, "\n".join(lines)


def item(name, status, table, ngspice):
    return Item(PREFIX + name, status, "", table, tuple(ngspice))


# ==============================================================================
# Rows
# ==============================================================================

def test_listed_arc_that_still_fails_passes_and_prints_its_figure(tmp_path):
    failing, text = run(tmp_path, ["A->Y[B=1]"])
    assert failing == []
    assert ROW_TEXT["A->Y[B=1]"] in text

    # delay fall, table 40.0 ps against ngspice 37.0 ps: 3.0 ps, and 3.0 / 37.0 = 8.108 %
    assert "now    2 of 5 delay and slew items fail, worst delay/A-Y@B/fall: table 40 ps, ngspice 37 ps, " \
           "+8.11 % (+3 ps)" in text
    assert "4 capacitance, leakage and energy items (0 not passed) are not arcs" in text


def test_planted_row_for_a_passing_arc_fails_by_name(tmp_path):
    failing, text = run(tmp_path, ["A->Y[B=1]", "B->Y[A=1]"])
    assert len(failing) == 1
    assert f"{NAND2} B->Y[A=1]" in failing[0] and "stale row" in failing[0]
    assert "every delay and slew item passes" in text


def test_missing_row_for_a_failing_arc_fails_by_name(tmp_path):
    failing, _ = run(tmp_path, [])
    assert len(failing) == 1
    assert f"{NAND2} A->Y[B=1]" in failing[0] and "missing row" in failing[0]
    assert "delay/A-Y@B/fall" in failing[0]


@pytest.mark.parametrize("prefix", ["stage-bench", "playback"])
def test_rows_of_other_benches_are_left_to_them(tmp_path, prefix):
    # B->Y[A=1] passes every item of signoff, so only its bench judges the row
    path = tmp_path / "pending"
    path.write_text(f"arc:{NAND2}:A->Y[B=1]    {ROW_TEXT['A->Y[B=1]']}\n"
                    f"arc:{NAND2}:B->Y[A=1]    {prefix}: 6.2 % on a shaped edge\n")
    lines = []
    failing = renew(read_report(CASES / "nand2.json"), read_rows(path), nand2_arcs(), log=lines.append)
    assert failing == []
    assert "1 row of signoff renewed" in "\n".join(lines)
    assert not any("B->Y[A=1]" in line for line in lines)


@pytest.mark.parametrize("prefix", ["stage-bench", "playback"])
def test_a_bench_row_does_not_stand_for_a_signoff_miss(tmp_path, prefix):
    failing, _ = run(tmp_path, ["A->Y[B=1]"], reason=f"{prefix}: 6.2 % on a shaped edge")
    assert len(failing) == 1
    assert "A->Y[B=1] misses and has no arc: row for signoff (missing row)" in failing[0]


def test_an_arc_may_stand_once_for_each_gate(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"arc:{NAND2}:A->Y[B=1]    signoff: 8.1 % on delay fall\n"
                    f"arc:{NAND2}:A->Y[B=1]    playback: 6.2 % on the downstream delay\n")
    failing = renew(read_report(CASES / "nand2.json"), read_rows(path), nand2_arcs(), log=lambda line: None)
    assert failing == []


def test_row_with_an_unknown_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"arc:{NAND2}:A->Y[B=1]    {ROW_TEXT['A->Y[B=1]']}\n"
                    f"arc:{NAND2}:B->Y[A=1]    6.2 % on delay fall\n")
    failing = renew(read_report(CASES / "nand2.json"), read_rows(path), nand2_arcs(), log=lambda line: None)
    assert len(failing) == 1
    assert f"arc:{NAND2}:B->Y[A=1]" in failing[0] and "nothing renews it" in failing[0]


@pytest.mark.parametrize("key", [f"arc:{NAND2}:A->Y[B=0]", f"arc:{NAND2}:C->Y[A=1]",
                                 "arc:sky130_fd_sc_hd__nand3_1:A->Y[B=1,C=1]", f"arc:{NAND2}"])
def test_row_for_an_arc_the_cells_do_not_have_fails(tmp_path, key):
    pending(tmp_path, ["A->Y[B=1]"])
    path = tmp_path / "pending"
    path.write_text(path.read_text() + f"{key}    signoff arcs: 7.0 %\n")
    failing = renew(read_report(CASES / "nand2.json"), read_rows(path), nand2_arcs(), log=lambda line: None)
    assert len(failing) == 1
    assert key in failing[0] and "the cells do not have" in failing[0]


def test_row_that_stands_twice_fails(tmp_path):
    failing, _ = run(tmp_path, ["A->Y[B=1]", "A->Y[B=1]"])
    assert len(failing) == 1 and "stands twice for signoff" in failing[0]


def test_arc_the_report_does_not_judge_fails(tmp_path):
    cells = nand2_arcs()
    table = [(row, {"Y": int(not row["A"])}) for row in vectors(["A"])]
    cells["sky130_fd_sc_hd__inv_1"] = sensitised_arcs(table, ["A"], ["Y"])
    failing, _ = run(tmp_path, ["A->Y[B=1]"], cells=cells)
    assert failing == ["sky130_fd_sc_hd__inv_1 A->Y has no delay or slew item in the report"]


# ==============================================================================
# Report
# ==============================================================================

def test_unmappable_item_fails_by_name(tmp_path):
    failing, _ = run(tmp_path, [], case="unmappable.json")
    assert f"item {PREFIX}delay/A-Y@C/fall names no arc of the characterised cells" in failing


@pytest.mark.parametrize("name", [
    "delay/A-Y@B=1/fall", "delay/A-Y@B|!B/fall", "delay/A-Y@B&B/fall", "delay/A-Y@B/fell", "delay/A-Y@B~neg/fall",
    "delay/A-Y@B/fall/near", "hold/A-Y@B/fall", "run", "delay/A-Y/fall",
])
def test_other_unmappable_names_fail(tmp_path, name):
    data = json.loads((CASES / "nand2.json").read_text())
    data["checks"]["arcs"]["items"].append({"name": PREFIX + name, "status": "pass", "text": "",
                                            "table_ps": 40.0, "ngspice_ps": [39.0, 40.0]})
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    failing = renew(read_report(path), pending(tmp_path, ["A->Y[B=1]"]), nand2_arcs(), log=lambda line: None)
    assert failing == [f"item {PREFIX}{name} names no arc of the characterised cells"]


def test_other_corner_fails(tmp_path):
    index = arc_index(nand2_arcs())
    assert map_item(f"{NAND2}/tt/delay/A-Y@B/fall", index, "tt")[1].label == "A->Y[B=1]"
    assert map_item(f"{NAND2}/ss/delay/A-Y@B/fall", index, "tt") is None


def test_item_signoff_could_not_measure_fails(tmp_path):
    data = json.loads((CASES / "nand2.json").read_text())
    data["checks"]["arcs"]["items"].append({"name": PREFIX + "delay/B-Y@A/fall/between", "status": "error",
                                            "text": "ngspice stopped"})
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    failing = renew(read_report(path), pending(tmp_path, ["A->Y[B=1]"]), nand2_arcs(), log=lambda line: None)
    assert failing == [f"item {PREFIX}delay/B-Y@A/fall/between was not measured: ngspice stopped"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(RenewalError, match="missing report"):
        read_report(tmp_path / "report.json")
    assert cli.main(["renew-arcs", str(tmp_path / "report.json")]) == 1


def test_report_without_the_arcs_check_fails():
    with pytest.raises(RenewalError, match="no arcs check"):
        read_report(CASES / "no_arcs_check.json")


def test_report_without_items_fails():
    with pytest.raises(RenewalError, match="holds no items"):
        read_report(CASES / "no_items.json")


def test_garbled_item_fails_by_name():
    with pytest.raises(RenewalError, match=f"item {PREFIX}delay/A-Y@B/fall has table_ps '40.0 ps'"):
        read_report(CASES / "garbled.json")


@pytest.mark.parametrize("change, message", [
    ({"table_ps": None}, "table_ps None"),
    ({"table_ps": True}, "table_ps True"),
    ({"table_ps": float("nan")}, "table_ps nan"),
    ({"ngspice_ps": [37.0, "38.0"]}, "not a list of at most two numbers"),
    ({"ngspice_ps": [37.0, 37.5, 38.0]}, "not a list of at most two numbers"),
    ({"ngspice_ps": 37.0}, "not a list of at most two numbers"),
    ({"status": "pass", "ngspice_ps": []}, "passes with no ngspice figure"),
    ({"status": "open"}, "status 'open'"),
    ({"text": None}, "has no text"),
    ({"name": ""}, "has no name"),
])
def test_other_garbled_items_fail(tmp_path, change, message):
    data = json.loads((CASES / "nand2.json").read_text())
    entry = next(entry for entry in data["checks"]["arcs"]["items"] if entry["name"].endswith("delay/A-Y@B/fall"))
    entry.update(change)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(RenewalError, match=message):
        read_report(path)


@pytest.mark.parametrize("text", ["", "{\"checks\": ", "[1, 2]", "{\"checks\": {\"arcs\": []}}",
                                  "{\"checks\": {\"arcs\": {\"items\": {}}}}"])
def test_unreadable_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(RenewalError):
        read_report(path)


def test_failing_item_without_ngspice_figure_is_read(tmp_path):
    data = json.loads((CASES / "nand2.json").read_text())
    entry = next(entry for entry in data["checks"]["arcs"]["items"] if entry["name"].endswith("delay/A-Y@B/fall"))
    entry.update({"ngspice_ps": [], "text": "in ngspice Y never crosses the thresholds"})
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    items = read_report(path)
    assert [found for found in items if found.name == entry["name"]][0].ngspice == ()
    assert worst([found for found in items if found.name == entry["name"]]) is None


# ==============================================================================
# Worst error
# ==============================================================================

def test_worst_of_two_failing_items_in_both_orders():
    delay = item("delay/A-Y@B/fall", "fail", 40.0, [37.0, 38.0])
    slew = item("slew/A-Y@B/fall", "fail", 52.0, [49.0, 49.5])
    for items in ([delay, slew], [slew, delay]):
        found = worst(items)
        assert found.item is delay
        assert found.ngspice == 37.0
        assert found.relative == pytest.approx(3.0 / 37.0, abs=1e-12)
        assert found.ps == pytest.approx(3.0, abs=1e-12)


def test_worst_of_the_two_ngspice_figures_in_both_orders():
    for ngspice in ([37.0, 42.0], [42.0, 37.0]):
        found = worst([item("delay/A-Y@B/fall", "fail", 40.0, ngspice)])
        assert found.ngspice == 37.0
    # a slow figure below the table is worse than a fast one above it
    for ngspice in ([38.5, 46.0], [46.0, 38.5]):
        found = worst([item("delay/A-Y@B/fall", "fail", 40.0, ngspice)])
        assert found.ngspice == 46.0
        assert found.relative == pytest.approx(-6.0 / 46.0, abs=1e-12)


def test_worst_takes_failing_items_ahead_of_larger_passing_errors():
    passing = item("delay/A-Y@B/rise", "pass", 4.0, [3.0, 3.0])
    failing = item("slew/A-Y@B/fall", "fail", 52.0, [49.0, 49.5])
    for items in ([passing, failing], [failing, passing]):
        assert worst(items).item is failing
    assert worst([passing]).item is passing


def test_worst_of_negative_delays_keeps_the_sign():
    found = worst([item("delay/A-Y@B/rise", "fail", -10.0, [-12.5, -12.0])])
    assert found.ngspice == -12.5
    assert found.relative == pytest.approx(2.5 / 12.5, abs=1e-12)


# ==============================================================================
# Mapping
# ==============================================================================

def test_side_state():
    assert side_state("!A&B") == {"A": 0, "B": 1}
    assert side_state("A2&!B1&!B2&!C1") == {"A2": 1, "B1": 0, "B2": 0, "C1": 0}
    assert side_state(None) == {}
    assert side_state("A|B") is None
    assert side_state("A&!A") is None


@pytest.fixture(scope="module")
def real_arcs(models, header):
    names = cli.cell_list("characterised")
    missing = [name for name in names if not (cli.EXTRACTED / f"{kit.full_name(name)}.spice").is_file()]
    assert not missing, f"extracted netlists missing for {missing}; run make extract"
    return {kit.full_name(name): prepare(name, models, header).arcs for name in names}


def test_real_arcs_of_the_eight_cells_map_both_ways(real_arcs):
    assert ITEMS.is_file(), f"missing {ITEMS}, the item names of a full-library arcs run"
    names = [line for line in ITEMS.read_text().splitlines() if line and not line.startswith("#")]
    assert len(real_arcs) == 8
    assert sum(len(arcs) for arcs in real_arcs.values()) == 64

    index = arc_index(real_arcs)
    seen = {}
    for name in names:
        mapped = map_item(name, index, "tt")
        assert mapped is not None, name
        cell, arc = mapped
        assert name.startswith(f"{cell}/tt/")
        assert f"/{arc.pin}-{arc.output}" + (f"@{arc.when}/" if arc.when else "/") in name
        kind, edge = name.split("/")[2], name.split("/")[4]
        seen.setdefault((cell, arc.label), set()).add((kind, edge))
    every = {(kind, edge) for kind in ("delay", "slew") for edge in ("rise", "fall")}
    assert seen == {(cell, arc.label): every for cell, arcs in real_arcs.items() for arc in arcs}

    # the renewal of these names with no rows passes
    items = [Item(name, "pass", "", 10.0, (10.0, 10.1)) for name in names]
    assert renew(items, [], real_arcs, log=lambda line: None) == []
