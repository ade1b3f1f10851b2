# ------------------------------------------------------------------------------
# test_opensta.py    OpenSTA path runs and report readers
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from navolt.timing import opensta

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "build" / "navolt_tt.lib"
CHAIN = ROOT / "tests" / "cases" / "path"
VERILOG = CHAIN / "chain.v"
SPEF = CHAIN / "chain.spef"
FIXTURES = ROOT / "tests" / "fixtures" / "opensta"

ARCS = (("u1/A", "u1/X"), ("u2/B2", "u2/Y"), ("u3/S", "u3/Y"),
        ("u4/CIN", "u4/SUM"), ("u5/B", "u5/Y"), ("u6/A1_N", "u6/Y"))
NETS = ("in", "n1", "n2", "n3", "n4", "n5", "out")

# output follows input (True) or opposes it, per stage
SENSES = {"u1": True, "u2": False, "u3": True, "u4": False, "u5": False, "u6": True}


def chain_case(slew, side=None):
    chain = tomllib.loads((CHAIN / "chain.toml").read_text())
    return opensta.StaCase(top=chain["top"], input=chain["input"], output=chain["output"],
                           side=side if side is not None else chain["side"], slew=slew,
                           load=chain["load"], arcs=ARCS, nets=NETS)


def fixture(name):
    return (FIXTURES / name).read_text()


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


# ==============================================================================
# Units and case file
# ==============================================================================

def test_unit_scales():
    assert opensta.unit_scale("1ns", "s") == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert opensta.unit_scale("1ps", "s") == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert opensta.unit_scale("1pF", "f") == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert opensta.unit_scale("1fF", "f") == pytest.approx(1e-15, rel=1e-12, abs=0)
    with pytest.raises(opensta.StaError):
        opensta.unit_scale("1kohm", "f")


def test_case_lines_are_in_library_units():
    lines = opensta.case_lines(chain_case(20e-12), LIBERTY)

    # 20 ps and 10 fF in a library of 1 ns and 1 pF, with slew_derate_from_library 1
    assert "set transition 0.02" in lines
    assert "set load       0.01" in lines
    assert "set top        chain" in lines
    assert "{u2_b1 1}" in next(line for line in lines if line.startswith("set side"))
    assert "{u4/CIN u4/SUM}" in next(line for line in lines if line.startswith("set arcs"))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(opensta.StaError, match="missing Liberty"):
        opensta.case_lines(chain_case(20e-12), tmp_path / "none.lib")


# ==============================================================================
# report_checks
# ==============================================================================

def test_path_rise_hand_read():
    points = opensta.read_path(fixture("chain/path_rise.rpt"))
    assert [point.pin for point in points] == [
        "in", "u1/A", "u1/X", "u2/B2", "u2/Y", "u3/S", "u3/Y", "u4/CIN", "u4/SUM",
        "u5/B", "u5/Y", "u6/A1_N", "u6/Y", "out"]
    by_pin = {point.pin: point for point in points}

    # in:     0.0073 pF, slew 0.0200 ns
    # u1/X:   0.0025 pF, slew 0.0181, delay 0.0618, arrival 0.0618 ns, rising
    # u4/SUM: 0.0101 pF, slew 0.1325, delay 0.5866, arrival 0.8982 ns, rising
    # out:    arrival 1.1118 ns, falling
    assert by_pin["in"].capacitance == pytest.approx(7.3e-15, rel=1e-9, abs=0)
    assert by_pin["in"].slew == pytest.approx(20e-12, rel=1e-9, abs=0)
    assert by_pin["u1/X"].capacitance == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert by_pin["u1/X"].slew == pytest.approx(18.1e-12, rel=1e-9, abs=0)
    assert by_pin["u1/X"].increment == pytest.approx(61.8e-12, rel=1e-9, abs=0)
    assert by_pin["u4/SUM"].increment == pytest.approx(586.6e-12, rel=1e-9, abs=0)
    assert by_pin["u4/SUM"].arrival == pytest.approx(898.2e-12, rel=1e-9, abs=0)
    assert by_pin["u4/SUM"].edge == "rise"
    assert by_pin["u4/CIN"].capacitance is None
    assert by_pin["out"].arrival == pytest.approx(1111.8e-12, rel=1e-9, abs=0)
    assert by_pin["out"].edge == "fall"


def test_path_fall_hand_read():
    points = opensta.read_path(fixture("chain/path_fall.rpt"))

    # in falls, u2/Y rises at 0.3702 ns, out rises at 1.4047 ns
    assert points[0].edge == "fall"
    assert {point.pin: point for point in points}["u2/Y"].arrival == pytest.approx(370.2e-12, rel=1e-9, abs=0)
    assert points[-1].edge == "rise"
    assert points[-1].arrival == pytest.approx(1404.7e-12, rel=1e-9, abs=0)


def test_path_with_parasitics_hand_read():
    points = opensta.read_path(fixture("chain_spef/path_rise.rpt"))
    by_pin = {point.pin: point for point in points}

    # n5 is long: 0.0489 pF on u5/Y, slew 0.0717 ns there and 0.0782 ns at
    # u6/A1_N after a wire delay of 0.0167 ns, out at 1.2217 ns
    assert by_pin["u5/Y"].capacitance == pytest.approx(48.9e-15, rel=1e-9, abs=0)
    assert by_pin["u5/Y"].slew == pytest.approx(71.7e-12, rel=1e-9, abs=0)
    assert by_pin["u6/A1_N"].slew == pytest.approx(78.2e-12, rel=1e-9, abs=0)
    assert by_pin["u6/A1_N"].increment == pytest.approx(16.7e-12, rel=1e-9, abs=0)
    assert by_pin["u6/A1_N"].arrival == pytest.approx(1029.9e-12, rel=1e-9, abs=0)
    assert points[-1].arrival == pytest.approx(1221.7e-12, rel=1e-9, abs=0)
    assert opensta.read_path(fixture("chain_spef/path_fall.rpt"))[-1].arrival == \
        pytest.approx(1781.9e-12, rel=1e-9, abs=0)


def test_path_in_femtofarads_and_picoseconds():
    text = fixture("chain/path_rise.rpt")
    text = replaced(text, " time 1ns", " time 1ps")
    text = replaced(text, " capacitance 1pF", " capacitance 1fF")
    points = opensta.read_path(text)
    assert points[-1].arrival == pytest.approx(1.1118e-12, rel=1e-9, abs=0)
    assert points[0].capacitance == pytest.approx(7.3e-18, rel=1e-9, abs=0)


def test_no_paths_found_fails():
    text = fixture("no_paths.rpt")
    assert "No paths found" in text
    with pytest.raises(opensta.StaError, match="No paths found"):
        opensta.read_path(text)


def test_cut_path_fails():
    text = fixture("chain/path_rise.rpt")
    cut = text[: text.index("data arrival time")].rsplit("\n", 1)[0] + "\n"
    with pytest.raises(opensta.StaError, match="cut"):
        opensta.read_path(cut)


def test_path_cut_inside_a_line_fails():
    text = fixture("chain/path_rise.rpt")
    cut = text[: text.index("u4/SUM") + 3]
    with pytest.raises(opensta.StaError):
        opensta.read_path(cut)


def test_garbled_path_line_fails():
    text = replaced(fixture("chain/path_rise.rpt"), "0.5866    0.8982", "0.58x6    0.8982")
    with pytest.raises(opensta.StaError, match="not understood"):
        opensta.read_path(text)


def test_path_without_units_fails():
    text = fixture("chain/path_rise.rpt")
    text = replaced(text, " time 1ns\n", "")
    with pytest.raises(opensta.StaError, match="units"):
        opensta.read_path(text)


def test_path_with_other_arrival_fails():
    text = replaced(fixture("chain/path_rise.rpt"), "1.1118   data arrival time", "1.1119   data arrival time")
    with pytest.raises(opensta.StaError, match="last pin"):
        opensta.read_path(text)


# ==============================================================================
# report_edges and report_dcalc
# ==============================================================================

def test_dcalc_picks_the_enabled_when_group():
    arc = opensta.read_dcalc(fixture("chain/arc_u2_B2_Y.rpt"))

    # third of three groups, B2 v -> Y ^ 0.2780 ns and B2 ^ -> Y v 0.0833 ns
    assert arc.condition == "((!A1*!A2)*B1)*!C1"
    assert arc.sense == "negative_unate"
    assert arc.rise.input_edge == "fall"
    assert arc.rise.delay == pytest.approx(278.0e-12, rel=1e-9, abs=0)
    assert arc.rise.slew == pytest.approx(296.7e-12, rel=1e-9, abs=0)
    assert arc.rise.input_slew == pytest.approx(18.8e-12, rel=1e-9, abs=0)
    assert arc.rise.load == pytest.approx(7.0e-15, rel=1e-9, abs=0)
    assert arc.rise.ceff is None
    assert arc.fall.delay == pytest.approx(83.3e-12, rel=1e-9, abs=0)


def test_dcalc_picks_the_enabled_group_listed_first():
    text = fixture("chain/arc_u2_B2_Y.rpt")
    start = text.index("B2 -> Y combinational")
    middle = text.index("Library:")
    edges = ["B2 -> Y" + block for block in text[start:middle].split("B2 -> Y")[1:]]
    sets = ["Library:" + block for block in text[middle:].split("Library:")[1:]]
    assert len(edges) == len(sets) == 3
    moved = text[:start] + edges[2] + edges[0] + edges[1] + sets[2] + sets[0] + sets[1]
    arc = opensta.read_dcalc(moved)
    assert arc.condition == "((!A1*!A2)*B1)*!C1"
    assert arc.rise.delay == pytest.approx(278.0e-12, rel=1e-9, abs=0)


def test_dcalc_of_an_arc_without_condition():
    arc = opensta.read_dcalc(fixture("chain/arc_u1_A_X.rpt"))
    assert arc.condition is None
    assert arc.sense == "positive_unate"
    assert arc.rise.input_edge == "rise"
    assert arc.rise.delay == pytest.approx(61.8e-12, rel=1e-9, abs=0)
    assert arc.fall.delay == pytest.approx(92.2e-12, rel=1e-9, abs=0)


def test_dcalc_with_parasitics_hand_read():
    arc = opensta.read_dcalc(fixture("chain_spef/arc_u5_B_Y.rpt"))

    # B ^ -> Y v: Ceff 0.0429 pF, delay 0.1016 ns, slew 0.0689 ns
    # B v -> Y ^: Ceff 0.0479 pF, delay 0.4204 ns
    assert arc.condition == "!A*!C"
    assert arc.fall.input_edge == "rise"
    assert arc.fall.ceff == pytest.approx(42.9e-15, rel=1e-9, abs=0)
    assert arc.fall.load == pytest.approx(42.9e-15, rel=1e-9, abs=0)
    assert arc.fall.delay == pytest.approx(101.6e-12, rel=1e-9, abs=0)
    assert arc.fall.slew == pytest.approx(68.9e-12, rel=1e-9, abs=0)
    assert arc.rise.ceff == pytest.approx(47.9e-15, rel=1e-9, abs=0)
    assert arc.rise.delay == pytest.approx(420.4e-12, rel=1e-9, abs=0)


def test_garbled_pi_model_fails():
    text = fixture("chain_spef/arc_u5_B_Y.rpt").replace("Rpi=0.5969", "Rpi=O.5969", 1)
    with pytest.raises(opensta.StaError, match="not understood"):
        opensta.read_dcalc(text)


def test_dcalc_with_two_enabled_groups_fails():
    text = fixture("chain/arc_u2_B2_Y.rpt")
    text = text.replace("  Disabled by constant\n", "", 1)
    with pytest.raises(opensta.StaError, match="enabled"):
        opensta.read_dcalc(text)


def test_dcalc_in_another_order_fails():
    text = fixture("chain/arc_u2_B2_Y.rpt")
    start = text.index("B2 -> Y combinational")
    end = text.index("Library:")
    blocks = ["B2 -> Y" + block for block in text[start:end].split("B2 -> Y")[1:]]
    assert len(blocks) == 3
    swapped = text[:start] + blocks[2] + blocks[1] + blocks[0] + text[end:]
    with pytest.raises(opensta.StaError, match="report_edges"):
        opensta.read_dcalc(swapped)


def test_garbled_dcalc_line_fails():
    text = fixture("chain/arc_u2_B2_Y.rpt")
    text = text.replace("PVT scale factor = 1.0000", "PVT scale factr = 1.0000", 1)
    with pytest.raises(opensta.StaError, match="not understood"):
        opensta.read_dcalc(text)


def test_dcalc_without_edges_fails():
    text = fixture("chain/arc_u1_A_X.rpt")
    head, rest = text.split("A -> X combinational\n")
    rest = rest[rest.index("Library:"):]
    with pytest.raises(opensta.StaError, match="report_edges"):
        opensta.read_dcalc(head + rest)


# ==============================================================================
# report_net
# ==============================================================================

def test_net_hand_read():
    net = opensta.read_net(fixture("chain/net_n4.rpt"))

    # 0.010138-0.010204 pF of pin, no wire
    assert net.net == "n4"
    assert net.pin == pytest.approx((10.138e-15, 10.204e-15), rel=1e-9, abs=0)
    assert net.wire == (0.0, 0.0)
    assert net.total == pytest.approx((10.138e-15, 10.204e-15), rel=1e-9, abs=0)


def test_net_with_parasitics_hand_read():
    net = opensta.read_net(fixture("chain_spef/net_n5.rpt"))

    # 0.002378-0.002397 pF of pin and 0.046520 pF of wire
    assert net.wire == pytest.approx((46.52e-15, 46.52e-15), rel=1e-9, abs=0)
    assert net.total == pytest.approx((48.898e-15, 48.918e-15), rel=1e-9, abs=0)


def test_net_with_one_value():
    net = opensta.read_net(fixture("chain/net_out.rpt"))
    assert net.total == pytest.approx((10e-15, 10e-15), rel=1e-9, abs=0)


def test_net_range_in_either_order():
    text = fixture("chain/net_n4.rpt").replace("Total capacitance: 0.010138-0.010204",
                                               "Total capacitance: 0.010204-0.010138")
    net = opensta.read_net(text)
    assert net.total == pytest.approx((10.138e-15, 10.204e-15), rel=1e-9, abs=0)


def test_net_without_total_fails():
    text = fixture("chain/net_n4.rpt")
    text = "\n".join(line for line in text.splitlines() if "Total capacitance" not in line)
    with pytest.raises(opensta.StaError, match="total"):
        opensta.read_net(text)


def test_garbled_net_line_fails():
    text = fixture("chain/net_n4.rpt").replace("Wire capacitance: 0.000000", "Wire capacitance: 0.0000O0")
    with pytest.raises(opensta.StaError, match="not understood"):
        opensta.read_net(text)


# ==============================================================================
# Runs
# ==============================================================================

def test_log_with_a_warning_fails():
    with pytest.raises(opensta.StaError, match="Warning"):
        opensta.check_log(fixture("warning.log"))


def test_clean_log_passes():
    opensta.check_log(fixture("chain/sta.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(opensta.StaError, match="no"):
        opensta.read_report(tmp_path, "path_rise.rpt")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(opensta, "STA", "sta-not-installed")
    with pytest.raises(opensta.StaError, match="not on the path"):
        opensta.run_sta(LIBERTY, VERILOG, chain_case(20e-12), tmp_path)


def test_spef_and_sdf_together_fail(tmp_path):
    with pytest.raises(opensta.StaError, match="not both"):
        opensta.run_sta(LIBERTY, VERILOG, chain_case(20e-12), tmp_path, spef=VERILOG, sdf=VERILOG)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(opensta.StaError, match="missing spef"):
        opensta.run_sta(LIBERTY, VERILOG, chain_case(20e-12), tmp_path, spef=tmp_path / "none.spef")


def test_side_input_on_a_missing_port_fails(tmp_path):
    side = dict(chain_case(20e-12).side, u9_x=0)
    with pytest.raises(opensta.StaError, match="Warning"):
        opensta.run_sta(LIBERTY, VERILOG, chain_case(20e-12, side=side), tmp_path)


def stage_edges(points):
    """Input and output edge of each stage on a path."""
    edges = {}
    for point in points:
        if "/" in point.pin:
            instance, pin = point.pin.split("/")
            edges.setdefault(instance, []).append(point.edge)
    return edges


@pytest.mark.parametrize("slew", [20e-12, 400e-12])
def test_chain_senses(tmp_path, slew):
    reports = opensta.run_sta(LIBERTY, VERILOG, chain_case(slew), tmp_path, spef=SPEF)

    for input_edge in opensta.EDGES:
        points = reports.paths[input_edge]
        assert points[0].pin == "in" and points[0].edge == input_edge
        assert points[-1].pin == "out"
        edges = stage_edges(points)
        assert list(edges) == list(SENSES)
        edge = input_edge
        for instance, positive in SENSES.items():
            assert edges[instance][0] == edge
            edge = edge if positive else {"rise": "fall", "fall": "rise"}[edge]
            assert edges[instance][1] == edge, instance

        arrivals = [point.arrival for point in points]
        assert arrivals == sorted(arrivals)

    for start, end in ARCS:
        arc = reports.arcs[(start, end)]
        positive = SENSES[start.split("/")[0]]
        assert arc.sense == ("positive_unate" if positive else "negative_unate")
        assert arc.rise.input_edge == ("rise" if positive else "fall")
    assert set(reports.nets) == set(NETS)


# ==============================================================================
# report_annotated_delay
# ==============================================================================

def test_annotated_hand_read():
    arcs = opensta.read_annotated(fixture("chain_sdf/annotated.rpt"))
    assert len(arcs) == 13
    assert ("in", "u1/A", None) in arcs
    assert ("u1/A", "u1/X", None) in arcs
    assert ("u5/Y", "u6/A1_N", None) in arcs
    assert ("u4/CIN", "u4/SUM", "A == 1'b1 && B == 1'b0") in arcs
    assert ("u6/Y", "out", None) in arcs


def test_annotated_without_its_section_fails():
    text = fixture("chain_sdf/annotated.rpt").replace("Annotated Arcs", "Arcs")
    with pytest.raises(opensta.StaError, match="no Annotated Arcs section"):
        opensta.read_annotated(text)


def test_garbled_annotated_line_fails():
    text = fixture("chain_sdf/annotated.rpt").replace(" internal net       u1/X -> u2/B2",
                                                      " internal net u1/X u2/B2", 1)
    with pytest.raises(opensta.StaError, match="not understood"):
        opensta.read_annotated(text)
