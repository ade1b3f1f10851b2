# ------------------------------------------------------------------------------
# test_path_spice.py    path wiring by way of OpenSTA's write_path_spice
# ------------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from navolt import kit
from navolt.devices.netlist import read_cell
from navolt.kit import Header
from navolt.timing import pathspice
from navolt.timing.path import Hop, long_net
from navolt.timing.path import Check, PathError
from navolt.timing.pathspice import WIRING_BOUND, PathSpiceError
from navolt.timing.spef import elmore, read_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "path"
CAPTURED = ROOT / "tests" / "fixtures" / "opensta" / "path_spice"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "navolt_tt.lib"

CELLS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__mux2i_2",
         "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__o2bb2ai_1"]
PATH_NODES = ["in", "u1/A", "u1/X", "u2/B2", "u2/Y", "u3/S", "u3/Y", "u4/CIN", "u4/SUM", "u5/B", "u5/Y",
              "u6/A1_N", "u6/Y", "out"]
LOAD = 10e-15


def captured():
    return (CAPTURED / "path_rise_1.sp").read_text(), (CAPTURED / "path_rise_1.subckt").read_text()


def rewrite(header, deck=None, subckts=None, **options):
    text, stubs = captured()
    return pathspice.runnable_deck(text if deck is None else deck, stubs if subckts is None else subckts,
                                   "path_rise_1.subckt", header, "in", "out", LOAD,
                                   options.pop("path_nodes", PATH_NODES), **options)


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# ==============================================================================
# Stubs
# ==============================================================================

def test_stub_text_holds_only_subckt_lines_in_extracted_order():
    text = pathspice.stub_text(CELLS)
    lines = [line for line in text.splitlines() if line.strip()]
    assert len(lines) == 2 * len(CELLS)
    for cell, (head, end) in zip(CELLS, zip(lines[0::2], lines[1::2])):
        ports = read_cell(EXTRACTED / f"{cell}.spice", cell).ports
        assert head.split() == [".subckt", cell, *ports]
        assert end == ".ends"
    assert "A1_N A2_N B1 B2 VGND VNB VPB VPWR Y" in text


def test_stub_text_takes_short_names():
    assert pathspice.stub_text(["nor3_4"]).splitlines()[0] == ".subckt sky130_fd_sc_hd__nor3_4 A B C VGND VNB VPB VPWR Y"


def test_stub_text_without_a_netlist_fails(tmp_path):
    with pytest.raises(PathSpiceError, match="missing extracted netlist of sky130_fd_sc_hd__nor3_4"):
        pathspice.stub_text(["sky130_fd_sc_hd__nor3_4"], tmp_path)


def test_model_text_is_the_kit_library_at_tt():
    assert pathspice.model_text() == f'.lib "{kit.model_library()}" tt\n'


# ==============================================================================
# Deck rewrite
# ==============================================================================

def test_rewrite_puts_the_extracted_cells_in_place_of_the_stubs(header):
    deck = rewrite(header)
    lines = deck.text.splitlines()
    assert lines[0] == "* Path from in ^ to out v"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{(EXTRACTED / f"{cell}.spice").resolve()}"' for cell in CELLS]
    assert "models.sp" not in deck.text and "path_rise_1.subckt" not in deck.text
    assert lines.count(f'.lib "{kit.model_library()}" tt') == 1
    assert lines.count(f".temp {header.temperature:g}") == 1
    assert ".option reltol=1e-4" in lines


def test_rewrite_keeps_opensta_wiring_and_cells(header):
    text, _ = captured()
    deck = rewrite(header)
    for line in text.splitlines():
        if line[:1] in ("R", "C", "x", "v", "+") or line.startswith((".subckt", ".ends")):
            assert line in deck.text.splitlines(), line
    assert "R2 n5:4 n5:6 6.244e+02" in deck.text


def test_rewrite_sets_the_temperature_from_the_header(header):
    hot = Header({**header.values, "nom_temperature": 85.0}, header.source)
    assert ".temp 85" in rewrite(hot).text.splitlines()


def test_rewrite_runs_one_thread_and_saves_every_printed_node(header):
    deck = rewrite(header)
    lines = deck.text.splitlines()
    assert deck.nodes == PATH_NODES
    assert "set num_threads=1" in lines
    assert f"save {' '.join(f'v({node})' for node in PATH_NODES)}" in lines
    assert not any(line.startswith((".print", ".tran")) for line in lines)
    assert deck.stop == pytest.approx(1.57e-9, rel=1e-12, abs=0)
    assert any(line.startswith("tran ") and "1.570000e-09" in line for line in lines)
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_rewrite_adds_the_output_load(header):
    assert "cload out 0 1.000000e-14" in rewrite(header).text.splitlines()


def test_rewrite_reads_opensta_input_source(header):
    times, volts = rewrite(header).source
    assert times == pytest.approx([0.0, 3.333e-11, 1.569e-9], rel=1e-12, abs=0)
    assert volts == pytest.approx([0.0, 1.8, 1.8], rel=0, abs=1e-12)
    # the 20 ps slew over the 20 % to 80 % span
    assert times[1] == pytest.approx(header.ramp_time(20e-12, "rise"), rel=1e-3, abs=0)


def test_rewrite_keeps_a_library_line_already_there(header):
    text, _ = captured()
    deck = rewrite(header, replaced(text, '.include "models.sp"', f'.lib "{kit.model_library()}" tt'))
    assert deck.text.count(".lib ") == 1


def test_rewrite_adds_the_library_when_missing(header):
    text, _ = captured()
    deck = rewrite(header, replaced(text, '.include "models.sp"\n', ""))
    assert deck.text.splitlines()[1] == f'.lib "{kit.model_library()}" tt'


@pytest.mark.parametrize("old, new, message", [
    ("v(u5/Y) ", "", "lacks node u5/Y"),
    ("v(out)", "", "lacks node out"),
    (".tran 1e-13 1.57e-09\n", "", "no .tran"),
    (".tran 1e-13 1.57e-09", ".tran 1e-13", "no stop time"),
    ("\n.end\n", "\n", "no .end"),
    ('.include "path_rise_1.subckt"', '.include "other.subckt"', "includes other.subckt"),
    ('.include "path_rise_1.subckt"\n', "", "does not include path_rise_1.subckt"),
    (".tran 1e-13 1.57e-09", ".tran 1e-13 1.57e-09\n.meas tran d trig v(in)", "holds .meas"),
    ("v1 in 0 pwl(", "v1 in_x 0 pwl(", "0 sources on in"),
    ("+3.333e-11 1.800e+00", "+3.333e-11 1.8q00", "cannot read the number"),
])
def test_rewrite_of_a_garbled_deck_fails(header, old, new, message):
    text, _ = captured()
    with pytest.raises(PathSpiceError, match=message):
        rewrite(header, replaced(text, old, new))


def test_rewrite_with_another_model_library_fails(header):
    text, _ = captured()
    with pytest.raises(PathSpiceError, match="not the kit's models at tt"):
        rewrite(header, replaced(text, '.include "models.sp"', f'.lib "{kit.model_library()}" ff'))


def test_rewrite_of_a_deck_that_goes_on_after_end_fails(header):
    text, _ = captured()
    with pytest.raises(PathSpiceError, match="goes on after .end"):
        rewrite(header, text + "r9 out 0 1k\n")


def test_rewrite_of_an_empty_deck_fails(header):
    with pytest.raises(PathSpiceError, match="empty"):
        rewrite(header, "")


def test_rewrite_with_a_path_node_opensta_left_out_fails(header):
    with pytest.raises(PathSpiceError, match="lacks node u7/A"):
        rewrite(header, path_nodes=[*PATH_NODES, "u7/A"])


def test_rewrite_with_stub_ports_out_of_order_fails(header):
    _, stubs = captured()
    swapped = replaced(stubs, "nor3_4 A B C VGND", "nor3_4 B A C VGND")
    with pytest.raises(PathSpiceError, match="sky130_fd_sc_hd__nor3_4: OpenSTA's ports B A C"):
        rewrite(header, subckts=swapped)


def test_rewrite_with_an_empty_subckt_file_fails(header):
    with pytest.raises(PathSpiceError, match="defines no cell"):
        rewrite(header, subckts="* nothing\n")


# ==============================================================================
# OpenSTA's files
# ==============================================================================

def test_missing_deck_fails(tmp_path):
    with pytest.raises(PathSpiceError, match="OpenSTA wrote no deck path_rise_1.sp"):
        pathspice.written_deck(tmp_path, "path_rise")


def test_deck_without_its_subckt_file_fails(tmp_path):
    (tmp_path / "path_rise_1.sp").write_text("* deck\n")
    with pytest.raises(PathSpiceError, match="no path_rise_1.subckt"):
        pathspice.written_deck(tmp_path, "path_rise")


def test_two_decks_of_one_edge_fail(tmp_path):
    for number in (1, 2):
        (tmp_path / f"path_rise_{number}.sp").write_text("* deck\n")
        (tmp_path / f"path_rise_{number}.subckt").write_text("")
    with pytest.raises(PathSpiceError, match="2 decks"):
        pathspice.written_deck(tmp_path, "path_rise")


def chain_case(**changes):
    import tomllib
    from navolt.timing.opensta import StaCase
    chain = tomllib.loads((CASES / "chain.toml").read_text())
    case = StaCase(top=chain["top"], input=chain["input"], output=chain["output"], side=chain["side"],
                   slew=20e-12, load=chain["load"])
    return replace(case, **changes)


def test_opensta_without_a_path_writes_no_deck(tmp_path):
    # a held input starts no path, so OpenSTA stops with No paths found
    with pytest.raises(PathSpiceError, match="No paths found"):
        pathspice.write_path_deck(LIBERTY, CASES / "chain.v", CASES / "chain.spef", chain_case(input="u2_a1"),
                                  "rise", CELLS, tmp_path)
    assert not list(tmp_path.glob("path_rise_*.sp"))


def test_opensta_with_a_missing_spef_fails(tmp_path):
    with pytest.raises(PathSpiceError, match="missing spef file"):
        pathspice.write_path_deck(LIBERTY, CASES / "chain.v", tmp_path / "none.spef", chain_case(), "rise", CELLS,
                                  tmp_path)


# ==============================================================================
# Measurement
# ==============================================================================

def ramp(start, duration, edge, vdd=1.8):
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return np.array([0.0, start, start + duration, 1e-9]), np.array([low, low, high, high])


@pytest.mark.parametrize("edge, out_edge", [("rise", "fall"), ("fall", "rise"), ("rise", "rise")])
def test_arrival_of_known_crossings(header, edge, out_edge):
    # input 50 % at 60 ps, output 50 % at 160 ps
    waves = {"in": ramp(50e-12, 20e-12, edge), "out": ramp(140e-12, 40e-12, out_edge)}
    value, found = pathspice.arrival(waves, "in", "out", header, edge)
    assert value == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert found == out_edge


def test_arrival_without_a_crossing_fails(header):
    flat = (np.array([0.0, 1e-9]), np.array([0.0, 0.0]))
    with pytest.raises(PathSpiceError, match="in to out: waveform goes from 0.000 V to 0.000 V"):
        pathspice.arrival({"in": ramp(50e-12, 20e-12, "rise"), "out": flat}, "in", "out", header, "rise")


def test_arrival_without_a_node_fails(header):
    with pytest.raises(PathSpiceError, match="no waveform at out"):
        pathspice.arrival({"in": ramp(50e-12, 20e-12, "rise")}, "in", "out", header, "rise")


TINY = """* tiny
vin in 0 pwl(0 0 1e-11 1.8)
r1 in out 1k
c1 out 0 %s
.control
set filetype=binary
save v(in) v(out)
tran 1e-13 2e-10
write path.raw
.endc
.end
"""


def test_opensta_deck_that_ngspice_rejects_fails(tmp_path):
    deck = pathspice.Deck(TINY % "inf", ["in", "out"], 2e-10, None)
    with pytest.raises(PathSpiceError, match="OpenSTA's deck: ngspice failed"):
        pathspice.run_sta_deck(deck, tmp_path)


def test_opensta_deck_without_a_saved_node_fails(tmp_path):
    deck = pathspice.Deck(TINY % "10f", ["in", "out", "u5/Y"], 2e-10, None)
    with pytest.raises(PathSpiceError, match=r"lacks v\(u5/y\)"):
        pathspice.run_sta_deck(deck, tmp_path)


# ==============================================================================
# Gates
# ==============================================================================

@pytest.mark.parametrize("value, passed", [(101.01, False), (100.99, True), (98.99, False), (99.01, True)])
def test_wiring_bound_edges(value, passed):
    assert Check("path arrival", "rise", value * 1e-12, 100e-12, WIRING_BOUND).passed is passed


@pytest.mark.parametrize("value, reference", [(0.0, 1e-12), (1e-12, -1e-12), (float("nan"), 1e-12)])
def test_figure_that_is_not_a_time_fails(value, reference):
    with pytest.raises(PathError, match="not positive|not a number"):
        Check("path arrival", "rise", value, reference, WIRING_BOUND)


@pytest.mark.parametrize("order", [1, -1])
def test_long_net_is_the_greatest_elmore_in_either_order(header, order):
    spef = read_spef("\n".join([
        '*SPEF "IEEE 1481-1998"', '*DESIGN "pair"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
        "*D_NET a 10", "*CONN", "*I u1:Y O", "*I u2:A I", "*CAP", "1 u2:A 10", "*RES", "1 u1:Y u2:A 100", "*END",
        "*D_NET b 10", "*CONN", "*I u2:Y O", "*I u3:A I", "*CAP", "1 u3:A 10", "*RES", "1 u2:Y u3:A 300", "*END",
    ]))
    hops = [Hop("a", "u1:Y", "u2:A", receiver="u2", receiver_cell="inv"),
            Hop("b", "u2:Y", "u3:A", receiver="u3", receiver_cell="inv")][::order]
    context = SimpleNamespace(spef=spef, pin_caps={("inv", "A"): 1e-15})
    delays, longest = long_net(context, hops)
    assert longest == "b"
    assert delays["b"] == pytest.approx(300 * 11e-15, rel=1e-9, abs=0)


# ==============================================================================
# Long net alone
# ==============================================================================

def test_net_elements_as_opensta_wrote_them():
    text, _ = captured()
    elements = pathspice.net_elements(text, "n5")
    assert [element[:3] for element in elements] == [
        ("r", "u5/Y", "n5:4"), ("r", "n5:4", "n5:6"), ("r", "n5:6", "u6/A1_N"),
        ("c", "n5:4", "0"), ("c", "n5:6", "0"), ("c", "u6/A1_N", "0")]


def test_net_elements_match_navolt_spef_totals():
    # second reading of the long net: the totals of OpenSTA's elements against the SPEF's
    text, _ = captured()
    elements = pathspice.net_elements(text, "n5")
    record = read_spef(CASES / "chain.spef").nets["n5"]
    ohms = sum(value for kind, _, _, value in elements if kind == "r")
    farads = sum(value for kind, _, _, value in elements if kind == "c")
    assert ohms == pytest.approx(sum(r for _, _, r in record.resistors), rel=1e-3, abs=0)
    assert farads == pytest.approx(record.capacitance(), rel=1e-3, abs=0)
    assert ohms == pytest.approx(675.8, rel=1e-3, abs=0)
    assert farads == pytest.approx(46.5e-15, rel=2e-3, abs=0)


def test_net_elements_of_an_unknown_net_fail():
    text, _ = captured()
    with pytest.raises(PathSpiceError, match="0 sections of net n9"):
        pathspice.net_elements(text, "n9")


def test_net_elements_garbled_fail():
    text, _ = captured()
    with pytest.raises(PathSpiceError, match="element line not understood"):
        pathspice.net_elements(replaced(text, "R2 n5:4 n5:6 6.244e+02", "R2 n5:4 n5:6"), "n5")
    with pytest.raises(PathSpiceError, match="cannot read the number"):
        pathspice.net_elements(replaced(text, "R2 n5:4 n5:6 6.244e+02", "R2 n5:4 n5:6 six"), "n5")


def single_rc():
    return SimpleNamespace(name="w", resistors=[("a", "b", 1.0)], grounded=[("b", 10e-15)], coupled=[])


def test_step_of_one_rc_matches_the_hand_value(header, tmp_path):
    # 50 % of a step through 1001 ohm into 10 fF is ln 2 of 10.01 ps
    expected = math.log(2.0) * 1001.0 * 10e-15
    elements = [("r", "a", "b", 1.0), ("c", "b", "0", 10e-15)]
    spice = pathspice.spice_step(elements, "a", "b", header, "w", tmp_path)
    ours = pathspice.navolt_step(single_rc(), "a", "b", header)
    assert spice == pytest.approx(expected, rel=0.005, abs=0)
    assert ours == pytest.approx(expected, rel=0.005, abs=0)


def test_step_with_a_missing_node_fails(header, tmp_path):
    with pytest.raises(PathSpiceError, match="OpenSTA's net w has no node c"):
        pathspice.spice_step([("r", "a", "b", 1.0), ("c", "b", "0", 10e-15)], "a", "c", header, "w", tmp_path)
    with pytest.raises(PathSpiceError, match="navolt's net w has no node c"):
        pathspice.navolt_step(single_rc(), "a", "c", header)


def test_step_that_ngspice_rejects_fails(header, tmp_path):
    elements = [("r", "a", "b", 1.0), ("c", "b", "0", 10e-15), ("c", "b", "0", float("inf"))]
    with pytest.raises(PathSpiceError, match="net w: ngspice failed"):
        pathspice.spice_step(elements, "a", "b", header, "w", tmp_path)


def test_far_end_without_a_crossing_fails(header):
    step = (np.array([0.0, 1e-15, 1e-9]), np.array([0.0, 1.8, 1.8]))
    flat = (np.array([0.0, 1e-9]), np.array([0.0, 0.5]))
    with pytest.raises(PathSpiceError, match="far end"):
        pathspice.far_end_time(flat, step, header)


# ==============================================================================
# The chain
# ==============================================================================

def test_chain_long_net_alone(header, tmp_path):
    # The whole check, both path arrivals included, runs in make path; this is the long net
    # of the captured deck against navolt's reading of the committed SPEF.
    record = read_spef(CASES / "chain.spef").nets["n5"]
    elements = pathspice.net_elements(captured()[0], "n5")
    theirs = pathspice.spice_step(elements, "u5/Y", "u6/A1_N", header, "n5", tmp_path)
    ours = pathspice.navolt_step(record, "u5:Y", "u6:A1_N", header)
    item = Check("long net far-end 50 %", "n5", theirs, ours, WIRING_BOUND)
    assert item.passed

    # hand bounds of a step into an RC tree, the 1 kohm included: ln 2 of the Elmore delay
    # below and the Elmore delay itself above
    total = pathspice.SOURCE_OHMS * record.capacitance() + elmore(record, "u5:Y", "u6:A1_N")
    for value in (item.value, item.reference):
        assert math.log(2.0) * total < value < total
