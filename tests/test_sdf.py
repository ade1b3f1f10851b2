# ------------------------------------------------------------------------------
# test_sdf.py    SDF writer and OpenSTA's reading of it
# ------------------------------------------------------------------------------

import math
import re
import tomllib

import pytest

from navolt.timing import opensta, sdf
from test_opensta import ARCS, CHAIN, LIBERTY, SENSES, VERILOG, chain_case

NETS = (("in", "u1/A"), ("u1/X", "u2/B2"), ("u2/Y", "u3/S"), ("u3/Y", "u4/CIN"),
        ("u4/SUM", "u5/B"), ("u5/Y", "u6/A1_N"), ("u6/Y", "out"))


@pytest.fixture(scope="module")
def conditions():
    return sdf.read_conditions(LIBERTY)


def instances():
    """Cell and side pin values of every instance, from chain.v and chain.toml."""
    side = tomllib.loads((CHAIN / "chain.toml").read_text())["side"]
    found = {}
    for cell, instance, ports in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\((.*)\);",
                                            VERILOG.read_text(), re.MULTILINE):
        pins = dict(re.findall(r"\.(\w+)\((\w+)\)", ports))
        found[instance] = (cell, {pin: side[net] for pin, net in pins.items() if net in side})
    return found


def hand_iopaths(conditions, scale=1.0):
    """Stage k rises in 10 k ps and falls in 20 k ps."""
    cells = instances()
    paths = []
    for number, (start, end) in enumerate(ARCS, 1):
        instance = start.split("/")[0]
        cell, side = cells[instance]
        start_pin, end_pin = start.split("/")[1], end.split("/")[1]
        condition = sdf.arc_condition(conditions, cell, start_pin, end_pin, side)
        paths.append(sdf.IoPath(instance, cell, start_pin, end_pin, condition,
                                rise=10e-12 * number * scale, fall=20e-12 * number * scale))
    return paths


def hand_nets():
    return [sdf.Interconnect(driver, sink, rise=1e-12, fall=1e-12) for driver, sink in NETS]


def run(tmp_path, text):
    path = tmp_path / "chain.sdf"
    path.write_text(text)
    return opensta.run_sta(LIBERTY, VERILOG, chain_case(20e-12), tmp_path / "sta", sdf=path)


# ==============================================================================
# Conditions
# ==============================================================================

def test_conditions_of_the_timed_arcs(conditions):
    cells = instances()
    assert sdf.arc_condition(conditions, cells["u1"][0], "A", "X", cells["u1"][1]) is None
    assert sdf.arc_condition(conditions, cells["u2"][0], "B2", "Y", cells["u2"][1]) == \
        "A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1 && C1 == 1'b0"
    assert sdf.arc_condition(conditions, cells["u6"][0], "A1_N", "Y", cells["u6"][1]) == \
        "A2_N == 1'b1 && B1 == 1'b1 && B2 == 1'b0"


def test_condition_is_picked_by_output(conditions):
    # fa_1 has a group of CIN with A = 1, B = 0 on each output
    side = {"A": 1, "B": 0}
    assert sdf.arc_condition(conditions, "sky130_fd_sc_hd__fa_1", "CIN", "SUM", side) == "A == 1'b1 && B == 1'b0"
    assert sdf.arc_condition(conditions, "sky130_fd_sc_hd__fa_1", "CIN", "COUT", side) == "A == 1'b1 && B == 1'b0"
    with pytest.raises(sdf.SdfError, match="no timing group"):
        sdf.arc_condition(conditions, "sky130_fd_sc_hd__fa_1", "CIN", "X", side)


def test_condition_needs_exactly_the_side_values(conditions):
    cell = "sky130_fd_sc_hd__a221oi_1"
    with pytest.raises(sdf.SdfError, match="0 timing groups"):
        sdf.arc_condition(conditions, cell, "B2", "Y", {"A1": 0, "A2": 0, "B1": 1})
    with pytest.raises(sdf.SdfError, match="0 timing groups"):
        sdf.arc_condition(conditions, cell, "B2", "Y", {"A1": 0, "A2": 0, "B1": 1, "C1": 0, "B2": 1})
    with pytest.raises(sdf.SdfError, match="0 timing groups"):
        sdf.arc_condition(conditions, cell, "B2", "Y", {"A1": 1, "A2": 1, "B1": 1, "C1": 0})


def test_when_and_sdf_cond_readers():
    assert sdf.when_values("!A1&A2") == {"A1": 0, "A2": 1}
    assert sdf.sdf_cond_values("A1 == 1'b0 && A2 == 1'b1") == {"A1": 0, "A2": 1}
    with pytest.raises(sdf.SdfError):
        sdf.when_values("A1|A2")
    with pytest.raises(sdf.SdfError):
        sdf.sdf_cond_values("A1 == 1 && A2 == 1'b1")


# ==============================================================================
# Writer
# ==============================================================================

def test_sdf_text(conditions):
    text = sdf.sdf_text("chain", hand_iopaths(conditions), hand_nets(), voltage=1.8, temperature=25)
    assert text.startswith("(DELAYFILE\n")
    assert '(SDFVERSION "3.0")' in text
    assert "(TIMESCALE 1ps)" in text
    assert "(VOLTAGE 1.8:1.8:1.8)" in text
    assert "(IOPATH A X (10.0000:10.0000:10.0000) (20.0000:20.0000:20.0000))" in text
    assert "(COND A == 1'b1 && B == 1'b0 (IOPATH CIN SUM (40.0000:40.0000:40.0000) (80.0000:80.0000:80.0000)))" in text
    assert "(INTERCONNECT u4/SUM u5/B (1.0000:1.0000:1.0000) (1.0000:1.0000:1.0000))" in text
    assert text.count("(") == text.count(")")


def test_sdf_text_in_nanoseconds(conditions):
    text = sdf.sdf_text("chain", hand_iopaths(conditions), hand_nets(), timescale="1ns")
    assert "(TIMESCALE 1ns)" in text
    assert "(IOPATH A X (0.0100:0.0100:0.0100) (0.0200:0.0200:0.0200))" in text


def test_sdf_text_refuses_bad_values(conditions):
    paths = hand_iopaths(conditions)
    broken = [sdf.IoPath(**{**paths[0].__dict__, "rise": math.nan})]
    with pytest.raises(sdf.SdfError, match="not a number"):
        sdf.sdf_text("chain", broken, hand_nets())
    with pytest.raises(sdf.SdfError, match="escaping"):
        sdf.sdf_text("chain", paths, [sdf.Interconnect("u1/X", "u2/B2[0]", 1e-12, 1e-12)])
    with pytest.raises(sdf.SdfError, match="timescale"):
        sdf.sdf_text("chain", paths, hand_nets(), timescale="10ps")
    with pytest.raises(sdf.SdfError, match="no IOPATH"):
        sdf.sdf_text("chain", [], hand_nets())


# ==============================================================================
# OpenSTA on the annotated chain
# ==============================================================================

# Stage k rises in 10 k ps and falls in 20 k ps, and every net takes 1 ps.
#   in rising:  u1 r 10, u2 f 40, u3 f 60, u4 r 40, u5 f 100, u6 f 120, nets 7 = 377 ps
#   in falling: u1 f 20, u2 r 20, u3 r 30, u4 f 80, u5 r 50, u6 r 60, nets 7 = 267 ps
HAND_ARRIVAL = {"rise": 377e-12, "fall": 267e-12}
HAND_STAGES = {"rise": [10, 40, 60, 40, 100, 120], "fall": [20, 20, 30, 80, 50, 60]}


def check_hand_path(reports):
    for edge in opensta.EDGES:
        points = reports.paths[edge]
        assert points[-1].pin == "out"
        assert points[-1].arrival == pytest.approx(HAND_ARRIVAL[edge], rel=0, abs=0.1e-12)
        outputs = [point for point in points if point.pin in {end for _, end in ARCS}]
        assert [point.increment * 1e12 for point in outputs] == pytest.approx(HAND_STAGES[edge], rel=0, abs=0.1)

        # alternation of the edges along the stages
        output_edge = edge
        for point, positive in zip(outputs, SENSES.values()):
            output_edge = output_edge if positive else {"rise": "fall", "fall": "rise"}[output_edge]
            assert point.edge == output_edge, point.pin


def test_hand_sdf_gives_the_hand_sum(tmp_path, conditions):
    check_hand_path(run(tmp_path, sdf.sdf_text("chain", hand_iopaths(conditions), hand_nets())))


def test_hand_sdf_in_nanoseconds(tmp_path, conditions):
    text = sdf.sdf_text("chain", hand_iopaths(conditions), hand_nets(), timescale="1ns")
    check_hand_path(run(tmp_path, text))


def test_cond_entries_go_to_their_own_group(tmp_path, conditions):
    # the other when groups of u2 B2 -> Y get 900 ps, which the path must not see
    paths = hand_iopaths(conditions)
    cell = paths[1].cell
    others = [condition for _, condition in conditions[(cell, "B2", "Y")] if condition != paths[1].condition]
    assert len(others) == 2
    paths += [sdf.IoPath("u2", cell, "B2", "Y", condition, rise=900e-12, fall=900e-12) for condition in others]
    check_hand_path(run(tmp_path, sdf.sdf_text("chain", paths, hand_nets())))


def test_swapped_rise_and_fall_is_seen(tmp_path, conditions):
    paths = hand_iopaths(conditions)
    paths[3] = sdf.IoPath(**{**paths[3].__dict__, "rise": paths[3].fall, "fall": paths[3].rise})
    reports = run(tmp_path, sdf.sdf_text("chain", paths, hand_nets()))
    assert reports.paths["rise"][-1].arrival == pytest.approx(HAND_ARRIVAL["rise"] + 40e-12, rel=0, abs=0.1e-12)
    assert reports.paths["fall"][-1].arrival == pytest.approx(HAND_ARRIVAL["fall"] - 40e-12, rel=0, abs=0.1e-12)


def test_iopath_to_a_missing_pin_fails(tmp_path, conditions):
    paths = hand_iopaths(conditions)
    paths[0] = sdf.IoPath(**{**paths[0].__dict__, "end": "Z"})
    with pytest.raises(opensta.StaError, match="Warning"):
        run(tmp_path, sdf.sdf_text("chain", paths, hand_nets()))


def test_cond_outside_the_library_fails(tmp_path, conditions):
    paths = hand_iopaths(conditions)
    paths[2] = sdf.IoPath(**{**paths[2].__dict__, "condition": "A0 == 1'b1 && A1 == 1'b1"})
    with pytest.raises(opensta.StaError, match="Warning"):
        run(tmp_path, sdf.sdf_text("chain", paths, hand_nets()))
